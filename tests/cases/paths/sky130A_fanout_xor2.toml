# xor2_1 B of sky130A into one inv_2 A pin on a lumped net
kit = "sky130A"
gated = true
slews = ["5p", "20p", "300p", "1.5n"]

[[stage]]
cell = "xor2_1"
arc = "B:X"
when = "A=1"
loads = [{cell = "inv_2", pin = "A"}]
