state 1 start-up with a slow bias reference
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/dual_osc.spice
.param rs=8.482
.temp 27
.options tnom=27 reltol=1e-4

* SUPPLY AND INPUTS
VDD VDD 0 3.3
IB VDD IBIAS EXP(0 125u 0 0.5u 10 1)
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
tran 40p 3.2u
let vd = v(TA)-v(TB)
meas tran before max vd from=0.8u to=0.98u
meas tran settled max vd from=3.0u to=3.2u
let level_before = 0.9*before
let level_settled = 0.9*settled
meas tran start_before when vd=level_before rise=1
meas tran start_settled when vd=level_settled rise=1
echo "swing before release $&before settled $&settled"
echo "90% of swing before release at $&start_before, 90% of settled swing at $&start_settled"
.endc
.end
