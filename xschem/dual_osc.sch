v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -700 -180 0 0 {name=p4 lab=TA}
C {iopin.sym} -700 -140 0 0 {name=p5 lab=TM}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=TB}
C {ipin.sym} -700 -60 0 0 {name=p7 lab=EN}
C {ipin.sym} -700 -20 0 0 {name=p8 lab=SHORT1}
C {ipin.sym} -700 20 0 0 {name=p9 lab=SHORT2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1
L=0.5
W=6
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
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=TA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TB}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN2
L=0.5
W=6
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
C {lab_pin.sym} 220 -30 2 0 {name=l5 sig_type=std_logic lab=TB}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=TA}
C {lab_pin.sym} 220 30 2 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP1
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
C {lab_pin.sym} 20 -170 2 0 {name=l9 sig_type=std_logic lab=TA}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=TB}
C {lab_pin.sym} 20 -230 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MP2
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
C {lab_pin.sym} 220 -170 2 0 {name=l13 sig_type=std_logic lab=TB}
C {lab_pin.sym} 180 -200 0 0 {name=l14 sig_type=std_logic lab=TA}
C {lab_pin.sym} 220 -230 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -200 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=MT
L=1.2
W=10
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 170 2 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 200 0 0 {name=l18 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 120 230 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 200 0 0 {name=MB
L=1.2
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
C {lab_pin.sym} -280 170 2 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -320 200 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -280 230 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 200 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 400 0 0 {name=MEN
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
C {lab_pin.sym} -130 370 2 0 {name=l25 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -170 400 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} -130 430 2 0 {name=l27 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -130 400 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 50 400 0 0 {name=MOFF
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
C {lab_pin.sym} 70 370 2 0 {name=l29 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 30 400 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 70 430 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 400 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 500 0 0 {name=MENP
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
C {lab_pin.sym} -380 530 2 0 {name=l33 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -420 500 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} -380 470 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 500 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 600 0 0 {name=MENN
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
C {lab_pin.sym} -380 570 2 0 {name=l37 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -420 600 0 0 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} -380 630 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 600 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -200 0 0 {name=MS1N
L=0.5
W=10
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
C {lab_pin.sym} 520 -230 2 0 {name=l41 sig_type=std_logic lab=TA}
C {lab_pin.sym} 480 -200 0 0 {name=l42 sig_type=std_logic lab=SHORT1}
C {lab_pin.sym} 520 -170 2 0 {name=l43 sig_type=std_logic lab=TM}
C {lab_pin.sym} 520 -200 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -200 0 0 {name=MS1P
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
C {lab_pin.sym} 720 -170 2 0 {name=l45 sig_type=std_logic lab=TA}
C {lab_pin.sym} 680 -200 0 0 {name=l46 sig_type=std_logic lab=SHORT1B}
C {lab_pin.sym} 720 -230 2 0 {name=l47 sig_type=std_logic lab=TM}
C {lab_pin.sym} 720 -200 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -250 0 0 {name=MI1P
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
C {lab_pin.sym} 920 -220 2 0 {name=l49 sig_type=std_logic lab=SHORT1B}
C {lab_pin.sym} 880 -250 0 0 {name=l50 sig_type=std_logic lab=SHORT1}
C {lab_pin.sym} 920 -280 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -250 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -150 0 0 {name=MI1N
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
C {lab_pin.sym} 920 -180 2 0 {name=l53 sig_type=std_logic lab=SHORT1B}
C {lab_pin.sym} 880 -150 0 0 {name=l54 sig_type=std_logic lab=SHORT1}
C {lab_pin.sym} 920 -120 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -150 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MS2N
L=0.5
W=10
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
C {lab_pin.sym} 520 70 2 0 {name=l57 sig_type=std_logic lab=TM}
C {lab_pin.sym} 480 100 0 0 {name=l58 sig_type=std_logic lab=SHORT2}
C {lab_pin.sym} 520 130 2 0 {name=l59 sig_type=std_logic lab=TB}
C {lab_pin.sym} 520 100 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 100 0 0 {name=MS2P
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
C {lab_pin.sym} 720 130 2 0 {name=l61 sig_type=std_logic lab=TM}
C {lab_pin.sym} 680 100 0 0 {name=l62 sig_type=std_logic lab=SHORT2B}
C {lab_pin.sym} 720 70 2 0 {name=l63 sig_type=std_logic lab=TB}
C {lab_pin.sym} 720 100 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 50 0 0 {name=MI2P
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
C {lab_pin.sym} 920 80 2 0 {name=l65 sig_type=std_logic lab=SHORT2B}
C {lab_pin.sym} 880 50 0 0 {name=l66 sig_type=std_logic lab=SHORT2}
C {lab_pin.sym} 920 20 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 50 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 150 0 0 {name=MI2N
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
C {lab_pin.sym} 920 120 2 0 {name=l69 sig_type=std_logic lab=SHORT2B}
C {lab_pin.sym} 880 150 0 0 {name=l70 sig_type=std_logic lab=SHORT2}
C {lab_pin.sym} 920 180 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 150 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 350 0 0 {name=C1 model=cap_mim_m3_1 W=18.45 L=18.45 MF=4 spiceprefix=X}
C {lab_pin.sym} 500 320 2 0 {name=l73 sig_type=std_logic lab=TA}
C {lab_pin.sym} 500 380 2 0 {name=l74 sig_type=std_logic lab=TM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 350 0 0 {name=C2 model=cap_mim_m3_1 W=16.75 L=16.75 MF=3 spiceprefix=X}
C {lab_pin.sym} 700 320 2 0 {name=l75 sig_type=std_logic lab=TB}
C {lab_pin.sym} 700 380 2 0 {name=l76 sig_type=std_logic lab=TM}
