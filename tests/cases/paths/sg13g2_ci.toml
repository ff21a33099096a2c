# The CI cells of ihp-sg13g2 in a chain, nets from the RC grid and the held-out loads
kit = "ihp-sg13g2"
gated = true

[[stage]]
cell = "inv_2"
arc = "A:Y"
net = "ladder:Cn=0.699f,R=406,C=227f,Cf=160f,N=8"

[[stage]]
cell = "nand2_1"
arc = "A:Y"
when = "B=1"
net = "pi:Cn=4.71f,R=357,Cf=92.9f"

[[stage]]
cell = "xor2_1"
arc = "A:X"
when = "B=1"
net = "ladder:Cn=0.831f,R=767,C=23.9f,Cf=25.8f,N=4"

[[stage]]
cell = "buf_8"
arc = "A:X"
net = "ladder:Cn=30.1f,R=278,C=109f,Cf=78f,N=8"

[[stage]]
cell = "inv_2"
arc = "A:Y"
net = "pi:Cn=2f,R=1022,Cf=200f"

[[stage]]
cell = "nand2_1"
arc = "B:Y"
when = "A=1"
net = "pi:Cn=2f,R=342,Cf=200f"
