state 1 at a fixed bias code, 85 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/dual_osc.spice
.param rs=8.482 ib=60u
.temp 85
.options tnom=27 reltol=1e-4

* SUPPLY AND INPUTS
VDD VDD 0 3.3
IB VDD IBIAS {ib}
VEN EN 0 PWL(0 0 1n 3.3)
VS2 SHORT2 0 PWL(0 3.3 1u 3.3 1.001u 0)
VS1 SHORT1 0 0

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
foreach current 60u 65u
  alterparam ib = $current
  reset
  tran 40p 1.8u
  let vd = v(TA)-v(TB)
  meas tran swing max vd from=1.6u to=1.8u
  echo "temp 85 ibias $current swing $&swing"
end
.endc
.end
