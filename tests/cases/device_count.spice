* dual_osc, extracted by Magic
.subckt dual_osc VDD VSS TA TB
X0 TA TB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.5
X1 TB TA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.9 pd=6.3
+ as=0.9 ps=6.3 w=6 l=0.5
X2 TA TB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.5
X3 TA TB sky130_fd_pr__cap_mim_m3_1 l=6 w=6
C0 TA VSS 1.2e-15
C1 TB VSS 1.3e-15
.ends
