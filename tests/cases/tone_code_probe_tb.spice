* capacitance of tank 1 across TA and TM, with EN low and tank 2 shorted
x1 VDD GND IBIAS TA TM TM EN OFF OFF TAIL[3] TAIL[2] TAIL[1] TAIL[0] CAP1[4] CAP1[3] CAP1[2] CAP1[1] CAP1[0] CAP2[4]
+ CAP2[3] CAP2[2] CAP2[1] CAP2[0] dual_osc
VSUPPLY VDD GND {vdd}
IREF VDD IBIAS {ibias_nominal*reference_scale}
VEN EN GND 0
VOFF OFF GND 0
VTAIL0 TAIL[0] GND {tail0*vdd}
VTAIL1 TAIL[1] GND {tail1*vdd}
VTAIL2 TAIL[2] GND {tail2*vdd}
VTAIL3 TAIL[3] GND {tail3*vdd}
VCAP1_0 CAP1[0] GND {cap1_0*vdd}
VCAP1_1 CAP1[1] GND {cap1_1*vdd}
VCAP1_2 CAP1[2] GND {cap1_2*vdd}
VCAP1_3 CAP1[3] GND {cap1_3*vdd}
VCAP1_4 CAP1[4] GND {cap1_4*vdd}
VCAP2_0 CAP2[0] GND {cap2_0*vdd}
VCAP2_1 CAP2[1] GND {cap2_1*vdd}
VCAP2_2 CAP2[2] GND {cap2_2*vdd}
VCAP2_3 CAP2[3] GND {cap2_3*vdd}
VCAP2_4 CAP2[4] GND {cap2_4*vdd}
RGROUND TM GND 1G
IPROBE TM TA DC 0 AC 1
