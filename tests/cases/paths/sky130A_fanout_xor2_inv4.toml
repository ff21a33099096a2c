# xor2_1 B of sky130A into four inv_2 A pins on a lumped net, behind a slow driver
kit = "sky130A"
gated = true
slews = ["5p", "20p", "300p", "1.5n"]

[[stage]]
cell = "xor2_1"
arc = "B:X"
when = "A=0"
loads = [{cell = "inv_2", pin = "A", count = 4}]
