v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -480 0 1 {name=p1 lab=pa}
C {devices/iopin.sym} -100 -440 0 1 {name=p2 lab=pb}
C {devices/iopin.sym} -100 -400 0 1 {name=p3 lab=wlen}
C {devices/iopin.sym} -100 -360 0 1 {name=p4 lab=wl}
C {devices/iopin.sym} -100 -320 0 1 {name=p5 lab=wl_clamp}
C {devices/iopin.sym} -100 -280 0 1 {name=p6 lab=vddp}
C {devices/iopin.sym} -100 -240 0 1 {name=p7 lab=vss}
T {nand3: stack of three sized for a 30 ps fall, wlen last and nearest the output} 260 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -280 0 0 {name=MPSA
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
C {devices/lab_pin.sym} 220 -310 0 1 {name=l1 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l2 sig_type=std_logic lab=wlen}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l3 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l4 sig_type=std_logic lab=vddp}
T {nand3: stack of three sized for a 30 ps fall, wlen last and nearest the output} 960 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -280 0 0 {name=MPSB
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
C {devices/lab_pin.sym} 920 -310 0 1 {name=l5 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l6 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l7 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l8 sig_type=std_logic lab=vddp}
T {nand3: stack of three sized for a 30 ps fall, wlen last and nearest the output} 1660 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -280 0 0 {name=MPSC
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
C {devices/lab_pin.sym} 1620 -310 0 1 {name=l9 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l11 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l12 sig_type=std_logic lab=vddp}
T {nand3: stack of three sized for a 30 ps fall, wlen last and nearest the output} 2360 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -280 0 0 {name=MNSA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -310 0 1 {name=l13 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2280 -280 0 0 {name=l14 sig_type=std_logic lab=wlen}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l15 sig_type=std_logic lab=sel_s1}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l16 sig_type=std_logic lab=vss}
T {nand3: stack of three sized for a 30 ps fall, wlen last and nearest the output} 260 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=MNSB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l17 sig_type=std_logic lab=sel_s1}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l18 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l19 sig_type=std_logic lab=sel_s2}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
T {nand3: stack of three sized for a 30 ps fall, wlen last and nearest the output} 960 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=MNSC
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l21 sig_type=std_logic lab=sel_s2}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l24 sig_type=std_logic lab=vss}
T {drive: 64 access gates and about 170 fF of extracted wire, wlen to wl 0.41 ns at tt} 1660 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -120 0 0 {name=MPD
W=4.0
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
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l25 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l26 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l27 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l28 sig_type=std_logic lab=vddp}
T {drive: 64 access gates and about 170 fF of extracted wire, wlen to wl 0.41 ns at tt} 2360 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -120 0 0 {name=MND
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l29 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 2280 -120 0 0 {name=l30 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2320 -90 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l32 sig_type=std_logic lab=vss}
T {clamp: only holds a driver that is off} 260 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MNK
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
C {devices/lab_pin.sym} 220 10 0 1 {name=l33 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 180 40 0 0 {name=l34 sig_type=std_logic lab=wl_clamp}
C {devices/lab_pin.sym} 220 70 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 40 0 1 {name=l36 sig_type=std_logic lab=vss}
