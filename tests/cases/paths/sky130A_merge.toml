# The sky130A CI path with its xor2_1 stage in the other side state
kit = "sky130A"
gated = false
reason = "xor2_1 runs in the state of the smaller transition, so OpenSTA hands on the other state's slew"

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
when = "B=0"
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
