v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {State bench of dual_osc} -400 -420 0 0 0.5 0.5 {}
T {ibias_nominal, tail0 to tail3, the bank bits cap1_0 to cap2_4, short1, short2, kick1, kick2, kick_mv, victim_tone, release, loss1 and loss2 are set by the state bench for each state.} -400 -370 0 0 0.3 0.3 {}
C {dual_osc.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -130 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} 0 130 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -140 -80 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -140 -40 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_pin.sym} -140 0 0 0 {name=l5 sig_type=std_logic lab=SHORT1}
C {lab_pin.sym} -140 40 0 0 {name=l6 sig_type=std_logic lab=SHORT2}
C {lab_pin.sym} 140 -40 2 0 {name=l7 sig_type=std_logic lab=TA}
C {lab_pin.sym} 140 0 2 0 {name=l8 sig_type=std_logic lab=TM}
C {lab_pin.sym} 140 40 2 0 {name=l9 sig_type=std_logic lab=TB}
C {inductor.sym} 400 -100 0 0 {name=L1 spiceprefix=X scale="\{inductor_scale\}" loss="\{loss1\}"}
C {lab_pin.sym} 400 -130 2 0 {name=l10 sig_type=std_logic lab=TA}
C {lab_pin.sym} 400 -70 2 0 {name=l11 sig_type=std_logic lab=TM}
C {inductor.sym} 400 100 0 0 {name=L2 spiceprefix=X scale="\{inductor_scale\}" loss="\{loss2\}"}
C {lab_pin.sym} 400 70 2 0 {name=l12 sig_type=std_logic lab=TM}
C {lab_pin.sym} 400 130 2 0 {name=l13 sig_type=std_logic lab=TB}
C {isource.sym} 600 -100 0 0 {name=IKICK1 value="PULSE(0 \{kick1*kick_current\} \{release+10n\} 20p 20p 60p 1)"}
C {lab_pin.sym} 600 -130 2 0 {name=l14 sig_type=std_logic lab=TM}
C {lab_pin.sym} 600 -70 2 0 {name=l15 sig_type=std_logic lab=TA}
C {isource.sym} 600 100 0 0 {name=IKICK2 value="PULSE(0 \{kick2*kick_current\} \{release+10n\} 20p 20p 60p 1)"}
C {lab_pin.sym} 600 70 2 0 {name=l16 sig_type=std_logic lab=TB}
C {lab_pin.sym} 600 130 2 0 {name=l17 sig_type=std_logic lab=TM}
C {vsource.sym} -600 -100 0 0 {name=VSUPPLY value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -130 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {gnd.sym} -600 -70 0 0 {name=l19 lab=GND}
C {isource.sym} -450 -100 0 0 {name=IREF value="\{ibias_nominal*reference_scale\}"}
C {lab_pin.sym} -450 -130 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 -70 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -600 100 0 0 {name=VEN value="PWL(0 0 1n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 70 0 0 {name=l22 sig_type=std_logic lab=EN}
C {gnd.sym} -600 130 0 0 {name=l23 lab=GND}
C {vsource.sym} -450 100 0 0 {name=VSHORT1 value="PWL(0 \{vdd*short1\} \{release\} \{vdd*short1\} \{release+1n\} 0)" savecurrent=false}
C {lab_pin.sym} -450 70 0 0 {name=l24 sig_type=std_logic lab=SHORT1}
C {gnd.sym} -450 130 0 0 {name=l25 lab=GND}
C {vsource.sym} -300 100 0 0 {name=VSHORT2 value="PWL(0 \{vdd*short2\} \{release\} \{vdd*short2\} \{release+1n\} 0)" savecurrent=false}
C {lab_pin.sym} -300 70 0 0 {name=l26 sig_type=std_logic lab=SHORT2}
C {gnd.sym} -300 130 0 0 {name=l27 lab=GND}
C {code_shown.sym} -400 250 0 0 {name=PARAMETERS only_toplevel=false value="* Amplitude of the 20, 60, 20 ps kick pulse that leaves kick_mv on the victim tank
* Numparam has no pi.
.param two_pi=6.283185307
.param kick_current=\{kick_mv*1m/((two_pi*victim_tone)**2*inductance*inductor_scale)/80p\}"}
C {lab_pin.sym} -140 80 0 0 {name=l28 sig_type=std_logic lab=TAIL[3:0]}
C {vsource.sym} -600 -250 0 0 {name=VTAIL0 value="\{tail0*vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -280 0 0 {name=lVTAIL0p sig_type=std_logic lab=TAIL[0]}
C {gnd.sym} -600 -220 0 0 {name=lVTAIL0m lab=GND}
C {vsource.sym} -450 -250 0 0 {name=VTAIL1 value="\{tail1*vdd\}" savecurrent=false}
C {lab_pin.sym} -450 -280 0 0 {name=lVTAIL1p sig_type=std_logic lab=TAIL[1]}
C {gnd.sym} -450 -220 0 0 {name=lVTAIL1m lab=GND}
C {vsource.sym} -300 -250 0 0 {name=VTAIL2 value="\{tail2*vdd\}" savecurrent=false}
C {lab_pin.sym} -300 -280 0 0 {name=lVTAIL2p sig_type=std_logic lab=TAIL[2]}
C {gnd.sym} -300 -220 0 0 {name=lVTAIL2m lab=GND}
C {vsource.sym} -150 -250 0 0 {name=VTAIL3 value="\{tail3*vdd\}" savecurrent=false}
C {lab_pin.sym} -150 -280 0 0 {name=lVTAIL3p sig_type=std_logic lab=TAIL[3]}
C {gnd.sym} -150 -220 0 0 {name=lVTAIL3m lab=GND}
C {lab_pin.sym} -60 130 3 0 {name=lx1CAP1 sig_type=std_logic lab=CAP1[4:0]}
C {lab_pin.sym} 60 130 3 0 {name=lx1CAP2 sig_type=std_logic lab=CAP2[4:0]}
C {vsource.sym} -600 420 0 0 {name=VCAP1_0 value="\{cap1_0*vdd\}" savecurrent=false}
C {lab_pin.sym} -600 390 0 0 {name=lVCAP1_0p sig_type=std_logic lab=CAP1[0]}
C {gnd.sym} -600 450 0 0 {name=lVCAP1_0m lab=GND}
C {vsource.sym} -450 420 0 0 {name=VCAP1_1 value="\{cap1_1*vdd\}" savecurrent=false}
C {lab_pin.sym} -450 390 0 0 {name=lVCAP1_1p sig_type=std_logic lab=CAP1[1]}
C {gnd.sym} -450 450 0 0 {name=lVCAP1_1m lab=GND}
C {vsource.sym} -300 420 0 0 {name=VCAP1_2 value="\{cap1_2*vdd\}" savecurrent=false}
C {lab_pin.sym} -300 390 0 0 {name=lVCAP1_2p sig_type=std_logic lab=CAP1[2]}
C {gnd.sym} -300 450 0 0 {name=lVCAP1_2m lab=GND}
C {vsource.sym} -150 420 0 0 {name=VCAP1_3 value="\{cap1_3*vdd\}" savecurrent=false}
C {lab_pin.sym} -150 390 0 0 {name=lVCAP1_3p sig_type=std_logic lab=CAP1[3]}
C {gnd.sym} -150 450 0 0 {name=lVCAP1_3m lab=GND}
C {vsource.sym} 0 420 0 0 {name=VCAP1_4 value="\{cap1_4*vdd\}" savecurrent=false}
C {lab_pin.sym} 0 390 0 0 {name=lVCAP1_4p sig_type=std_logic lab=CAP1[4]}
C {gnd.sym} 0 450 0 0 {name=lVCAP1_4m lab=GND}
C {vsource.sym} -600 560 0 0 {name=VCAP2_0 value="\{cap2_0*vdd\}" savecurrent=false}
C {lab_pin.sym} -600 530 0 0 {name=lVCAP2_0p sig_type=std_logic lab=CAP2[0]}
C {gnd.sym} -600 590 0 0 {name=lVCAP2_0m lab=GND}
C {vsource.sym} -450 560 0 0 {name=VCAP2_1 value="\{cap2_1*vdd\}" savecurrent=false}
C {lab_pin.sym} -450 530 0 0 {name=lVCAP2_1p sig_type=std_logic lab=CAP2[1]}
C {gnd.sym} -450 590 0 0 {name=lVCAP2_1m lab=GND}
C {vsource.sym} -300 560 0 0 {name=VCAP2_2 value="\{cap2_2*vdd\}" savecurrent=false}
C {lab_pin.sym} -300 530 0 0 {name=lVCAP2_2p sig_type=std_logic lab=CAP2[2]}
C {gnd.sym} -300 590 0 0 {name=lVCAP2_2m lab=GND}
C {vsource.sym} -150 560 0 0 {name=VCAP2_3 value="\{cap2_3*vdd\}" savecurrent=false}
C {lab_pin.sym} -150 530 0 0 {name=lVCAP2_3p sig_type=std_logic lab=CAP2[3]}
C {gnd.sym} -150 590 0 0 {name=lVCAP2_3m lab=GND}
C {vsource.sym} 0 560 0 0 {name=VCAP2_4 value="\{cap2_4*vdd\}" savecurrent=false}
C {lab_pin.sym} 0 530 0 0 {name=lVCAP2_4p sig_type=std_logic lab=CAP2[4]}
C {gnd.sym} 0 590 0 0 {name=lVCAP2_4m lab=GND}
