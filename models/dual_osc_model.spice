* Behavioural dual_osc from models/dual_osc.va. Load build/osdi/dual_osc.osdi with pre_osdi before this file.
.subckt dual_osc VDD VSS IBIAS TA TM TB EN SHORT1 SHORT2 TAIL[3] TAIL[2] TAIL[1] TAIL[0] CAP1[4] CAP1[3] CAP1[2]
+ CAP1[1] CAP1[0] CAP2[4] CAP2[3] CAP2[2] CAP2[1] CAP2[0]
N1 VDD VSS IBIAS TA TM TB EN SHORT1 SHORT2 TAIL[3] TAIL[2] TAIL[1] TAIL[0] CAP1[4] CAP1[3] CAP1[2] CAP1[1] CAP1[0]
+ CAP2[4] CAP2[3] CAP2[2] CAP2[1] CAP2[0] dual_osc_behavioural
.ends dual_osc

.model dual_osc_behavioural dual_osc
