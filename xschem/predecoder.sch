v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -600 0 1 {name=p1 lab=a0}
C {devices/iopin.sym} -100 -560 0 1 {name=p2 lab=a1}
C {devices/iopin.sym} -100 -520 0 1 {name=p3 lab=lat}
C {devices/iopin.sym} -100 -480 0 1 {name=p4 lab=lat_b}
C {devices/iopin.sym} -100 -440 0 1 {name=p5 lab=p0}
C {devices/iopin.sym} -100 -400 0 1 {name=p6 lab=p1}
C {devices/iopin.sym} -100 -360 0 1 {name=p7 lab=p2}
C {devices/iopin.sym} -100 -320 0 1 {name=p8 lab=p3}
C {devices/iopin.sym} -100 -280 0 1 {name=p9 lab=vddp}
C {devices/iopin.sym} -100 -240 0 1 {name=p10 lab=vss}
T {latch input, address reaches gates only} 260 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPL0I
W=0.84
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 sig_type=std_logic lab=m0_pi}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=vddp}
T {latch input, address reaches gates only} 960 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MPL0C
W=0.84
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l5 sig_type=std_logic lab=m0_pi}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l6 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l7 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l8 sig_type=std_logic lab=vddp}
T {latch input, address reaches gates only} 1660 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MNL0C
W=0.42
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
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l9 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l10 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l11 sig_type=std_logic lab=m0_ni}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {latch input, address reaches gates only} 2360 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -400 0 0 {name=MNL0I
W=0.42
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
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l13 sig_type=std_logic lab=m0_ni}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l14 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {latch output, fan-out of three gates} 260 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=MPL0S
W=0.84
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
C {devices/lab_pin.sym} 220 -270 0 1 {name=l17 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l18 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l19 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l20 sig_type=std_logic lab=vddp}
T {latch output, fan-out of three gates} 960 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=MNL0S
W=0.42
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l21 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l22 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum feedback, off while transparent} 1660 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=MPL0F
W=0.42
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
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l25 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l26 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l27 sig_type=std_logic lab=m0_pf}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l28 sig_type=std_logic lab=vddp}
T {minimum feedback, off while transparent} 2360 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -240 0 0 {name=MPL0G
W=0.42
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
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l29 sig_type=std_logic lab=m0_pf}
C {devices/lab_pin.sym} 2280 -240 0 0 {name=l30 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 2320 -210 0 1 {name=l31 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 2320 -240 0 1 {name=l32 sig_type=std_logic lab=vddp}
T {minimum feedback, off while transparent} 260 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MNL0G
W=0.42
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
C {devices/lab_pin.sym} 220 -110 0 1 {name=l33 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l34 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l35 sig_type=std_logic lab=m0_nf}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum feedback, off while transparent} 960 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MNL0F
W=0.42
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
C {devices/lab_pin.sym} 920 -110 0 1 {name=l37 sig_type=std_logic lab=m0_nf}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l38 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l40 sig_type=std_logic lab=vss}
T {latch input, address reaches gates only} 1660 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -80 0 0 {name=MPL1I
W=0.84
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
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l41 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l42 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l43 sig_type=std_logic lab=m1_pi}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l44 sig_type=std_logic lab=vddp}
T {latch input, address reaches gates only} 2360 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -80 0 0 {name=MPL1C
W=0.84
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
C {devices/lab_pin.sym} 2320 -110 0 1 {name=l45 sig_type=std_logic lab=m1_pi}
C {devices/lab_pin.sym} 2280 -80 0 0 {name=l46 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l47 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2320 -80 0 1 {name=l48 sig_type=std_logic lab=vddp}
T {latch input, address reaches gates only} 260 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MNL1C
W=0.42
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
C {devices/lab_pin.sym} 220 50 0 1 {name=l49 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 180 80 0 0 {name=l50 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 220 110 0 1 {name=l51 sig_type=std_logic lab=m1_ni}
C {devices/lab_pin.sym} 220 80 0 1 {name=l52 sig_type=std_logic lab=vss}
T {latch input, address reaches gates only} 960 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=MNL1I
W=0.42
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
C {devices/lab_pin.sym} 920 50 0 1 {name=l53 sig_type=std_logic lab=m1_ni}
C {devices/lab_pin.sym} 880 80 0 0 {name=l54 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 920 110 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 80 0 1 {name=l56 sig_type=std_logic lab=vss}
T {latch output, fan-out of three gates} 1660 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 80 0 0 {name=MPL1S
W=0.84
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
C {devices/lab_pin.sym} 1620 50 0 1 {name=l57 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l58 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l59 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l60 sig_type=std_logic lab=vddp}
T {latch output, fan-out of three gates} 2360 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 80 0 0 {name=MNL1S
W=0.42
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
C {devices/lab_pin.sym} 2320 50 0 1 {name=l61 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l62 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2320 110 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 80 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum feedback, off while transparent} 260 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=MPL1F
W=0.42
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
C {devices/lab_pin.sym} 220 210 0 1 {name=l65 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 240 0 0 {name=l66 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 270 0 1 {name=l67 sig_type=std_logic lab=m1_pf}
C {devices/lab_pin.sym} 220 240 0 1 {name=l68 sig_type=std_logic lab=vddp}
T {minimum feedback, off while transparent} 960 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=MPL1G
W=0.42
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
C {devices/lab_pin.sym} 920 210 0 1 {name=l69 sig_type=std_logic lab=m1_pf}
C {devices/lab_pin.sym} 880 240 0 0 {name=l70 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 920 270 0 1 {name=l71 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 920 240 0 1 {name=l72 sig_type=std_logic lab=vddp}
T {minimum feedback, off while transparent} 1660 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MNL1G
W=0.42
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
C {devices/lab_pin.sym} 1620 210 0 1 {name=l73 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l74 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l75 sig_type=std_logic lab=m1_nf}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum feedback, off while transparent} 2360 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 240 0 0 {name=MNL1F
W=0.42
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
C {devices/lab_pin.sym} 2320 210 0 1 {name=l77 sig_type=std_logic lab=m1_nf}
C {devices/lab_pin.sym} 2280 240 0 0 {name=l78 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 240 0 1 {name=l80 sig_type=std_logic lab=vss}
T {decode nand, stack doubled} 260 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPD0A
W=0.84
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l81 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l82 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 220 430 0 1 {name=l83 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 220 400 0 1 {name=l84 sig_type=std_logic lab=vddp}
T {decode nand, stack doubled} 960 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPD0B
W=0.84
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
C {devices/lab_pin.sym} 920 370 0 1 {name=l85 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 880 400 0 0 {name=l86 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 920 430 0 1 {name=l87 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 920 400 0 1 {name=l88 sig_type=std_logic lab=vddp}
T {decode nand, stack doubled} 1660 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MND0A
W=0.84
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
C {devices/lab_pin.sym} 1620 370 0 1 {name=l89 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l90 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l91 sig_type=std_logic lab=g0_s}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {decode nand, stack doubled} 2360 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MND0B
W=0.84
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
C {devices/lab_pin.sym} 2320 370 0 1 {name=l93 sig_type=std_logic lab=g0_s}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l94 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {drive: four nand3 inputs and 8 fF of wire} 260 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=MPO0
W=2.0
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
C {devices/lab_pin.sym} 220 530 0 1 {name=l97 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 560 0 0 {name=l98 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 220 590 0 1 {name=l99 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 220 560 0 1 {name=l100 sig_type=std_logic lab=vddp}
T {drive: four nand3 inputs and 8 fF of wire} 960 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=MNO0
W=1.0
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
C {devices/lab_pin.sym} 920 530 0 1 {name=l101 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 880 560 0 0 {name=l102 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 920 590 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 560 0 1 {name=l104 sig_type=std_logic lab=vss}
T {decode nand, stack doubled} 1660 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 560 0 0 {name=MPD1A
W=0.84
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
C {devices/lab_pin.sym} 1620 530 0 1 {name=l105 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 560 0 0 {name=l106 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1620 590 0 1 {name=l107 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1620 560 0 1 {name=l108 sig_type=std_logic lab=vddp}
T {decode nand, stack doubled} 2360 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 560 0 0 {name=MPD1B
W=0.84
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
C {devices/lab_pin.sym} 2320 530 0 1 {name=l109 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 2280 560 0 0 {name=l110 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 2320 590 0 1 {name=l111 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2320 560 0 1 {name=l112 sig_type=std_logic lab=vddp}
T {decode nand, stack doubled} 260 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MND1A
W=0.84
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
C {devices/lab_pin.sym} 220 690 0 1 {name=l113 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 180 720 0 0 {name=l114 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 220 750 0 1 {name=l115 sig_type=std_logic lab=g1_s}
C {devices/lab_pin.sym} 220 720 0 1 {name=l116 sig_type=std_logic lab=vss}
T {decode nand, stack doubled} 960 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MND1B
W=0.84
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
C {devices/lab_pin.sym} 920 690 0 1 {name=l117 sig_type=std_logic lab=g1_s}
C {devices/lab_pin.sym} 880 720 0 0 {name=l118 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 920 750 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 720 0 1 {name=l120 sig_type=std_logic lab=vss}
T {drive: four nand3 inputs and 8 fF of wire} 1660 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=MPO1
W=2.0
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
C {devices/lab_pin.sym} 1620 690 0 1 {name=l121 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l122 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l123 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l124 sig_type=std_logic lab=vddp}
T {drive: four nand3 inputs and 8 fF of wire} 2360 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 720 0 0 {name=MNO1
W=1.0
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
C {devices/lab_pin.sym} 2320 690 0 1 {name=l125 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l126 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2320 750 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 720 0 1 {name=l128 sig_type=std_logic lab=vss}
T {decode nand, stack doubled} 260 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MPD2A
W=0.84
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
C {devices/lab_pin.sym} 220 850 0 1 {name=l129 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 880 0 0 {name=l130 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 910 0 1 {name=l131 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 220 880 0 1 {name=l132 sig_type=std_logic lab=vddp}
T {decode nand, stack doubled} 960 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MPD2B
W=0.84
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
C {devices/lab_pin.sym} 920 850 0 1 {name=l133 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 880 880 0 0 {name=l134 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 920 910 0 1 {name=l135 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 920 880 0 1 {name=l136 sig_type=std_logic lab=vddp}
T {decode nand, stack doubled} 1660 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MND2A
W=0.84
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
C {devices/lab_pin.sym} 1620 850 0 1 {name=l137 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l138 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l139 sig_type=std_logic lab=g2_s}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l140 sig_type=std_logic lab=vss}
T {decode nand, stack doubled} 2360 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 880 0 0 {name=MND2B
W=0.84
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
C {devices/lab_pin.sym} 2320 850 0 1 {name=l141 sig_type=std_logic lab=g2_s}
C {devices/lab_pin.sym} 2280 880 0 0 {name=l142 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 2320 910 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 880 0 1 {name=l144 sig_type=std_logic lab=vss}
T {drive: four nand3 inputs and 8 fF of wire} 260 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=MPO2
W=2.0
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
C {devices/lab_pin.sym} 220 1010 0 1 {name=l145 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l146 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l147 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l148 sig_type=std_logic lab=vddp}
T {drive: four nand3 inputs and 8 fF of wire} 960 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MNO2
W=1.0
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
C {devices/lab_pin.sym} 920 1010 0 1 {name=l149 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l150 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l152 sig_type=std_logic lab=vss}
T {decode nand, stack doubled} 1660 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=MPD3A
W=0.84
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
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l153 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l154 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l155 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l156 sig_type=std_logic lab=vddp}
T {decode nand, stack doubled} 2360 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1040 0 0 {name=MPD3B
W=0.84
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
C {devices/lab_pin.sym} 2320 1010 0 1 {name=l157 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 2280 1040 0 0 {name=l158 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l159 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2320 1040 0 1 {name=l160 sig_type=std_logic lab=vddp}
T {decode nand, stack doubled} 260 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MND3A
W=0.84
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
C {devices/lab_pin.sym} 220 1170 0 1 {name=l161 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l162 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l163 sig_type=std_logic lab=g3_s}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l164 sig_type=std_logic lab=vss}
T {decode nand, stack doubled} 960 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MND3B
W=0.84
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
C {devices/lab_pin.sym} 920 1170 0 1 {name=l165 sig_type=std_logic lab=g3_s}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l166 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l168 sig_type=std_logic lab=vss}
T {drive: four nand3 inputs and 8 fF of wire} 1660 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPO3
W=2.0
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
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l169 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l170 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l171 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l172 sig_type=std_logic lab=vddp}
T {drive: four nand3 inputs and 8 fF of wire} 2360 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=MNO3
W=1.0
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
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l173 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l174 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l176 sig_type=std_logic lab=vss}
