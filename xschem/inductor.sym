v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist inductor scale=@scale loss=@loss"
template="name=L1 spiceprefix=X scale=1 loss=1"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout}
T {@name} 10 -20 0 0 0.2 0.2 {}
T {inductor} 10 -5 0 0 0.2 0.2 {}
T {scale=@scale} 10 10 0 0 0.2 0.2 {}
T {loss=@loss} 10 25 0 0 0.2 0.2 {}
