* Magic's extraction of a cut-down dual_osc
.subckt dual_osc VDD VSS IBIAS TA TM TB EN TAIL[0]
X1 xdac_nbias xdac_nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
X2 sink xdac_g0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
X3 VSS xdac_nbias sink VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
X4 sink TA TB VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.5
X7 sink xdac_nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3
+ as=6 ps=40.3 w=40 l=1
C1 sink VSS 2.1e-14
.ends dual_osc
