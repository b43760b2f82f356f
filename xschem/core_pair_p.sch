v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -150 0 0 0 {name=MA
L=0.5
W=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -130 0 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 0 0 1 {name=MB
L=0.5
W=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 130 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
N -130 -30 -130 -80 {lab=VDD}
N -130 -80 0 -80 {lab=VDD}
N 130 -30 130 -80 {lab=VDD}
N 130 -80 0 -80 {lab=VDD}
N 0 -80 0 -140 {lab=VDD}
N -130 30 -130 60 {lab=TA}
N -130 60 -130 100 {lab=TA}
N -130 100 -280 100 {lab=TA}
N 170 0 210 0 {lab=TA}
N 210 0 210 60 {lab=TA}
N 210 60 -130 60 {lab=TA}
N 130 30 130 80 {lab=TB}
N 130 80 130 100 {lab=TB}
N 130 100 280 100 {lab=TB}
N -170 0 -210 0 {lab=TB}
N -210 0 -210 80 {lab=TB}
N -210 80 130 80 {lab=TB}
C {iopin.sym} -280 100 0 1 {name=p1 lab=TA}
C {iopin.sym} 280 100 0 0 {name=p2 lab=TB}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=VDD}
