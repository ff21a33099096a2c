# inv_2 then nand2_1 A of ihp-sg13g2 into two inv_2 A pins, on lumped nets
kit = "ihp-sg13g2"
gated = true
slews = ["20p", "1.5n"]

[[stage]]
cell = "inv_2"
arc = "A:Y"

[[stage]]
cell = "nand2_1"
arc = "A:Y"
when = "B=1"
loads = [{cell = "inv_2", pin = "A", count = 2}]
