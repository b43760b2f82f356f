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
L 7 -60 -100 -60 -80 {}
L 7 0 100 0 80 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 0 -120 0 {}
L 7 -140 40 -120 40 {bus=true}
L 7 0 -100 0 -80 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=IBIAS dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=EN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TAIL[3:0] dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=SINK dir=out}
T {tail_dac} -30 -10 0 0 0.3 0.3 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
T {VDD} -55 -75 0 0 0.2 0.2 {}
T {VSS} 5 55 0 0 0.2 0.2 {}
T {IBIAS} -115 -47 0 0 0.2 0.2 {}
T {EN} -115 -7 0 0 0.2 0.2 {}
T {TAIL[3:0]} -115 33 0 0 0.2 0.2 {}
T {SINK} 5 -75 0 0 0.2 0.2 {}
