* Magic's extraction of a cut-down dual_osc
.subckt dual_osc VDD VSS IBIAS TA TM TB EN TAIL[0]
X1 xdac_nbias xdac_nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
X2 sink xdac_g0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
X65 VSS xdac_nbias sink VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
.ends dual_osc
