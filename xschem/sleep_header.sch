v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {l 0.18 leaks 80x less than 0.15 when open, and 200 um drops about 45 mv in a 16-bit write at ff} 260 -480 0 0 0.25 0.25 {}
T {sized at fs 85 c 1.62 v, where vdda is lowest: 2 um holds it at 0.81 v, 0.43 v above the 0.375 v limit} 260 -320 0 0 0.25 0.25 {}
T {each doubling of width lifts vdda only about 23 mv at fs; 2 um costs 0.18 ua at ff 85 c, vdda 1.25 v} 260 -160 0 0 0.25 0.25 {}
T {trickle of 3% gives about 8 ma peak at ff into an empty vddp, settled in 3 ns} 1160 -480 0 0 0.25 0.25 {}
T {a third of the main switch, 620 um in all drops about 40 mv at a 5 ma access peak} 1160 -320 0 0 0.25 0.25 {}
T {a third of the main switch, 620 um in all drops about 40 mv at a 5 ma access peak} 1160 -160 0 0 0.25 0.25 {}
T {a third of the main switch, 620 um in all drops about 40 mv at a 5 ma access peak} 1160 0 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -500 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -460 0 1 {name=p2 lab=vddar}
C {devices/iopin.sym} -100 -420 0 1 {name=p3 lab=vdda}
C {devices/iopin.sym} -100 -380 0 1 {name=p4 lab=vddp}
C {devices/iopin.sym} -100 -340 0 1 {name=p5 lab=arr_b}
C {devices/iopin.sym} -100 -300 0 1 {name=p6 lab=per_b0}
C {devices/iopin.sym} -100 -260 0 1 {name=p7 lab=per_b1}
C {devices/iopin.sym} -100 -220 0 1 {name=p8 lab=per_b2}
C {devices/iopin.sym} -100 -180 0 1 {name=p9 lab=per_b3}
C {devices/iopin.sym} -100 -140 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=MA
W=200
L=0.18
nf=40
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
C {devices/lab_pin.sym} 220 -490 0 1 {name=l1 sig_type=std_logic lab=vddar}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l2 sig_type=std_logic lab=arr_b}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l4 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MC1
W=2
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=vddar}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MC2
W=2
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
C {devices/lab_pin.sym} 220 -170 0 1 {name=l9 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l12 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -460 0 0 {name=MP0
W=20
L=0.18
nf=4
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
C {devices/lab_pin.sym} 1120 -490 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -460 0 0 {name=l14 sig_type=std_logic lab=per_b0}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l15 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MP1
W=200
L=0.18
nf=40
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
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l18 sig_type=std_logic lab=per_b1}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l19 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -140 0 0 {name=MP2
W=200
L=0.18
nf=40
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
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -140 0 0 {name=l22 sig_type=std_logic lab=per_b2}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l23 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1120 -140 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 20 0 0 {name=MP3
W=200
L=0.18
nf=40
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
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l26 sig_type=std_logic lab=per_b3}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l27 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 180 0 0 {name=MD
W=0.42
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
C {devices/lab_pin.sym} 1120 150 0 1 {name=l40 sig_type=std_logic lab=vddp}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l41 sig_type=std_logic lab=per_b0}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l43 sig_type=std_logic lab=vss}
T {holds vddp at ground while the trickle is open, so the periphery has one defined state in power-down; long l for little leakage when awake} 1160 160 0 0 0.25 0.25 {}
