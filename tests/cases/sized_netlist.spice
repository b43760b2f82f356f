* sized devices of dual_osc at four n and four p fingers, two reference and two LSB fingers
.subckt core_pair_n TA TB SINK VSS
XMA TA TB SINK VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=4 m=4
XMB TB TA SINK VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=4 m=4
.ends
.subckt core_pair_p TA TB VDD
XMA TA TB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 nrd='0.29 / W' mult=4 m=4
XMB TB TA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 nrd='0.29 / W' mult=4 m=4
.ends
.subckt tail_dac VDD VSS IBIAS EN TAIL[3] TAIL[2] TAIL[1] TAIL[0] SINK
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 mult=2 m=2
XMEN IBIAS EN NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=1 m=1
XMBASE SINK NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 mult=16 m=16
XMU0 SINK G0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 mult=2 m=2
XMU1 SINK G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 mult=4 m=4
XMU2 SINK G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 mult=8 m=8
XMU3 SINK G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1
+ mult=16 m=16
XMDUM VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 mult=4 m=4
.ends
