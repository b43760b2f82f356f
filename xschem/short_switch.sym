v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 7 0 -70 0 -50 {}
L 7 0 70 0 50 {}
L 7 -80 0 -60 0 {}
L 7 80 -30 60 -30 {}
L 7 80 30 60 30 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=A dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=B dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=CTRL dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=VDD dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
T {short_switch} -50 -10 0 0 0.3 0.3 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
T {A} 5 -45 0 0 0.2 0.2 {}
T {B} 5 25 0 0 0.2 0.2 {}
T {CTRL} -55 -7 0 0 0.2 0.2 {}
T {VDD} 55 -37 0 1 0.2 0.2 {}
T {VSS} 55 23 0 1 0.2 0.2 {}
