held tones of the extracted block at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/dual_osc.spice
.param rs=8.482 short1=0 short2=1
.temp 27
.options tnom=27 reltol=1e-4

* SUPPLY AND INPUTS
VDD VDD 0 3.3
IB VDD IBIAS 125u
VEN EN 0 PWL(0 0 1n 3.3)
VS1 SHORT1 0 PWL(0 {3.3*short1} 1u {3.3*short1} 1.001u 0)
VS2 SHORT2 0 PWL(0 {3.3*short2} 1u {3.3*short2} 1.001u 0)

* INDUCTORS, Q = 12 AT 600 MHZ AND 27 C
L1 TA n1 27n
R1 n1 TM {rs} tc1=3.9e-3
CL1 TA TM 0.15p
L2 TM n2 27n
R2 n2 TB {rs} tc1=3.9e-3
CL2 TM TB 0.15p

X1 VDD 0 IBIAS TA TM TB EN SHORT1 SHORT2 dual_osc
.ic v(TA)=1.65 v(TB)=1.6499 v(TM)=1.65

.control
set num_threads=1
foreach state 1 2
  if $state = 1
    alterparam short1 = 0
    alterparam short2 = 1
  else
    alterparam short1 = 1
    alterparam short2 = 0
  end
  reset
  tran 40p 1.8u
  let vd = v(TA)-v(TB)
  meas tran swing max vd from=1.6u to=1.8u
  meas tran supply avg i(VDD) from=1.6u to=1.8u
  meas tran first when vd=0 rise=1 from=1.7u
  meas tran last when vd=0 rise=11 from=1.7u
  let tone = 10/(last-first)
  echo "state $state tone $&tone swing $&swing supply $&supply"
end
.endc
.end
