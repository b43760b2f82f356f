v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 120 -40 140 -40 {}
L 7 120 0 140 0 {}
L 7 120 40 140 40 {}
L 7 -140 -20 -120 -20 {bus=true}
L 7 -140 20 -120 20 {bus=true}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=TA dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=TM dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=TB dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=CAP1[4:0] dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=CAP2[4:0] dir=in}
T {cap_bank} -30 -10 0 0 0.3 0.3 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 55 0 0 0.2 0.2 {}
T {TA} 115 -47 0 1 0.2 0.2 {}
T {TM} 115 -7 0 1 0.2 0.2 {}
T {TB} 115 33 0 1 0.2 0.2 {}
T {CAP1[4:0]} -115 -27 0 0 0.2 0.2 {}
T {CAP2[4:0]} -115 13 0 0 0.2 0.2 {}
