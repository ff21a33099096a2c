# nand2_1 A of ihp-sg13g2 into 16 inv_2 A pins on a lumped net
kit = "ihp-sg13g2"
gated = true
slews = ["20p", "1.5n"]

[[stage]]
cell = "nand2_1"
arc = "A:Y"
when = "B=1"
loads = [{cell = "inv_2", pin = "A", count = 16}]
