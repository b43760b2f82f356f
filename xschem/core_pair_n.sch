v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 0 0 0 {name=MA
L=0.5
W=6
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -130 0 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 0 0 1 {name=MB
L=0.5
W=6
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 130 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -130 -30 -130 -60 {lab=TA}
N -130 -60 -130 -100 {lab=TA}
N -130 -100 -280 -100 {lab=TA}
N 170 0 210 0 {lab=TA}
N 210 0 210 -60 {lab=TA}
N 210 -60 -130 -60 {lab=TA}
N 130 -30 130 -80 {lab=TB}
N 130 -80 130 -100 {lab=TB}
N 130 -100 280 -100 {lab=TB}
N -170 0 -210 0 {lab=TB}
N -210 0 -210 -80 {lab=TB}
N -210 -80 130 -80 {lab=TB}
N -130 30 -130 80 {lab=SINK}
N -130 80 0 80 {lab=SINK}
N 130 30 130 80 {lab=SINK}
N 130 80 0 80 {lab=SINK}
N 0 80 0 140 {lab=SINK}
C {iopin.sym} -280 -100 0 1 {name=p1 lab=TA}
C {iopin.sym} 280 -100 0 0 {name=p2 lab=TB}
C {iopin.sym} 0 140 0 0 {name=p3 lab=SINK}
C {iopin.sym} -280 140 0 1 {name=p4 lab=VSS}
N -280 140 -220 140 {lab=VSS}
C {lab_pin.sym} -220 140 2 0 {name=l3 sig_type=std_logic lab=VSS}
