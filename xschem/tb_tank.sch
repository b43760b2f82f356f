v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank bench of dual_osc} -400 -420 0 0 0.5 0.5 {}
T {EN follows tanks_enable in x2 to x5 and is low in trim's runs, so their pairs are off. x1's EN1 follows enable, so that the series network can be read with the pair on. x1 gives the series network, x2 gives tank 1 with tank 2 shorted by VSHORT2, and x3 tank 2 with tank 1 shorted by VSHORT1. These bench shorts keep the block's own switch, open as in a held state, out of each tank's loss. x4 and x5 are the two states before release, with the block's switch closed, probed across TA and TB where the pair sees them. Each probe drives 1 A of AC current.} -400 -370 0 0 0.3 0.3 {}
T {loss1, loss2, enable, tanks_enable, tail0 to tail3 and the bank bits cap1_0 to cap2_4 are set by the tank bench.} -400 -330 0 0 0.3 0.3 {}
C {dual_osc.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -80 0 0 {name=lx1IBIAS sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -140 -40 0 0 {name=lx1EN sig_type=std_logic lab=EN1}
C {lab_pin.sym} -140 0 0 0 {name=lx1SHORT1 sig_type=std_logic lab=OFF}
C {lab_pin.sym} -140 40 0 0 {name=lx1SHORT2 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 140 -40 2 0 {name=lx1TA sig_type=std_logic lab=TA}
C {lab_pin.sym} 140 0 2 0 {name=lx1TM sig_type=std_logic lab=TM}
C {lab_pin.sym} 140 40 2 0 {name=lx1TB sig_type=std_logic lab=TB}
C {lab_pin.sym} 0 -130 1 0 {name=lx1VDD sig_type=std_logic lab=VDD}
C {gnd.sym} 0 130 0 0 {name=lx1VSS lab=GND}
C {dual_osc.sym} 1000 0 0 0 {name=x2}
C {lab_pin.sym} 860 -80 0 0 {name=lx2IBIAS sig_type=std_logic lab=IBIAS2}
C {lab_pin.sym} 860 -40 0 0 {name=lx2EN sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 0 0 0 {name=lx2SHORT1 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 860 40 0 0 {name=lx2SHORT2 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1140 -40 2 0 {name=lx2TA sig_type=std_logic lab=A1}
C {lab_pin.sym} 1140 0 2 0 {name=lx2TM sig_type=std_logic lab=M1}
C {lab_pin.sym} 1140 40 2 0 {name=lx2TB sig_type=std_logic lab=B1}
C {lab_pin.sym} 1000 -130 1 0 {name=lx2VDD sig_type=std_logic lab=VDD}
C {gnd.sym} 1000 130 0 0 {name=lx2VSS lab=GND}
C {dual_osc.sym} 2000 0 0 0 {name=x3}
C {lab_pin.sym} 1860 -80 0 0 {name=lx3IBIAS sig_type=std_logic lab=IBIAS3}
C {lab_pin.sym} 1860 -40 0 0 {name=lx3EN sig_type=std_logic lab=EN}
C {lab_pin.sym} 1860 0 0 0 {name=lx3SHORT1 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1860 40 0 0 {name=lx3SHORT2 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 2140 -40 2 0 {name=lx3TA sig_type=std_logic lab=A2}
C {lab_pin.sym} 2140 0 2 0 {name=lx3TM sig_type=std_logic lab=M2}
C {lab_pin.sym} 2140 40 2 0 {name=lx3TB sig_type=std_logic lab=B2}
C {lab_pin.sym} 2000 -130 1 0 {name=lx3VDD sig_type=std_logic lab=VDD}
C {gnd.sym} 2000 130 0 0 {name=lx3VSS lab=GND}
C {inductor.sym} 400 -100 0 0 {name=L1a spiceprefix=X scale="\{inductor_scale\}" loss="\{loss1\}"}
C {lab_pin.sym} 400 -130 2 0 {name=lL1ap sig_type=std_logic lab=TA}
C {lab_pin.sym} 400 -70 2 0 {name=lL1am sig_type=std_logic lab=TM}
C {inductor.sym} 400 100 0 0 {name=L2a spiceprefix=X scale="\{inductor_scale\}" loss="\{loss2\}"}
C {lab_pin.sym} 400 70 2 0 {name=lL2ap sig_type=std_logic lab=TM}
C {lab_pin.sym} 400 130 2 0 {name=lL2am sig_type=std_logic lab=TB}
C {inductor.sym} 1400 -100 0 0 {name=L1b spiceprefix=X scale="\{inductor_scale\}" loss="\{loss1\}"}
C {lab_pin.sym} 1400 -130 2 0 {name=lL1bp sig_type=std_logic lab=A1}
C {lab_pin.sym} 1400 -70 2 0 {name=lL1bm sig_type=std_logic lab=M1}
C {inductor.sym} 1400 100 0 0 {name=L2b spiceprefix=X scale="\{inductor_scale\}" loss="\{loss2\}"}
C {lab_pin.sym} 1400 70 2 0 {name=lL2bp sig_type=std_logic lab=M1}
C {lab_pin.sym} 1400 130 2 0 {name=lL2bm sig_type=std_logic lab=B1}
C {inductor.sym} 2400 -100 0 0 {name=L1c spiceprefix=X scale="\{inductor_scale\}" loss="\{loss1\}"}
C {lab_pin.sym} 2400 -130 2 0 {name=lL1cp sig_type=std_logic lab=A2}
C {lab_pin.sym} 2400 -70 2 0 {name=lL1cm sig_type=std_logic lab=M2}
C {inductor.sym} 2400 100 0 0 {name=L2c spiceprefix=X scale="\{inductor_scale\}" loss="\{loss2\}"}
C {lab_pin.sym} 2400 70 2 0 {name=lL2cp sig_type=std_logic lab=M2}
C {lab_pin.sym} 2400 130 2 0 {name=lL2cm sig_type=std_logic lab=B2}
C {isource.sym} 600 0 0 0 {name=IPROBE value="DC 0 AC 1"}
C {lab_pin.sym} 600 -30 2 0 {name=lIPROBEp sig_type=std_logic lab=TB}
C {lab_pin.sym} 600 30 2 0 {name=lIPROBEm sig_type=std_logic lab=TA}
C {isource.sym} 1600 0 0 0 {name=IPROBE1 value="DC 0 AC 1"}
C {lab_pin.sym} 1600 -30 2 0 {name=lIPROBE1p sig_type=std_logic lab=M1}
C {lab_pin.sym} 1600 30 2 0 {name=lIPROBE1m sig_type=std_logic lab=A1}
C {isource.sym} 2600 0 0 0 {name=IPROBE2 value="DC 0 AC 1"}
C {lab_pin.sym} 2600 -30 2 0 {name=lIPROBE2p sig_type=std_logic lab=B2}
C {lab_pin.sym} 2600 30 2 0 {name=lIPROBE2m sig_type=std_logic lab=M2}
C {vsource.sym} -600 -100 0 0 {name=VSUPPLY value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -130 2 0 {name=lVSUPPLYp sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 -70 2 0 {name=lVSUPPLYm sig_type=std_logic lab=GND}
C {isource.sym} -450 -250 0 0 {name=IREF1 value="\{ibias_nominal*reference_scale\}"}
C {lab_pin.sym} -450 -280 2 0 {name=lIREF1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 -220 2 0 {name=lIREF1m sig_type=std_logic lab=IBIAS}
C {isource.sym} -350 -250 0 0 {name=IREF2 value="\{ibias_nominal*reference_scale\}"}
C {lab_pin.sym} -350 -280 2 0 {name=lIREF2p sig_type=std_logic lab=VDD}
C {lab_pin.sym} -350 -220 2 0 {name=lIREF2m sig_type=std_logic lab=IBIAS2}
C {isource.sym} -250 -250 0 0 {name=IREF3 value="\{ibias_nominal*reference_scale\}"}
C {lab_pin.sym} -250 -280 2 0 {name=lIREF3p sig_type=std_logic lab=VDD}
C {lab_pin.sym} -250 -220 2 0 {name=lIREF3m sig_type=std_logic lab=IBIAS3}
C {vsource.sym} -600 100 0 0 {name=VEN value="\{tanks_enable*vdd\}" savecurrent=false}
C {lab_pin.sym} -600 70 2 0 {name=lVENp sig_type=std_logic lab=EN}
C {lab_pin.sym} -600 130 2 0 {name=lVENm sig_type=std_logic lab=GND}
C {vsource.sym} -450 100 0 0 {name=VOFF value=0 savecurrent=false}
C {lab_pin.sym} -450 70 2 0 {name=lVOFFp sig_type=std_logic lab=OFF}
C {lab_pin.sym} -450 130 2 0 {name=lVOFFm sig_type=std_logic lab=GND}
C {vsource.sym} -300 100 0 0 {name=VON value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -300 70 2 0 {name=lVONp sig_type=std_logic lab=ON}
C {lab_pin.sym} -300 130 2 0 {name=lVONm sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 80 0 0 {name=lx1TAIL sig_type=std_logic lab=TAIL[3:0]}
C {lab_pin.sym} 860 80 0 0 {name=lx2TAIL sig_type=std_logic lab=TAIL[3:0]}
C {lab_pin.sym} 1860 80 0 0 {name=lx3TAIL sig_type=std_logic lab=TAIL[3:0]}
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
C {dual_osc.sym} 5000 0 0 0 {name=x4}
C {lab_pin.sym} 4860 -80 0 0 {name=lx4IBIAS sig_type=std_logic lab=IBIAS4}
C {lab_pin.sym} 4860 -40 0 0 {name=lx4EN sig_type=std_logic lab=EN}
C {lab_pin.sym} 4860 0 0 0 {name=lx4SHORT1 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 4860 40 0 0 {name=lx4SHORT2 sig_type=std_logic lab=ON}
C {lab_pin.sym} 4860 80 0 0 {name=lx4TAIL sig_type=std_logic lab=TAIL[3:0]}
C {lab_pin.sym} 5140 -40 2 0 {name=lx4TA sig_type=std_logic lab=A3}
C {lab_pin.sym} 5140 0 2 0 {name=lx4TM sig_type=std_logic lab=M3}
C {lab_pin.sym} 5140 40 2 0 {name=lx4TB sig_type=std_logic lab=B3}
C {lab_pin.sym} 5000 -130 1 0 {name=lx4VDD sig_type=std_logic lab=VDD}
C {gnd.sym} 5000 130 0 0 {name=lx4VSS lab=GND}
C {inductor.sym} 5400 -100 0 0 {name=L1d spiceprefix=X scale="\{inductor_scale\}" loss="\{loss1\}"}
C {lab_pin.sym} 5400 -130 2 0 {name=lL1dp sig_type=std_logic lab=A3}
C {lab_pin.sym} 5400 -70 2 0 {name=lL1dm sig_type=std_logic lab=M3}
C {inductor.sym} 5400 100 0 0 {name=L2d spiceprefix=X scale="\{inductor_scale\}" loss="\{loss2\}"}
C {lab_pin.sym} 5400 70 2 0 {name=lL2dp sig_type=std_logic lab=M3}
C {lab_pin.sym} 5400 130 2 0 {name=lL2dm sig_type=std_logic lab=B3}
C {isource.sym} 5600 0 0 0 {name=IPROBE3 value="DC 0 AC 1"}
C {lab_pin.sym} 5600 -30 2 0 {name=lIPROBE3p sig_type=std_logic lab=B3}
C {lab_pin.sym} 5600 30 2 0 {name=lIPROBE3m sig_type=std_logic lab=A3}
C {isource.sym} -150 -250 0 0 {name=IREF4 value="\{ibias_nominal*reference_scale\}"}
C {lab_pin.sym} -150 -280 2 0 {name=lIREF4p sig_type=std_logic lab=VDD}
C {lab_pin.sym} -150 -220 2 0 {name=lIREF4m sig_type=std_logic lab=IBIAS4}
C {dual_osc.sym} 6000 0 0 0 {name=x5}
C {lab_pin.sym} 5860 -80 0 0 {name=lx5IBIAS sig_type=std_logic lab=IBIAS5}
C {lab_pin.sym} 5860 -40 0 0 {name=lx5EN sig_type=std_logic lab=EN}
C {lab_pin.sym} 5860 0 0 0 {name=lx5SHORT1 sig_type=std_logic lab=ON}
C {lab_pin.sym} 5860 40 0 0 {name=lx5SHORT2 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 5860 80 0 0 {name=lx5TAIL sig_type=std_logic lab=TAIL[3:0]}
C {lab_pin.sym} 6140 -40 2 0 {name=lx5TA sig_type=std_logic lab=A4}
C {lab_pin.sym} 6140 0 2 0 {name=lx5TM sig_type=std_logic lab=M4}
C {lab_pin.sym} 6140 40 2 0 {name=lx5TB sig_type=std_logic lab=B4}
C {lab_pin.sym} 6000 -130 1 0 {name=lx5VDD sig_type=std_logic lab=VDD}
C {gnd.sym} 6000 130 0 0 {name=lx5VSS lab=GND}
C {inductor.sym} 6400 -100 0 0 {name=L1e spiceprefix=X scale="\{inductor_scale\}" loss="\{loss1\}"}
C {lab_pin.sym} 6400 -130 2 0 {name=lL1ep sig_type=std_logic lab=A4}
C {lab_pin.sym} 6400 -70 2 0 {name=lL1em sig_type=std_logic lab=M4}
C {inductor.sym} 6400 100 0 0 {name=L2e spiceprefix=X scale="\{inductor_scale\}" loss="\{loss2\}"}
C {lab_pin.sym} 6400 70 2 0 {name=lL2ep sig_type=std_logic lab=M4}
C {lab_pin.sym} 6400 130 2 0 {name=lL2em sig_type=std_logic lab=B4}
C {isource.sym} 6600 0 0 0 {name=IPROBE4 value="DC 0 AC 1"}
C {lab_pin.sym} 6600 -30 2 0 {name=lIPROBE4p sig_type=std_logic lab=B4}
C {lab_pin.sym} 6600 30 2 0 {name=lIPROBE4m sig_type=std_logic lab=A4}
C {isource.sym} 50 -250 0 0 {name=IREF5 value="\{ibias_nominal*reference_scale\}"}
C {lab_pin.sym} 50 -280 2 0 {name=lIREF5p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -220 2 0 {name=lIREF5m sig_type=std_logic lab=IBIAS5}
C {vsource.sym} 1800 200 0 0 {name=VSHORT2 value=0 savecurrent=false}
C {lab_pin.sym} 1800 170 2 0 {name=lVSHORT2p sig_type=std_logic lab=M1}
C {lab_pin.sym} 1800 230 2 0 {name=lVSHORT2m sig_type=std_logic lab=B1}
C {vsource.sym} 2800 200 0 0 {name=VSHORT1 value=0 savecurrent=false}
C {lab_pin.sym} 2800 170 2 0 {name=lVSHORT1p sig_type=std_logic lab=A2}
C {lab_pin.sym} 2800 230 2 0 {name=lVSHORT1m sig_type=std_logic lab=M2}
C {lab_pin.sym} -60 130 3 0 {name=lx1CAP1 sig_type=std_logic lab=CAP1[4:0]}
C {lab_pin.sym} 60 130 3 0 {name=lx1CAP2 sig_type=std_logic lab=CAP2[4:0]}
C {lab_pin.sym} 940 130 3 0 {name=lx2CAP1 sig_type=std_logic lab=CAP1[4:0]}
C {lab_pin.sym} 1060 130 3 0 {name=lx2CAP2 sig_type=std_logic lab=CAP2[4:0]}
C {lab_pin.sym} 1940 130 3 0 {name=lx3CAP1 sig_type=std_logic lab=CAP1[4:0]}
C {lab_pin.sym} 2060 130 3 0 {name=lx3CAP2 sig_type=std_logic lab=CAP2[4:0]}
C {lab_pin.sym} 4940 130 3 0 {name=lx4CAP1 sig_type=std_logic lab=CAP1[4:0]}
C {lab_pin.sym} 5060 130 3 0 {name=lx4CAP2 sig_type=std_logic lab=CAP2[4:0]}
C {lab_pin.sym} 5940 130 3 0 {name=lx5CAP1 sig_type=std_logic lab=CAP1[4:0]}
C {lab_pin.sym} 6060 130 3 0 {name=lx5CAP2 sig_type=std_logic lab=CAP2[4:0]}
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
C {vsource.sym} -750 100 0 0 {name=VEN1 value="\{enable*vdd\}" savecurrent=false}
C {lab_pin.sym} -750 70 2 0 {name=lVEN1p sig_type=std_logic lab=EN1}
C {lab_pin.sym} -750 130 2 0 {name=lVEN1m sig_type=std_logic lab=GND}
