* Off-block tank inductor of the benches
* The series R is 2*pi*600 MHz*27 nH/12, so that a tank resonated at 600 MHz has Q = 12 at 27 C.
* loss multiplies R and divides Q, for studies of lossier tanks.
.param inductance=27n
.subckt inductor a b scale=1 loss=1
L1 a mid {inductance*scale}
R1 mid b {8.482*loss} tc1=3.9e-3
C1 a b 0.15p
.ends inductor
