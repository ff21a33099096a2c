# nand2_1 A of sky130A into eight inv_2 A pins on a lumped net
kit = "sky130A"
gated = true
slews = ["20p", "1.5n"]

[[stage]]
cell = "nand2_1"
arc = "A:Y"
when = "B=1"
loads = [{cell = "inv_2", pin = "A", count = 8}]
