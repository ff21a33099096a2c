# inv_2 of ihp-sg13g2 into two buf_8 A pins on a lumped net, whose fall_capacitance signoff refuses
kit = "ihp-sg13g2"
gated = true
slews = ["5p", "20p", "300p", "1.5n"]

[[stage]]
cell = "inv_2"
arc = "A:Y"
loads = [{cell = "buf_8", pin = "A", count = 2}]
