# inv_2 of ihp-sg13g2 into eight xor2_1 B pins on a lumped net
kit = "ihp-sg13g2"
gated = true
slews = ["5p"]

[[stage]]
cell = "inv_2"
arc = "A:Y"
loads = [{cell = "xor2_1", pin = "B", count = 8, when = "A=0"}]
