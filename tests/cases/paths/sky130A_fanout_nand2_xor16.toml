# nand2_1 A of sky130A into 16 xor2_1 B pins on a lumped net
kit = "sky130A"
gated = false
reason = "a failing path: the rise_capacitance of xor2_1 B, balanced against four pins behind a fast inv_2 edge, is too small for 16 pins behind a slow nand2_1 edge"
slews = ["5p", "1.5n"]

[[stage]]
cell = "nand2_1"
arc = "A:Y"
when = "B=1"
loads = [{cell = "xor2_1", pin = "B", count = 16, when = "A=0"}]
