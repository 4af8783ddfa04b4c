v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {weak pull-up for writes, l 0.18 cuts leakage} 260 -480 0 0 0.25 0.25 {}
T {cell ratio 1.5 against the access device} 260 -320 0 0 0.25 0.25 {}
T {minimum width, two read paths give ample current} 260 -160 0 0 0.25 0.25 {}
T {weak pull-up for writes, l 0.18 cuts leakage} 860 -480 0 0 0.25 0.25 {}
T {cell ratio 1.5 against the access device} 860 -320 0 0 0.25 0.25 {}
T {minimum width, two read paths give ample current} 860 -160 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -500 0 1 {name=p1 lab=out1}
C {devices/iopin.sym} -100 -460 0 1 {name=p2 lab=out2}
C {devices/iopin.sym} -100 -420 0 1 {name=p3 lab=in1}
C {devices/iopin.sym} -100 -380 0 1 {name=p4 lab=in2}
C {devices/iopin.sym} -100 -340 0 1 {name=p5 lab=bl}
C {devices/iopin.sym} -100 -300 0 1 {name=p6 lab=blb}
C {devices/iopin.sym} -100 -260 0 1 {name=p7 lab=wl}
C {devices/iopin.sym} -100 -220 0 1 {name=p8 lab=vdda}
C {devices/iopin.sym} -100 -180 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=MP1
W=0.42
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
C {devices/lab_pin.sym} 220 -490 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l2 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l3 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MN1
W=0.64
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MA1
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
C {devices/lab_pin.sym} 220 -170 0 1 {name=l9 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l10 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l11 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -460 0 0 {name=MP2
W=0.42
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
C {devices/lab_pin.sym} 820 -490 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 780 -460 0 0 {name=l14 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l15 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 820 -460 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MN2
W=0.64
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
C {devices/lab_pin.sym} 820 -330 0 1 {name=l17 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=MA2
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
C {devices/lab_pin.sym} 820 -170 0 1 {name=l21 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l22 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l23 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l24 sig_type=std_logic lab=vss}
