parallel LC tanks at the capacitance of a code and of the next code
* values.spice in the run folder gives inductance, capacitance and step.
.include values.spice

* The 100 k resistors only keep the impedance finite at resonance.
L1 A 0 {inductance}
C1 A 0 {capacitance}
R1 A 0 100k
I1 0 A DC 0 AC 1

L2 B 0 {inductance}
C2 B 0 {capacitance+step}
R2 B 0 100k
I2 0 B DC 0 AC 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 4501 400meg 850meg
wrdata lc.txt v(a) v(b)
.endc
.end
