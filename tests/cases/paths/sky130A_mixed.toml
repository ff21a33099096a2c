# and2_4 and mux2_1 of sky130A among the CI cells
kit = "sky130A"
gated = true

[[stage]]
cell = "and2_4"
arc = "A:X"
when = "B=1"
net = "pi:Cn=100f,R=342,Cf=200f"

[[stage]]
cell = "mux2_1"
arc = "S:X"
when = "A0=0,A1=1"
net = "ladder:Cn=0.831f,R=767,C=23.9f,Cf=25.8f,N=4"

[[stage]]
cell = "inv_2"
arc = "A:Y"
net = "ladder:Cn=39.9f,R=260,C=34.9f,Cf=49.8f,N=4"

[[stage]]
cell = "mux2_1"
arc = "A1:X"
when = "A0=0,S=1"
net = "pi:Cn=4.71f,R=357,Cf=92.9f"

[[stage]]
cell = "xor2_1"
arc = "B:X"
when = "A=1"
net = "ladder:Cn=0.831f,R=767,C=23.9f,Cf=25.8f,N=4"

[[stage]]
cell = "buf_8"
arc = "A:X"
net = "ladder:Cn=30.1f,R=278,C=109f,Cf=78f,N=8"
