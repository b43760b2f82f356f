v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC bench of tail_dac} -400 -420 0 0 0.5 0.5 {}
T {vdd, ibias_nominal, reference_scale, sink_voltage and tail0 to tail3 are set by the bench.} -400 -370 0 0 0.3 0.3 {}
T {VSINK holds SINK and carries the DAC current, which flows out of its plus node, so i(VSINK) reads negative.} -400 -330 0 0 0.3 0.3 {}
C {tail_dac.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 -100 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -100 1 0 {name=l2 sig_type=std_logic lab=SINK}
C {gnd.sym} 0 100 0 0 {name=l3 lab=GND}
C {lab_pin.sym} -140 -40 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -140 0 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} -140 40 0 0 {name=l6 sig_type=std_logic lab=TAIL[3:0]}
C {vsource.sym} -600 -100 0 0 {name=VSUPPLY value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -130 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {gnd.sym} -600 -70 0 0 {name=l8 lab=GND}
C {isource.sym} -450 -100 0 0 {name=IREF value="\{ibias_nominal*reference_scale\}"}
C {lab_pin.sym} -450 -130 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 -70 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -600 100 0 0 {name=VEN value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 70 0 0 {name=l11 sig_type=std_logic lab=EN}
C {gnd.sym} -600 130 0 0 {name=l12 lab=GND}
C {vsource.sym} 300 0 0 0 {name=VSINK value="\{sink_voltage\}" savecurrent=false}
C {lab_pin.sym} 300 -30 2 0 {name=l13 sig_type=std_logic lab=SINK}
C {gnd.sym} 300 30 0 0 {name=l14 lab=GND}
C {vsource.sym} -600 250 0 0 {name=VTAIL0 value="\{tail0*vdd\}" savecurrent=false}
C {lab_pin.sym} -600 220 0 0 {name=lVTAIL0p sig_type=std_logic lab=TAIL[0]}
C {gnd.sym} -600 280 0 0 {name=lVTAIL0m lab=GND}
C {vsource.sym} -450 250 0 0 {name=VTAIL1 value="\{tail1*vdd\}" savecurrent=false}
C {lab_pin.sym} -450 220 0 0 {name=lVTAIL1p sig_type=std_logic lab=TAIL[1]}
C {gnd.sym} -450 280 0 0 {name=lVTAIL1m lab=GND}
C {vsource.sym} -300 250 0 0 {name=VTAIL2 value="\{tail2*vdd\}" savecurrent=false}
C {lab_pin.sym} -300 220 0 0 {name=lVTAIL2p sig_type=std_logic lab=TAIL[2]}
C {gnd.sym} -300 280 0 0 {name=lVTAIL2m lab=GND}
C {vsource.sym} -150 250 0 0 {name=VTAIL3 value="\{tail3*vdd\}" savecurrent=false}
C {lab_pin.sym} -150 220 0 0 {name=lVTAIL3p sig_type=std_logic lab=TAIL[3]}
C {gnd.sym} -150 280 0 0 {name=lVTAIL3m lab=GND}
