# The CI cells of sky130A in a chain, nets from the RC grid and the held-out loads
kit = "sky130A"
gated = true

[[stage]]
cell = "inv_2"
arc = "A:Y"
net = "ladder:Cn=39.9f,R=260,C=34.9f,Cf=49.8f,N=4"

[[stage]]
cell = "nand2_1"
arc = "A:Y"
when = "B=1"
net = "ladder:Cn=0.831f,R=767,C=23.9f,Cf=25.8f,N=4"

[[stage]]
cell = "xor2_1"
arc = "A:X"
when = "B=1"
net = "ladder:Cn=0.831f,R=767,C=23.9f,Cf=25.8f,N=4"

[[stage]]
cell = "buf_8"
arc = "A:X"
net = "pi:Cn=2f,R=342,Cf=200f"

[[stage]]
cell = "inv_2"
arc = "A:Y"
net = "ladder:Cn=39.9f,R=260,C=34.9f,Cf=49.8f,N=4"

[[stage]]
cell = "nand2_1"
arc = "B:Y"
when = "A=1"
net = "pi:Cn=4.71f,R=357,Cf=92.9f"
