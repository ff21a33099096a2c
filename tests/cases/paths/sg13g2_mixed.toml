# and2_1 and mux2_1 of ihp-sg13g2 among the CI cells
kit = "ihp-sg13g2"
gated = true

[[stage]]
cell = "and2_1"
arc = "A:X"
when = "B=1"
net = "pi:Cn=2f,R=342,Cf=200f"

[[stage]]
cell = "mux2_1"
arc = "S:X"
when = "A0=0,A1=1"
net = "pi:Cn=4.71f,R=357,Cf=92.9f"

[[stage]]
cell = "inv_2"
arc = "A:Y"
net = "ladder:Cn=39.9f,R=260,C=34.9f,Cf=49.8f,N=4"

[[stage]]
cell = "mux2_1"
arc = "A1:X"
when = "A0=0,S=1"
net = "ladder:Cn=1.91f,R=639,C=29.4f,Cf=56.2f,N=8"

[[stage]]
cell = "xor2_1"
arc = "B:X"
when = "A=1"
net = "ladder:Cn=0.831f,R=767,C=23.9f,Cf=25.8f,N=4"

[[stage]]
cell = "buf_8"
arc = "A:X"
net = "pi:Cn=100f,R=342,Cf=200f"
