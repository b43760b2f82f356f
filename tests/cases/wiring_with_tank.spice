* dual_osc, extracted by Magic
.subckt dual_osc VDD VSS TA TM TB
X0 TA xbank_x1a0 sky130_fd_pr__cap_mim_m3_1 l=5.99 w=5.99
X1 TB xbank_x2b0 sky130_fd_pr__cap_mim_m3_1 l=4.59 w=4.59
Cw0 TA TB 10f
Cw1 TA TM 100f
Cw2 TA xbank_x1a0 2e-14
Cw3 TA VSS 30f
Cw4 TA xbank_x2b0 500a
Cw5 TB TM 6e-14
Cw6 TB xbank_x2b0 12f
Cw7 TB VSS 30.2f
C8 TB 0 0.3f
.ends dual_osc
