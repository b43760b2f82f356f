v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 7 0 -70 0 -50 {}
L 7 0 70 0 50 {}
L 7 -120 0 -100 0 {}
L 7 120 -30 100 -30 {}
L 7 120 30 100 30 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=A dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=B dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=CTRL dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=VDD dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=VSS dir=inout}
T {short_switch} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -70 0 0 0.2 0.2 {}
T {A} 5 -45 0 0 0.2 0.2 {}
T {B} 5 25 0 0 0.2 0.2 {}
T {CTRL} -95 -7 0 0 0.2 0.2 {}
T {VDD} 95 -37 0 1 0.2 0.2 {}
T {VSS} 95 23 0 1 0.2 0.2 {}
