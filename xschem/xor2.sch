v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -360 0 1 {name=p1 lab=a}
C {devices/iopin.sym} -100 -320 0 1 {name=p2 lab=b}
C {devices/iopin.sym} -100 -280 0 1 {name=p3 lab=y}
C {devices/iopin.sym} -100 -240 0 1 {name=p4 lab=vddp}
C {devices/iopin.sym} -100 -200 0 1 {name=p5 lab=vss}
T {input inverter: a smaller one slowed the rebuffer more than it saved upstream} 260 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MPIA
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l3 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l4 sig_type=std_logic lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=MNIA
W=1.25
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l5 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {rebuffer: drives up to 35 fF of wire through a gate, and keeps a off every diffusion} 1660 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 0 {name=MPRA
W=5.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l9 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l10 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l11 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l12 sig_type=std_logic lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -160 0 0 {name=MNRA
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l13 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=l14 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {select inverter: as the input inverter} 260 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPIB
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l17 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l19 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNIB
W=1.25
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l21 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gates: in series with the drivers, so as wide as the rebuffer's NMOS} 1660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNT1
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l25 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l27 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPT1
W=5.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l29 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l30 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l31 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l32 sig_type=std_logic lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNT0
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 130 0 1 {name=l33 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 180 160 0 0 {name=l34 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 220 190 0 1 {name=l35 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 220 160 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=MPT0
W=5.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 190 0 1 {name=l37 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 880 160 0 0 {name=l38 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 920 130 0 1 {name=l39 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 920 160 0 1 {name=l40 sig_type=std_logic lab=vddp}
