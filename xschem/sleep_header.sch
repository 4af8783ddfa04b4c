v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -560 0 1 {name=p2 lab=vddar}
C {devices/iopin.sym} -100 -520 0 1 {name=p3 lab=vdda0}
C {devices/iopin.sym} -100 -480 0 1 {name=p4 lab=vdda1}
C {devices/iopin.sym} -100 -440 0 1 {name=p5 lab=vddp}
C {devices/iopin.sym} -100 -400 0 1 {name=p6 lab=trickle_b}
C {devices/iopin.sym} -100 -360 0 1 {name=p7 lab=arr_b}
C {devices/iopin.sym} -100 -320 0 1 {name=p8 lab=clamp_b0}
C {devices/iopin.sym} -100 -280 0 1 {name=p9 lab=clamp_b1}
C {devices/iopin.sym} -100 -240 0 1 {name=p10 lab=per_b0}
C {devices/iopin.sym} -100 -200 0 1 {name=p11 lab=per_b1}
C {devices/iopin.sym} -100 -160 0 1 {name=p12 lab=per_b2}
C {devices/iopin.sym} -100 -120 0 1 {name=p13 lab=per_b3}
C {devices/iopin.sym} -100 -80 0 1 {name=p14 lab=vss}
T {ma0, ma1: l 0.25 leaks 0.06 na open at ff 85 c against 8 na at 0.18; 140 um keeps the ss resistance of 100 um at 0.18} 660 -460 0 0 0.25 0.25 {}
T {mt0, mt1: 16 um at l 0.25 draws 5 ma for both banks at ff from empty rails; at ss they reach 92% of vdd in one period} 660 -300 0 0 0.25 0.25 {}
T {ms0, ms1: l 0.25 leaks 3 pa cut at ff 85 c, where 0.15 leaked 52 na; it drops about 1 mv at the retention current} 660 -140 0 0 0.25 0.25 {}
T {mc01 to mc12: 1 um, half the first clamp's 2 um for half the array; the retained rail holds 0.86 v at fs 85 c 1.62 v} 660 20 0 0 0.25 0.25 {}
T {trickle of 3% gives about 8 ma peak at ff into an empty vddp, settled in 3 ns} 1160 -480 0 0 0.25 0.25 {}
T {l 0.25 leaks 0.08 na a 200 um segment at ff 85 c against 16 na at 0.18; 270 um keeps the ss resistance of 200 um at 0.18} 1160 -320 0 0 0.25 0.25 {}
T {a third of the main switch, as its first segment} 1160 -160 0 0 0.25 0.25 {}
T {a third of the main switch, as its first segment} 1160 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=MA0
W=140
L=0.25
nf=28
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
C {devices/lab_pin.sym} 220 -490 0 1 {name=la1 sig_type=std_logic lab=vddar}
C {devices/lab_pin.sym} 180 -460 0 0 {name=la2 sig_type=std_logic lab=arr_b}
C {devices/lab_pin.sym} 220 -430 0 1 {name=la3 sig_type=std_logic lab=vdda0}
C {devices/lab_pin.sym} 220 -460 0 1 {name=la4 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MT0
W=16
L=0.25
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=la5 sig_type=std_logic lab=vddar}
C {devices/lab_pin.sym} 180 -300 0 0 {name=la6 sig_type=std_logic lab=trickle_b}
C {devices/lab_pin.sym} 220 -270 0 1 {name=la7 sig_type=std_logic lab=vdda0}
C {devices/lab_pin.sym} 220 -300 0 1 {name=la8 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MS0
W=1
L=0.25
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
C {devices/lab_pin.sym} 220 -170 0 1 {name=la9 sig_type=std_logic lab=vddar}
C {devices/lab_pin.sym} 180 -140 0 0 {name=la10 sig_type=std_logic lab=clamp_b0}
C {devices/lab_pin.sym} 220 -110 0 1 {name=la11 sig_type=std_logic lab=cut0}
C {devices/lab_pin.sym} 220 -140 0 1 {name=la12 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 200 20 0 0 {name=MC01
W=1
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
C {devices/lab_pin.sym} 220 -10 0 1 {name=la13 sig_type=std_logic lab=cut0}
C {devices/lab_pin.sym} 180 20 0 0 {name=la14 sig_type=std_logic lab=clamp0}
C {devices/lab_pin.sym} 220 50 0 1 {name=la15 sig_type=std_logic lab=clamp0}
C {devices/lab_pin.sym} 220 20 0 1 {name=la16 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=MC02
W=1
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
C {devices/lab_pin.sym} 220 150 0 1 {name=la17 sig_type=std_logic lab=clamp0}
C {devices/lab_pin.sym} 180 180 0 0 {name=la18 sig_type=std_logic lab=vdda0}
C {devices/lab_pin.sym} 220 210 0 1 {name=la19 sig_type=std_logic lab=vdda0}
C {devices/lab_pin.sym} 220 180 0 1 {name=la20 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 600 -460 0 0 {name=MA1
W=140
L=0.25
nf=28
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
C {devices/lab_pin.sym} 620 -490 0 1 {name=la21 sig_type=std_logic lab=vddar}
C {devices/lab_pin.sym} 580 -460 0 0 {name=la22 sig_type=std_logic lab=arr_b}
C {devices/lab_pin.sym} 620 -430 0 1 {name=la23 sig_type=std_logic lab=vdda1}
C {devices/lab_pin.sym} 620 -460 0 1 {name=la24 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MT1
W=16
L=0.25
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=la25 sig_type=std_logic lab=vddar}
C {devices/lab_pin.sym} 580 -300 0 0 {name=la26 sig_type=std_logic lab=trickle_b}
C {devices/lab_pin.sym} 620 -270 0 1 {name=la27 sig_type=std_logic lab=vdda1}
C {devices/lab_pin.sym} 620 -300 0 1 {name=la28 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 600 -140 0 0 {name=MS1
W=1
L=0.25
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
C {devices/lab_pin.sym} 620 -170 0 1 {name=la29 sig_type=std_logic lab=vddar}
C {devices/lab_pin.sym} 580 -140 0 0 {name=la30 sig_type=std_logic lab=clamp_b1}
C {devices/lab_pin.sym} 620 -110 0 1 {name=la31 sig_type=std_logic lab=cut1}
C {devices/lab_pin.sym} 620 -140 0 1 {name=la32 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=MC11
W=1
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
C {devices/lab_pin.sym} 620 -10 0 1 {name=la33 sig_type=std_logic lab=cut1}
C {devices/lab_pin.sym} 580 20 0 0 {name=la34 sig_type=std_logic lab=clamp1}
C {devices/lab_pin.sym} 620 50 0 1 {name=la35 sig_type=std_logic lab=clamp1}
C {devices/lab_pin.sym} 620 20 0 1 {name=la36 sig_type=std_logic lab=vddar}
C {sky130_fd_pr/pfet_01v8.sym} 600 180 0 0 {name=MC12
W=1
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
C {devices/lab_pin.sym} 620 150 0 1 {name=la37 sig_type=std_logic lab=clamp1}
C {devices/lab_pin.sym} 580 180 0 0 {name=la38 sig_type=std_logic lab=vdda1}
C {devices/lab_pin.sym} 620 210 0 1 {name=la39 sig_type=std_logic lab=vdda1}
C {devices/lab_pin.sym} 620 180 0 1 {name=la40 sig_type=std_logic lab=vddar}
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
W=270
L=0.25
nf=54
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
W=270
L=0.25
nf=54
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
W=270
L=0.25
nf=54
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
