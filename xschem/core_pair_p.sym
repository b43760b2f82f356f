v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 7 -40 70 -40 50 {}
L 7 40 70 40 50 {}
L 7 0 -70 0 -50 {}
B 5 -42.5 67.5 -37.5 72.5 {name=TA dir=inout}
B 5 37.5 67.5 42.5 72.5 {name=TB dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
T {core_pair_p} -70 -10 0 0 0.3 0.3 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
T {TA} -35 25 0 0 0.2 0.2 {}
T {TB} 45 25 0 0 0.2 0.2 {}
T {VDD} 5 -45 0 0 0.2 0.2 {}
