# inv_2 of sky130A into four inv_2 A pins on a lumped net
kit = "sky130A"
gated = true
slews = ["5p", "20p", "300p", "1.5n"]

[[stage]]
cell = "inv_2"
arc = "A:Y"
loads = [{cell = "inv_2", pin = "A", count = 4}]
