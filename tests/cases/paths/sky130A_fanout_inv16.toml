# inv_2 of sky130A into 16 inv_2 A pins on a lumped net
kit = "sky130A"
gated = false
reason = "no single NLDM pin capacitance holds one pin behind a fast edge and 16 pins behind a slow one"
slews = ["20p"]

[[stage]]
cell = "inv_2"
arc = "A:Y"
loads = [{cell = "inv_2", pin = "A", count = 16}]
