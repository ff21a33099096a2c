# nand2_1 A of ihp-sg13g2 into 16 mux2_1 S pins on a lumped net, as in row G2 of the design review
kit = "ihp-sg13g2"
gated = true
slews = ["20p", "300p"]

[[stage]]
cell = "nand2_1"
arc = "A:Y"
when = "B=1"
loads = [{cell = "mux2_1", pin = "S", count = 16, when = "A0=0,A1=1"}]
