# inv_2 of sky130A into nand2_1 A, xor2_1 B and mux2_1 S pins on a lumped net
kit = "sky130A"
gated = false
reason = "a failing path: the rise_capacitance of nand2_1 A and xor2_1 B, balanced against 16 pins behind slow drivers, is too large for one pin each behind a fast inv_2 edge"
slews = ["5p", "20p", "300p", "1.5n"]

[[stage]]
cell = "inv_2"
arc = "A:Y"
loads = [
  {cell = "nand2_1", pin = "A", when = "B=1"},
  {cell = "xor2_1", pin = "B", when = "A=1"},
  {cell = "mux2_1", pin = "S", when = "A0=0,A1=1"},
]
