v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSN
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 0 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MSP
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 280 0 2 0 {name=l2 sig_type=std_logic lab=VDD}
N -100 -80 20 -80 {lab=A}
N 20 -80 360 -80 {lab=A}
N 360 -80 360 60 {lab=A}
N 360 60 280 60 {lab=A}
N 280 60 280 30 {lab=A}
N 20 -30 20 -80 {lab=A}
N -100 80 20 80 {lab=B}
N 20 80 140 80 {lab=B}
N 140 80 140 -50 {lab=B}
N 140 -50 280 -50 {lab=B}
N 280 -50 280 -30 {lab=B}
N 20 30 20 80 {lab=B}
N -100 0 -20 0 {lab=CTRL}
C {lab_pin.sym} 240 0 0 0 {name=l3 sig_type=std_logic lab=CTRLB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 -60 0 0 {name=MIP
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 570 -60 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 60 0 0 {name=MIN
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 570 60 2 0 {name=l5 sig_type=std_logic lab=VSS}
N 570 -30 570 0 {lab=CTRLB}
N 570 0 570 30 {lab=CTRLB}
N 570 0 640 0 {lab=CTRLB}
C {lab_pin.sym} 640 0 2 0 {name=l6 sig_type=std_logic lab=CTRLB}
N 530 -60 500 -60 {lab=CTRL}
N 500 -60 500 0 {lab=CTRL}
N 500 0 500 60 {lab=CTRL}
N 500 60 530 60 {lab=CTRL}
N 500 0 460 0 {lab=CTRL}
C {lab_pin.sym} 460 0 0 0 {name=l7 sig_type=std_logic lab=CTRL}
N 570 -90 570 -140 {lab=VDD}
N 570 90 570 140 {lab=VSS}
C {iopin.sym} -100 -80 0 1 {name=p1 lab=A}
C {iopin.sym} -100 80 0 1 {name=p2 lab=B}
C {ipin.sym} -100 0 0 0 {name=p3 lab=CTRL}
C {iopin.sym} 570 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} 570 140 0 0 {name=p5 lab=VSS}
