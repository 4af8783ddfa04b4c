v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -360 0 1 {name=p1 lab=a}
C {devices/iopin.sym} -100 -320 0 1 {name=p2 lab=ready}
C {devices/iopin.sym} -100 -280 0 1 {name=p3 lab=y}
C {devices/iopin.sym} -100 -240 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -100 -200 0 1 {name=p5 lab=vss}
T {nand of the tree and READY: as the sense amplifier's output stage} 260 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MPA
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
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=MPR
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
C {devices/lab_pin.sym} 920 -130 0 1 {name=l5 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l6 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=MNA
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
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l9 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l11 sig_type=std_logic lab=ys}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -160 0 0 {name=MNR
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
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l13 sig_type=std_logic lab=ys}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=l14 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {driver: buf_1 input, 20 fF and the pin wire; pmos at l 0.18, off across all of vdd in power-down} 260 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPY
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNY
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l21 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=vss}
