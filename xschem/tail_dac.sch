v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 0 0 0 {name=MREF
L=1
W=40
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
C {lab_pin.sym} -680 0 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 -60 0 0 {name=MEN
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
C {lab_pin.sym} -480 -60 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 60 0 0 {name=MOFF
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
C {lab_pin.sym} -480 60 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 0 0 0 {name=MBASE
L=1
W=40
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
C {lab_pin.sym} -280 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MU0
L=1
W=40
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
C {lab_pin.sym} 20 0 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MU1
L=1
W=40
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 0 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MU2
L=1
W=40
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 0 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MU3
L=1
W=40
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
C {lab_pin.sym} 920 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MDUM
L=1
W=40
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 0 2 0 {name=l9 sig_type=std_logic lab=VSS}
N -900 -120 -680 -120 {lab=IBIAS}
N -680 -120 -480 -120 {lab=IBIAS}
N -480 -120 -480 -90 {lab=IBIAS}
N -680 -30 -680 -60 {lab=IBIAS}
N -680 -60 -680 -120 {lab=IBIAS}
N -720 0 -750 0 {lab=IBIAS}
N -750 0 -750 -60 {lab=IBIAS}
N -750 -60 -680 -60 {lab=IBIAS}
C {lab_pin.sym} -520 -60 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} -520 60 0 0 {name=l11 sig_type=std_logic lab=ENB}
N -480 -30 -480 0 {lab=NBIAS}
N -480 0 -480 30 {lab=NBIAS}
N -480 0 -400 0 {lab=NBIAS}
N -400 0 -320 0 {lab=NBIAS}
N -400 0 -400 240 {lab=NBIAS}
C {lab_pin.sym} -400 240 0 0 {name=l12 sig_type=std_logic lab=NBIAS}
N -280 -200 20 -200 {lab=SINK}
N 20 -200 320 -200 {lab=SINK}
N 320 -200 620 -200 {lab=SINK}
N 620 -200 920 -200 {lab=SINK}
N 920 -200 1400 -200 {lab=SINK}
N -280 -30 -280 -200 {lab=SINK}
N 20 -30 20 -200 {lab=SINK}
N 320 -30 320 -200 {lab=SINK}
N 620 -30 620 -200 {lab=SINK}
N 920 -30 920 -200 {lab=SINK}
C {opin.sym} 1400 -200 0 0 {name=p6 lab=SINK}
N -900 120 -680 120 {lab=VSS}
N -680 120 -480 120 {lab=VSS}
N -480 120 -280 120 {lab=VSS}
N -280 120 20 120 {lab=VSS}
N 20 120 320 120 {lab=VSS}
N 320 120 620 120 {lab=VSS}
N 620 120 920 120 {lab=VSS}
N 920 120 1150 120 {lab=VSS}
N 1150 120 1220 120 {lab=VSS}
N 1220 120 1260 120 {lab=VSS}
N -680 30 -680 120 {lab=VSS}
N -480 90 -480 120 {lab=VSS}
N -280 30 -280 120 {lab=VSS}
N 20 30 20 120 {lab=VSS}
N 320 30 320 120 {lab=VSS}
N 620 30 620 120 {lab=VSS}
N 920 30 920 120 {lab=VSS}
N 1220 30 1220 120 {lab=VSS}
N 1180 0 1150 0 {lab=VSS}
N 1150 0 1150 120 {lab=VSS}
N 1220 -30 1220 -60 {lab=VSS}
N 1220 -60 1260 -60 {lab=VSS}
N 1260 -60 1260 120 {lab=VSS}
C {iopin.sym} -900 120 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 300 0 0 {name=MENP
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
C {lab_pin.sym} -680 300 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 420 0 0 {name=MENN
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
C {lab_pin.sym} -680 420 2 0 {name=l14 sig_type=std_logic lab=VSS}
N -680 270 -680 240 {lab=VDD}
N -680 240 -900 240 {lab=VDD}
C {iopin.sym} -900 240 0 1 {name=p1 lab=VDD}
N -680 330 -680 360 {lab=ENB}
N -680 360 -680 390 {lab=ENB}
N -680 360 -620 360 {lab=ENB}
C {lab_pin.sym} -620 360 2 0 {name=l15 sig_type=std_logic lab=ENB}
N -720 300 -750 300 {lab=EN}
N -750 300 -750 360 {lab=EN}
N -750 360 -750 420 {lab=EN}
N -750 420 -720 420 {lab=EN}
N -900 360 -750 360 {lab=EN}
N -680 450 -680 470 {lab=VSS}
C {lab_pin.sym} -680 470 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {ipin.sym} -900 360 0 0 {name=p4 lab=EN}
C {ipin.sym} -900 -120 0 0 {name=p3 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 300 0 0 {name=MPASS0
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
C {lab_pin.sym} -80 300 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 420 0 0 {name=MPULL0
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
C {lab_pin.sym} -80 420 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 640 0 0 {name=MINVP0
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
C {lab_pin.sym} -80 640 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 760 0 0 {name=MINVN0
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
C {lab_pin.sym} -80 760 2 0 {name=l20 sig_type=std_logic lab=VSS}
N -80 270 -80 240 {lab=NBIAS}
C {lab_pin.sym} -120 300 0 0 {name=l21 sig_type=std_logic lab=TAIL[0]}
N -80 330 -80 360 {lab=G0}
N -80 360 -80 390 {lab=G0}
N -80 360 -40 360 {lab=G0}
N -40 360 -40 0 {lab=G0}
N -40 0 -20 0 {lab=G0}
C {lab_pin.sym} -40 360 2 0 {name=l22 sig_type=std_logic lab=G0}
C {lab_pin.sym} -120 420 0 0 {name=l23 sig_type=std_logic lab=TAILB0}
N -80 450 -80 470 {lab=VSS}
C {lab_pin.sym} -80 470 3 0 {name=l24 sig_type=std_logic lab=VSS}
N -80 610 -80 590 {lab=VDD}
C {lab_pin.sym} -80 590 1 0 {name=l25 sig_type=std_logic lab=VDD}
N -80 790 -80 810 {lab=VSS}
C {lab_pin.sym} -80 810 3 0 {name=l26 sig_type=std_logic lab=VSS}
N -80 670 -80 700 {lab=TAILB0}
N -80 700 -80 730 {lab=TAILB0}
N -80 700 -40 700 {lab=TAILB0}
C {lab_pin.sym} -40 700 2 0 {name=l27 sig_type=std_logic lab=TAILB0}
N -120 640 -150 640 {lab=TAIL[0]}
N -150 640 -150 700 {lab=TAIL[0]}
N -150 700 -150 760 {lab=TAIL[0]}
N -150 760 -120 760 {lab=TAIL[0]}
N -150 700 -180 700 {lab=TAIL[0]}
C {lab_pin.sym} -180 700 0 0 {name=l28 sig_type=std_logic lab=TAIL[0]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MPASS1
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
C {lab_pin.sym} 220 300 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 420 0 0 {name=MPULL1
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
C {lab_pin.sym} 220 420 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 640 0 0 {name=MINVP1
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
C {lab_pin.sym} 220 640 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 760 0 0 {name=MINVN1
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
C {lab_pin.sym} 220 760 2 0 {name=l32 sig_type=std_logic lab=VSS}
N 220 270 220 240 {lab=NBIAS}
C {lab_pin.sym} 180 300 0 0 {name=l33 sig_type=std_logic lab=TAIL[1]}
N 220 330 220 360 {lab=G1}
N 220 360 220 390 {lab=G1}
N 220 360 260 360 {lab=G1}
N 260 360 260 0 {lab=G1}
N 260 0 280 0 {lab=G1}
C {lab_pin.sym} 260 360 2 0 {name=l34 sig_type=std_logic lab=G1}
C {lab_pin.sym} 180 420 0 0 {name=l35 sig_type=std_logic lab=TAILB1}
N 220 450 220 470 {lab=VSS}
C {lab_pin.sym} 220 470 3 0 {name=l36 sig_type=std_logic lab=VSS}
N 220 610 220 590 {lab=VDD}
C {lab_pin.sym} 220 590 1 0 {name=l37 sig_type=std_logic lab=VDD}
N 220 790 220 810 {lab=VSS}
C {lab_pin.sym} 220 810 3 0 {name=l38 sig_type=std_logic lab=VSS}
N 220 670 220 700 {lab=TAILB1}
N 220 700 220 730 {lab=TAILB1}
N 220 700 260 700 {lab=TAILB1}
C {lab_pin.sym} 260 700 2 0 {name=l39 sig_type=std_logic lab=TAILB1}
N 180 640 150 640 {lab=TAIL[1]}
N 150 640 150 700 {lab=TAIL[1]}
N 150 700 150 760 {lab=TAIL[1]}
N 150 760 180 760 {lab=TAIL[1]}
N 150 700 120 700 {lab=TAIL[1]}
C {lab_pin.sym} 120 700 0 0 {name=l40 sig_type=std_logic lab=TAIL[1]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 300 0 0 {name=MPASS2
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
C {lab_pin.sym} 520 300 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 420 0 0 {name=MPULL2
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
C {lab_pin.sym} 520 420 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 640 0 0 {name=MINVP2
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
C {lab_pin.sym} 520 640 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 760 0 0 {name=MINVN2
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
C {lab_pin.sym} 520 760 2 0 {name=l44 sig_type=std_logic lab=VSS}
N 520 270 520 240 {lab=NBIAS}
C {lab_pin.sym} 480 300 0 0 {name=l45 sig_type=std_logic lab=TAIL[2]}
N 520 330 520 360 {lab=G2}
N 520 360 520 390 {lab=G2}
N 520 360 560 360 {lab=G2}
N 560 360 560 0 {lab=G2}
N 560 0 580 0 {lab=G2}
C {lab_pin.sym} 560 360 2 0 {name=l46 sig_type=std_logic lab=G2}
C {lab_pin.sym} 480 420 0 0 {name=l47 sig_type=std_logic lab=TAILB2}
N 520 450 520 470 {lab=VSS}
C {lab_pin.sym} 520 470 3 0 {name=l48 sig_type=std_logic lab=VSS}
N 520 610 520 590 {lab=VDD}
C {lab_pin.sym} 520 590 1 0 {name=l49 sig_type=std_logic lab=VDD}
N 520 790 520 810 {lab=VSS}
C {lab_pin.sym} 520 810 3 0 {name=l50 sig_type=std_logic lab=VSS}
N 520 670 520 700 {lab=TAILB2}
N 520 700 520 730 {lab=TAILB2}
N 520 700 560 700 {lab=TAILB2}
C {lab_pin.sym} 560 700 2 0 {name=l51 sig_type=std_logic lab=TAILB2}
N 480 640 450 640 {lab=TAIL[2]}
N 450 640 450 700 {lab=TAIL[2]}
N 450 700 450 760 {lab=TAIL[2]}
N 450 760 480 760 {lab=TAIL[2]}
N 450 700 420 700 {lab=TAIL[2]}
C {lab_pin.sym} 420 700 0 0 {name=l52 sig_type=std_logic lab=TAIL[2]}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MPASS3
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
C {lab_pin.sym} 820 300 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 420 0 0 {name=MPULL3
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
C {lab_pin.sym} 820 420 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 640 0 0 {name=MINVP3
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
C {lab_pin.sym} 820 640 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 760 0 0 {name=MINVN3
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
C {lab_pin.sym} 820 760 2 0 {name=l56 sig_type=std_logic lab=VSS}
N 820 270 820 240 {lab=NBIAS}
C {lab_pin.sym} 780 300 0 0 {name=l57 sig_type=std_logic lab=TAIL[3]}
N 820 330 820 360 {lab=G3}
N 820 360 820 390 {lab=G3}
N 820 360 860 360 {lab=G3}
N 860 360 860 0 {lab=G3}
N 860 0 880 0 {lab=G3}
C {lab_pin.sym} 860 360 2 0 {name=l58 sig_type=std_logic lab=G3}
C {lab_pin.sym} 780 420 0 0 {name=l59 sig_type=std_logic lab=TAILB3}
N 820 450 820 470 {lab=VSS}
C {lab_pin.sym} 820 470 3 0 {name=l60 sig_type=std_logic lab=VSS}
N 820 610 820 590 {lab=VDD}
C {lab_pin.sym} 820 590 1 0 {name=l61 sig_type=std_logic lab=VDD}
N 820 790 820 810 {lab=VSS}
C {lab_pin.sym} 820 810 3 0 {name=l62 sig_type=std_logic lab=VSS}
N 820 670 820 700 {lab=TAILB3}
N 820 700 820 730 {lab=TAILB3}
N 820 700 860 700 {lab=TAILB3}
C {lab_pin.sym} 860 700 2 0 {name=l63 sig_type=std_logic lab=TAILB3}
N 780 640 750 640 {lab=TAIL[3]}
N 750 640 750 700 {lab=TAIL[3]}
N 750 700 750 760 {lab=TAIL[3]}
N 750 760 780 760 {lab=TAIL[3]}
N 750 700 720 700 {lab=TAIL[3]}
C {lab_pin.sym} 720 700 0 0 {name=l64 sig_type=std_logic lab=TAIL[3]}
N -400 240 -80 240 {lab=NBIAS}
N -80 240 220 240 {lab=NBIAS}
N 220 240 520 240 {lab=NBIAS}
N 520 240 820 240 {lab=NBIAS}
N -900 560 -800 560 {lab=TAIL[3:0] bus=true}
C {ipin.sym} -900 560 0 0 {name=p5 lab=TAIL[3:0]}
C {lab_pin.sym} -800 560 2 0 {name=l65 sig_type=std_logic lab=TAIL[3:0]}
