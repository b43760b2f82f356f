* dual_osc, extracted by Magic
.subckt dual_osc VDD VSS TA TM TB
X0 TA xbank_x1a0 sky130_fd_pr__cap_mim_m3_1 l=5.99 w=5.99
Cw0 TA TB 1e-14
Cw1 TA VDD 4e-14
Cw2 TA VSS 5e-14
Cw3 TB VDD 4e-14
Cw4 TB VSS 1e-13
Cw5 VDD VSS 2.5e-14
.ends dual_osc
