# inv_2 of ihp-sg13g2 into one inv_2 A pin on a lumped net
kit = "ihp-sg13g2"
gated = true
slews = ["5p", "20p", "300p", "1.5n"]

[[stage]]
cell = "inv_2"
arc = "A:Y"
loads = [{cell = "inv_2", pin = "A"}]
