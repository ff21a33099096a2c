# nand2_1 A of sky130A into 16 inv_2 A pins on a lumped net
kit = "sky130A"
gated = false
reason = "a failing path: the rise_capacitance of inv_2 A, balanced against one pin behind a fast inv_2 edge, is too small for 16 pins behind a slow nand2_1 edge"
slews = ["20p", "1.5n"]

[[stage]]
cell = "nand2_1"
arc = "A:Y"
when = "B=1"
loads = [{cell = "inv_2", pin = "A", count = 16}]
