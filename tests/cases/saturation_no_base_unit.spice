* Magic's extraction of a cut-down dual_osc, with its always-on units in another cell
.subckt tail_dac VSS sink xdac_nbias
X39 sink xdac_nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
.ends tail_dac
.subckt dual_osc VDD VSS IBIAS TA TM TB EN TAIL[0]
X1 xdac_nbias xdac_nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
X2 sink xdac_g0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
X5 VDD xdac_nbias sink VDD sky130_fd_pr__pfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
X6 sink xdac_nbias_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=40.3 as=6 ps=40.3 w=40 l=1
.ends dual_osc
