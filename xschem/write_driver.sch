v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -520 0 1 {name=p1 lab=d}
C {devices/iopin.sym} -100 -480 0 1 {name=p2 lab=lat}
C {devices/iopin.sym} -100 -440 0 1 {name=p3 lab=lat_b}
C {devices/iopin.sym} -100 -400 0 1 {name=p4 lab=we_i}
C {devices/iopin.sym} -100 -360 0 1 {name=p5 lab=bl}
C {devices/iopin.sym} -100 -320 0 1 {name=p6 lab=blb}
C {devices/iopin.sym} -100 -280 0 1 {name=p7 lab=vddp}
C {devices/iopin.sym} -100 -240 0 1 {name=p8 lab=vss}
T {latch input, data reaches gates only} 260 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MPLI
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
C {devices/lab_pin.sym} 220 -350 0 1 {name=l1 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l3 sig_type=std_logic lab=dm_pi}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l4 sig_type=std_logic lab=vddp}
T {latch input, data reaches gates only} 960 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -320 0 0 {name=MPLC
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
C {devices/lab_pin.sym} 920 -350 0 1 {name=l5 sig_type=std_logic lab=dm_pi}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l6 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l7 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l8 sig_type=std_logic lab=vddp}
T {latch input, data reaches gates only} 1660 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -320 0 0 {name=MNLC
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
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l9 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l10 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l11 sig_type=std_logic lab=dm_ni}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l12 sig_type=std_logic lab=vss}
T {latch input, data reaches gates only} 2360 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -320 0 0 {name=MNLI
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
C {devices/lab_pin.sym} 2320 -350 0 1 {name=l13 sig_type=std_logic lab=dm_ni}
C {devices/lab_pin.sym} 2280 -320 0 0 {name=l14 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 2320 -290 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -320 0 1 {name=l16 sig_type=std_logic lab=vss}
T {latch output, fan-out of three gates} 260 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MPLS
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
C {devices/lab_pin.sym} 220 -190 0 1 {name=l17 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l18 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l19 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l20 sig_type=std_logic lab=vddp}
T {latch output, fan-out of three gates} 960 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=MNLS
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
C {devices/lab_pin.sym} 920 -190 0 1 {name=l21 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l22 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum feedback, off while transparent} 1660 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 0 {name=MPLF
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
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l25 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l26 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l27 sig_type=std_logic lab=dm_pf}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l28 sig_type=std_logic lab=vddp}
T {minimum feedback, off while transparent} 2360 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -160 0 0 {name=MPLG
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
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l29 sig_type=std_logic lab=dm_pf}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=l30 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l31 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 2320 -160 0 1 {name=l32 sig_type=std_logic lab=vddp}
T {minimum feedback, off while transparent} 260 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNLG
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l33 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 180 0 0 0 {name=l34 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 220 30 0 1 {name=l35 sig_type=std_logic lab=dm_nf}
C {devices/lab_pin.sym} 220 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum feedback, off while transparent} 960 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNLF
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=dm_nf}
C {devices/lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {enable nand, stack doubled} 1660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPAA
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l41 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l43 sig_type=std_logic lab=gbl_b}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=vddp}
T {enable nand, stack doubled} 2360 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPAB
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
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l45 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l46 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l47 sig_type=std_logic lab=gbl_b}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l48 sig_type=std_logic lab=vddp}
T {enable nand, stack doubled} 260 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNAA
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
C {devices/lab_pin.sym} 220 130 0 1 {name=l49 sig_type=std_logic lab=gbl_b}
C {devices/lab_pin.sym} 180 160 0 0 {name=l50 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 220 190 0 1 {name=l51 sig_type=std_logic lab=gbl_b_s}
C {devices/lab_pin.sym} 220 160 0 1 {name=l52 sig_type=std_logic lab=vss}
T {enable nand, stack doubled} 960 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNAB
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
C {devices/lab_pin.sym} 920 130 0 1 {name=l53 sig_type=std_logic lab=gbl_b_s}
C {devices/lab_pin.sym} 880 160 0 0 {name=l54 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 920 190 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 160 0 1 {name=l56 sig_type=std_logic lab=vss}
T {drive: pull-down gate} 1660 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 160 0 0 {name=MPA
W=1.5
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
C {devices/lab_pin.sym} 1620 130 0 1 {name=l57 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l58 sig_type=std_logic lab=gbl_b}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l59 sig_type=std_logic lab=gbl}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l60 sig_type=std_logic lab=vddp}
T {drive: pull-down gate} 2360 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 160 0 0 {name=MNA
W=0.75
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
C {devices/lab_pin.sym} 2320 130 0 1 {name=l61 sig_type=std_logic lab=gbl}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l62 sig_type=std_logic lab=gbl_b}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l64 sig_type=std_logic lab=vss}
T {enable nand, stack doubled} 260 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=MPBA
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
C {devices/lab_pin.sym} 220 290 0 1 {name=l65 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 320 0 0 {name=l66 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 220 350 0 1 {name=l67 sig_type=std_logic lab=gblb_b}
C {devices/lab_pin.sym} 220 320 0 1 {name=l68 sig_type=std_logic lab=vddp}
T {enable nand, stack doubled} 960 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MPBB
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
C {devices/lab_pin.sym} 880 320 0 0 {name=l70 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 920 350 0 1 {name=l71 sig_type=std_logic lab=gblb_b}
C {devices/lab_pin.sym} 920 320 0 1 {name=l72 sig_type=std_logic lab=vddp}
T {enable nand, stack doubled} 1660 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MNBA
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
C {devices/lab_pin.sym} 1620 290 0 1 {name=l73 sig_type=std_logic lab=gblb_b}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l74 sig_type=std_logic lab=we_i}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l75 sig_type=std_logic lab=gblb_b_s}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l76 sig_type=std_logic lab=vss}
T {enable nand, stack doubled} 2360 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 320 0 0 {name=MNBB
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
C {devices/lab_pin.sym} 2320 290 0 1 {name=l77 sig_type=std_logic lab=gblb_b_s}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l78 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l80 sig_type=std_logic lab=vss}
T {drive: pull-down gate} 260 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MPB
W=1.5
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
C {devices/lab_pin.sym} 180 480 0 0 {name=l82 sig_type=std_logic lab=gblb_b}
C {devices/lab_pin.sym} 220 510 0 1 {name=l83 sig_type=std_logic lab=gblb}
C {devices/lab_pin.sym} 220 480 0 1 {name=l84 sig_type=std_logic lab=vddp}
T {drive: pull-down gate} 960 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MNB
W=0.75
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
C {devices/lab_pin.sym} 920 450 0 1 {name=l85 sig_type=std_logic lab=gblb}
C {devices/lab_pin.sym} 880 480 0 0 {name=l86 sig_type=std_logic lab=gblb_b}
C {devices/lab_pin.sym} 920 510 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=l88 sig_type=std_logic lab=vss}
T {pull-down: flips the cell 0.4 ns after the wordline at ss} 1660 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MNW1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l89 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l90 sig_type=std_logic lab=gbl}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l92 sig_type=std_logic lab=vss}
T {pull-down: flips the cell 0.4 ns after the wordline at ss} 2360 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 480 0 0 {name=MNW2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 450 0 1 {name=l93 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l94 sig_type=std_logic lab=gblb}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l96 sig_type=std_logic lab=vss}
