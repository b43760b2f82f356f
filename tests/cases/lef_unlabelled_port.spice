* dual_osc ports with one more, SPARE, that the layout does not label
.subckt dual_osc VDD VSS IBIAS TA TM TB EN SHORT1 SHORT2 TAIL[3] TAIL[2] TAIL[1] TAIL[0] CAP1[4] CAP1[3] CAP1[2] CAP1[1] CAP1[0]
+ CAP2[4] CAP2[3] CAP2[2] CAP2[1] CAP2[0] SPARE
.ends
