v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -520 0 1 {name=p1 lab=bl}
C {devices/iopin.sym} -100 -480 0 1 {name=p2 lab=blb}
C {devices/iopin.sym} -100 -440 0 1 {name=p3 lab=sae}
C {devices/iopin.sym} -100 -400 0 1 {name=p4 lab=ready}
C {devices/iopin.sym} -100 -360 0 1 {name=p5 lab=q}
C {devices/iopin.sym} -100 -200 0 1 {name=p9 lab=q_l}
C {devices/iopin.sym} -100 -320 0 1 {name=p6 lab=vddp}
C {devices/iopin.sym} -100 -280 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -100 -240 0 1 {name=p8 lab=vss}
T {tail: small current lengthens integration, so the latch offset is divided by more gain} 260 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -320 0 0 {name=MNT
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
C {devices/lab_pin.sym} 220 -350 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l2 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input pair: 1.5 um2 for offset, sigma of the whole latch 5 mV} 960 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=MNI1
W=3.0
L=0.5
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
C {devices/lab_pin.sym} 920 -350 0 1 {name=l5 sig_type=std_logic lab=di1}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l6 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input pair: 1.5 um2 for offset, sigma of the whole latch 5 mV} 1660 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -320 0 0 {name=MNI2
W=3.0
L=0.5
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
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l9 sig_type=std_logic lab=di2}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l10 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l12 sig_type=std_logic lab=vss}
T {latch nmos: largest offset term after the pair, long l and 1.2 um2} 2360 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -320 0 0 {name=MNX1
W=3.0
L=0.4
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
C {devices/lab_pin.sym} 2320 -350 0 1 {name=l13 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 2280 -320 0 0 {name=l14 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2320 -290 0 1 {name=l15 sig_type=std_logic lab=di1}
C {devices/lab_pin.sym} 2320 -320 0 1 {name=l16 sig_type=std_logic lab=vss}
T {latch nmos: largest offset term after the pair, long l and 1.2 um2} 260 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MNX2
W=3.0
L=0.4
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
C {devices/lab_pin.sym} 220 -190 0 1 {name=l17 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l18 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l19 sig_type=std_logic lab=di2}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {latch pmos: restores the high output, enters late} 960 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=MPX1
W=1.0
L=0.3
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
C {devices/lab_pin.sym} 920 -190 0 1 {name=l21 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l22 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l23 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l24 sig_type=std_logic lab=vddp}
T {latch pmos: restores the high output, enters late} 1660 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 0 {name=MPX2
W=1.0
L=0.3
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
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l25 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l26 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l27 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l28 sig_type=std_logic lab=vddp}
T {reset: long l, its threshold mismatch acts while sae rises} 2360 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -160 0 0 {name=MPR1
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l29 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=l30 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l31 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 2320 -160 0 1 {name=l32 sig_type=std_logic lab=vddp}
T {reset: long l, its threshold mismatch acts while sae rises} 260 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPR2
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l33 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l34 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 220 30 0 1 {name=l35 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l36 sig_type=std_logic lab=vddp}
T {reset: long l, its threshold mismatch acts while sae rises} 960 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPR3
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=di1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=vddp}
T {reset: long l, its threshold mismatch acts while sae rises} 1660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPR4
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l41 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l43 sig_type=std_logic lab=di2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=vddp}
T {buffer: equal load on both outputs, low threshold ignores the common dip} 2360 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPA1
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
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l45 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l46 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l47 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l48 sig_type=std_logic lab=vddp}
T {buffer: equal load on both outputs, low threshold ignores the common dip} 260 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNA1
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
C {devices/lab_pin.sym} 220 130 0 1 {name=l49 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 180 160 0 0 {name=l50 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 220 190 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 160 0 1 {name=l52 sig_type=std_logic lab=vss}
T {buffer: equal load on both outputs, low threshold ignores the common dip} 960 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=MPB1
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
C {devices/lab_pin.sym} 920 130 0 1 {name=l53 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 880 160 0 0 {name=l54 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 920 190 0 1 {name=l55 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 920 160 0 1 {name=l56 sig_type=std_logic lab=vddp}
T {buffer: equal load on both outputs, low threshold ignores the common dip} 1660 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=MNB1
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
C {devices/lab_pin.sym} 1620 130 0 1 {name=l57 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l58 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l60 sig_type=std_logic lab=vss}
T {buffer to the set-reset latch} 2360 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 160 0 0 {name=MPA2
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
C {devices/lab_pin.sym} 2320 130 0 1 {name=l61 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l62 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l63 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l64 sig_type=std_logic lab=vddp}
T {buffer to the set-reset latch} 260 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MNA2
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
C {devices/lab_pin.sym} 220 290 0 1 {name=l65 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 180 320 0 0 {name=l66 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 220 350 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 320 0 1 {name=l68 sig_type=std_logic lab=vss}
T {buffer to the set-reset latch} 960 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MPB2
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
C {devices/lab_pin.sym} 920 290 0 1 {name=l69 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 880 320 0 0 {name=l70 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 920 350 0 1 {name=l71 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 920 320 0 1 {name=l72 sig_type=std_logic lab=vddp}
T {buffer to the set-reset latch} 1660 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MNB2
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
C {devices/lab_pin.sym} 1620 290 0 1 {name=l73 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l74 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l76 sig_type=std_logic lab=vss}
T {set-reset latch} 2360 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 320 0 0 {name=MPSA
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
C {devices/lab_pin.sym} 2320 290 0 1 {name=l77 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l78 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l79 sig_type=std_logic lab=q_l}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l80 sig_type=std_logic lab=vddp}
T {set-reset latch} 260 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MPSB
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
C {devices/lab_pin.sym} 220 450 0 1 {name=l81 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 480 0 0 {name=l82 sig_type=std_logic lab=q_lb}
C {devices/lab_pin.sym} 220 510 0 1 {name=l83 sig_type=std_logic lab=q_l}
C {devices/lab_pin.sym} 220 480 0 1 {name=l84 sig_type=std_logic lab=vddp}
T {set-reset latch} 960 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MNSA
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
C {devices/lab_pin.sym} 920 450 0 1 {name=l85 sig_type=std_logic lab=q_l}
C {devices/lab_pin.sym} 880 480 0 0 {name=l86 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 920 510 0 1 {name=l87 sig_type=std_logic lab=q_l_s}
C {devices/lab_pin.sym} 920 480 0 1 {name=l88 sig_type=std_logic lab=vss}
T {set-reset latch} 1660 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MNSB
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
C {devices/lab_pin.sym} 1620 450 0 1 {name=l89 sig_type=std_logic lab=q_l_s}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l90 sig_type=std_logic lab=q_lb}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l92 sig_type=std_logic lab=vss}
T {set-reset latch, cleared while ready is low} 2360 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 480 0 0 {name=MPRA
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
C {devices/lab_pin.sym} 2320 450 0 1 {name=l93 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l94 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l95 sig_type=std_logic lab=q_lb}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l96 sig_type=std_logic lab=vddp}
T {set-reset latch, cleared while ready is low} 260 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MPRB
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
C {devices/lab_pin.sym} 220 610 0 1 {name=l97 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 640 0 0 {name=l98 sig_type=std_logic lab=q_l}
C {devices/lab_pin.sym} 220 670 0 1 {name=l99 sig_type=std_logic lab=q_lb}
C {devices/lab_pin.sym} 220 640 0 1 {name=l100 sig_type=std_logic lab=vddp}
T {set-reset latch, cleared while ready is low} 960 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=MPRC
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
C {devices/lab_pin.sym} 920 610 0 1 {name=l101 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 880 640 0 0 {name=l102 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 920 670 0 1 {name=l103 sig_type=std_logic lab=q_lb}
C {devices/lab_pin.sym} 920 640 0 1 {name=l104 sig_type=std_logic lab=vddp}
T {set-reset latch, cleared while ready is low} 1660 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=MNRA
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
C {devices/lab_pin.sym} 1620 610 0 1 {name=l105 sig_type=std_logic lab=q_lb}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l106 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l107 sig_type=std_logic lab=q_lb_s1}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l108 sig_type=std_logic lab=vss}
T {set-reset latch, cleared while ready is low} 2360 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 640 0 0 {name=MNRB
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
C {devices/lab_pin.sym} 2320 610 0 1 {name=l109 sig_type=std_logic lab=q_lb_s1}
C {devices/lab_pin.sym} 2280 640 0 0 {name=l110 sig_type=std_logic lab=q_l}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l111 sig_type=std_logic lab=q_lb_s2}
C {devices/lab_pin.sym} 2320 640 0 1 {name=l112 sig_type=std_logic lab=vss}
T {set-reset latch, cleared while ready is low} 260 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNRC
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
C {devices/lab_pin.sym} 220 770 0 1 {name=l113 sig_type=std_logic lab=q_lb_s2}
C {devices/lab_pin.sym} 180 800 0 0 {name=l114 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 220 830 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l116 sig_type=std_logic lab=vss}
T {output gate on vdd, ready low blocks a vddp node} 960 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPQA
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l118 sig_type=std_logic lab=q_l}
C {devices/lab_pin.sym} 920 830 0 1 {name=l119 sig_type=std_logic lab=q_nb}
C {devices/lab_pin.sym} 920 800 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {output gate on vdd, ready low blocks a vddp node} 1660 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MPQB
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l122 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l123 sig_type=std_logic lab=q_nb}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {output gate on vdd, ready low blocks a vddp node} 2360 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 800 0 0 {name=MNQA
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
C {devices/lab_pin.sym} 2320 770 0 1 {name=l125 sig_type=std_logic lab=q_nb}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l126 sig_type=std_logic lab=q_l}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l127 sig_type=std_logic lab=q_nb_s}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l128 sig_type=std_logic lab=vss}
T {output gate on vdd, ready low blocks a vddp node} 260 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MNQB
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
C {devices/lab_pin.sym} 220 930 0 1 {name=l129 sig_type=std_logic lab=q_nb_s}
C {devices/lab_pin.sym} 180 960 0 0 {name=l130 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 220 990 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 960 0 1 {name=l132 sig_type=std_logic lab=vss}
T {output: l 0.18, off with all of vdd across it in power-down, where 0.15 leaked 47 na/um at ff 85 c; 2.4 um keeps a buf_1 and 20 fF in 0.1 ns} 960 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MPQ
W=2.4
L=0.18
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
C {devices/lab_pin.sym} 920 930 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 960 0 0 {name=l134 sig_type=std_logic lab=q_nb}
C {devices/lab_pin.sym} 920 990 0 1 {name=l135 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 960 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {output: buf_1 input and 20 fF in 0.1 ns} 1660 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MNQ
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
C {devices/lab_pin.sym} 1620 930 0 1 {name=l137 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l138 sig_type=std_logic lab=q_nb}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l140 sig_type=std_logic lab=vss}
