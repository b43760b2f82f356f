parallel RLC tanks in the tank bench's five networks
* Tank 1 is 1 k with 27 nH at 540 MHz, tank 2 is 1.5 k with 27 nH at 660 MHz.
.param inductance=27n
.param capacitance1={1/((6.283185307*540meg)**2*inductance)}
.param capacitance2={1/((6.283185307*660meg)**2*inductance)}

.subckt tank1 a b
R1 a b 1k
L1 a b {inductance}
C1 a b {capacitance1}
.ends

.subckt tank2 a b
R2 a b 1.5k
L2 a b {inductance}
C2 a b {capacitance2}
.ends

* SERIES NETWORK
XS1 TA TM tank1
XS2 TM TB tank2
RGROUND TM 0 1G
IPROBE TB TA DC 0 AC 1

* TANK 1, TANK 2 SHORTED
XA1 A1 M1 tank1
VSHORT2 M1 0 0
IPROBE1 M1 A1 DC 0 AC 1

* TANK 2, TANK 1 SHORTED
XB2 M2 B2 tank2
VSHORT1 M2 0 0
IPROBE2 B2 M2 DC 0 AC 1

* TANK 1 ACROSS TA AND TB, TANK 2 SHORTED BY 20 OHM
XA3 A3 M3 tank1
RSHORT2 M3 B3 20
RGROUND3 B3 0 1G
IPROBE3 B3 A3 DC 0 AC 1

* TANK 2 ACROSS TA AND TB, TANK 1 SHORTED BY 20 OHM
RSHORT1 A4 M4 20
XB4 M4 B4 tank2
RGROUND4 B4 0 1G
IPROBE4 B4 A4 DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
ac lin 901 400meg 850meg
wrdata network.txt v(ta) v(tb) v(a1) v(m1) v(m2) v(b2) v(a3) v(b3) v(a4) v(b4)
.endc
.end
