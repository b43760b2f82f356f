v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -110 120 -110 {}
L 4 120 -110 120 110 {}
L 4 120 110 -120 110 {}
L 4 -120 110 -120 -110 {}
L 7 -140 -80 -120 -80 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 0 -120 0 {}
L 7 -140 40 -120 40 {}
L 7 120 -40 140 -40 {}
L 7 120 0 140 0 {}
L 7 120 40 140 40 {}
L 7 -140 80 -120 80 {bus=true}
L 7 -60 130 -60 110 {bus=true}
L 7 60 130 60 110 {bus=true}
L 7 0 -130 0 -110 {}
L 7 0 110 0 130 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=IBIAS dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=TA dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=TM dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=TB dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=EN dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=SHORT1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=SHORT2 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=TAIL[3:0] dir=in}
B 5 -62.5 127.5 -57.5 132.5 {name=CAP1[4:0] dir=in}
B 5 57.5 127.5 62.5 132.5 {name=CAP2[4:0] dir=in}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -130 0 0 0.2 0.2 {}
T {VDD} 5 -105 0 0 0.2 0.2 {}
T {VSS} 5 85 0 0 0.2 0.2 {}
T {IBIAS} -115 -87 0 0 0.2 0.2 {}
T {EN} -115 -47 0 0 0.2 0.2 {}
T {SHORT1} -115 -7 0 0 0.2 0.2 {}
T {SHORT2} -115 33 0 0 0.2 0.2 {}
T {TAIL[3:0]} -115 73 0 0 0.2 0.2 {}
T {CAP1[4:0]} -100 90 0 0 0.2 0.2 {}
T {CAP2[4:0]} 20 90 0 0 0.2 0.2 {}
T {TA} 115 -47 0 1 0.2 0.2 {}
T {TM} 115 -7 0 1 0.2 0.2 {}
T {TB} 115 33 0 1 0.2 0.2 {}
