.subckt dual_osc VDD VSS IBIAS TA TM TB EN SHORT1 SHORT2 TAIL[3] TAIL[2] TAIL[1] TAIL[0] CAP1[4] CAP1[3] CAP1[2] CAP1[1] CAP1[0] CAP2[4] CAP2[3] CAP2[2] CAP2[1] CAP2[0]
X1 sink TB TA VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.5
X2 TA TB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.5
X3 TB SHORT2 TM VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=20.6 as=3 ps=20.6 w=10 l=0.5
X4 xbank_x2a0 CAP2[0] xbank_x2b0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.836 pd=12.84 as=1.836 ps=12.84 w=6.12 l=0.5
X5 xbank_x2a1 CAP2[1] xbank_x2b1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3.672 pd=25.68 as=3.672 ps=25.68 w=12.24 l=0.5
X6 xbank_x2b0 CAP2[0] VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=4
X7 xbank_x2b1 CAP2[1] VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=4
X8 xbank_x1a0 CAP1[0] xbank_x1b0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.511 pd=17.34 as=2.511 ps=17.34 w=8.37 l=0.5
X9 TM xbank_x2a0 sky130_fd_pr__cap_mim_m3_1 l=4.59 w=4.59
.ends
