# inv_2 of sky130A into 16 inv_2 A pins on a lumped net
kit = "sky130A"
gated = false
reason = "a failing path: the rise_capacitance of inv_2 A, balanced against one pin behind a fast inv_2 edge, is too small for 16 pins behind an inv_2 edge that they slow"
slews = ["20p"]

[[stage]]
cell = "inv_2"
arc = "A:Y"
loads = [{cell = "inv_2", pin = "A", count = 16}]
