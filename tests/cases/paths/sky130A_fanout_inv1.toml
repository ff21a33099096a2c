# inv_2 of sky130A into one inv_2 A pin on a lumped net
kit = "sky130A"
gated = false
reason = "a failing path: no single NLDM rise_capacitance of inv_2 A holds one pin behind a fast inv_2 edge and 16 pins behind a slow nand2_1 edge"
slews = ["5p", "20p", "300p", "1.5n"]

[[stage]]
cell = "inv_2"
arc = "A:Y"
loads = [{cell = "inv_2", pin = "A"}]
