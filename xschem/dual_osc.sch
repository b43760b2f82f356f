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
C {ipin.sym} -320 400 0 0 {name=p11 lab=CAP1[4:0]}
C {ipin.sym} -320 440 0 0 {name=p12 lab=CAP2[4:0]}
C {lab_pin.sym} -320 400 2 0 {name=l8 sig_type=std_logic lab=CAP1[4:0]}
C {lab_pin.sym} -320 440 2 0 {name=l9 sig_type=std_logic lab=CAP2[4:0]}
C {cap_bank.sym} 400 250 0 0 {name=xbank}
C {lab_pin.sym} 400 150 1 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 350 3 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 210 2 0 {name=l12 sig_type=std_logic lab=TA}
C {lab_pin.sym} 540 250 2 0 {name=l13 sig_type=std_logic lab=TM}
C {lab_pin.sym} 540 290 2 0 {name=l14 sig_type=std_logic lab=TB}
C {lab_pin.sym} 260 230 0 0 {name=l15 sig_type=std_logic lab=CAP1[4:0]}
C {lab_pin.sym} 260 270 0 0 {name=l16 sig_type=std_logic lab=CAP2[4:0]}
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
N 400 -280 400 -250 {lab=TM}
N 400 -220 400 -250 {lab=TM}
N 400 -250 700 -250 {lab=TM}
N 700 -250 900 -250 {lab=TM}
N 400 -80 400 -50 {lab=TB}
N 200 -350 280 -350 {lab=SHORT1}
N 200 -150 280 -150 {lab=SHORT2}
C {lab_pin.sym} 520 -380 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -320 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -180 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -120 2 0 {name=l7 sig_type=std_logic lab=VSS}
