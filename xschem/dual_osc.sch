v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {core_pair_p.sym} 0 -300 0 0 {name=xcore_p}
C {core_pair_n.sym} 0 0 0 0 {name=xcore_n}
C {tail_dac.sym} 0 300 0 0 {name=xdac}
C {short_switch.sym} 400 -350 0 0 {name=xshort1}
C {short_switch.sym} 400 -150 0 0 {name=xshort2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -350 0 0 {name=C1 model=cap_mim_m3_1 W=18.45 L=18.45 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -150 2 0 {name=C2 model=cap_mim_m3_1 W=16.75 L=16.75 MF=3 spiceprefix=X}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -320 260 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} 900 -480 0 0 {name=p4 lab=TA}
C {iopin.sym} 900 -250 0 0 {name=p5 lab=TM}
C {iopin.sym} 900 -50 0 0 {name=p6 lab=TB}
C {ipin.sym} -320 300 0 0 {name=p7 lab=EN}
C {ipin.sym} 200 -350 0 0 {name=p8 lab=SHORT1}
C {ipin.sym} 200 -150 0 0 {name=p9 lab=SHORT2}
C {ipin.sym} -320 340 0 0 {name=p10 lab=TAIL[3:0]}
N 0 -420 0 -370 {lab=VDD}
N -40 -230 -40 -150 {lab=TA}
N -40 -150 -40 -70 {lab=TA}
N -40 -150 -200 -150 {lab=TA}
N -200 -150 -200 -480 {lab=TA}
N -200 -480 400 -480 {lab=TA}
N 400 -480 700 -480 {lab=TA}
N 700 -480 900 -480 {lab=TA}
N 40 -230 40 -110 {lab=TB}
N 40 -110 40 -70 {lab=TB}
N 40 -110 150 -110 {lab=TB}
N 150 -110 150 -50 {lab=TB}
N 150 -50 400 -50 {lab=TB}
N 400 -50 700 -50 {lab=TB}
N 700 -50 900 -50 {lab=TB}
N 0 70 0 130 {lab=SINK}
N 0 130 0 200 {lab=SINK}
C {lab_pin.sym} 0 130 2 0 {name=l1 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 100 0 2 0 {name=l2 sig_type=std_logic lab=VSS}
N 0 400 0 460 {lab=VSS}
C {lab_pin.sym} -60 200 1 0 {name=l3 sig_type=std_logic lab=VDD}
N -320 260 -140 260 {lab=IBIAS}
N -320 300 -140 300 {lab=EN}
N -320 340 -140 340 {lab=TAIL[3:0] bus=true}
N 400 -420 400 -480 {lab=TA}
N 700 -380 700 -480 {lab=TA}
N 400 -280 400 -250 {lab=TM}
N 700 -320 700 -250 {lab=TM}
N 400 -220 400 -250 {lab=TM}
N 700 -180 700 -250 {lab=TM}
N 400 -250 700 -250 {lab=TM}
N 700 -250 900 -250 {lab=TM}
N 400 -80 400 -50 {lab=TB}
N 700 -120 700 -50 {lab=TB}
N 200 -350 280 -350 {lab=SHORT1}
N 200 -150 280 -150 {lab=SHORT2}
C {lab_pin.sym} 520 -380 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -320 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -180 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -120 2 0 {name=l7 sig_type=std_logic lab=VSS}
