* storage-node capacitance with a known answer: xc5 carries 2.5 fF, every other cell xcK carries 4(K+1) fF
.subckt element bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdda vss
X0 xc0_x0 xc0_x3 vdda vdda sky130_fd_pr__pfet_01v8 ad=0.2499 pd=2.03 as=0.1722 ps=1.24 w=0.42 l=0.18
Cw0 xc0_x0 vss 0.001p
Cw1 xc0_x1 vss 1f
Cw2 xc0_x2 vss 1f
Cw3 xc0_x3 vss 1f
Cw4 xc1_x0 vss 2e-15
Cw5 xc1_x1 vss 2e-15
Cw6 xc1_x2 vss 2e-15
Cw7 xc1_x3 vss 2e-15
Cw8 xc2_x0 vss 3f
Cw9 xc2_x1 vss 3f
Cw10 xc2_x2 vss 3f
Cw11 xc2_x3 vss 3f
Cw12 xc3_x0 vss 4f
Cw13 xc3_x1 vss 4f
Cw14 xc3_x2 vss 4f
Cw15 xc3_x3 vss 4f
Cw16 xc4_x0 vss 5f
Cw17 xc4_x1 vss 5f
Cw18 xc4_x2 vss 5f
Cw19 xc4_x3 vss 5f
Cw20 xc5_x0 vss 0.5f
Cw21 xc5_x1 vss 0.5f
Cw22 xc5_x2 vss 0.5f
Cw23 xc5_x3 vss 0.5f
Cw24 xc6_x0 vss 7f
Cw25 xc6_x1 vss 7f
Cw26 xc6_x2 vss 7f
Cw27 xc6_x3 vss 7f
Cw28 xc7_x0 vss 8f
Cw29 xc7_x1 vss 8f
Cw30 xc7_x2 vss 8f
Cw31 xc7_x3 vss 8f
Cw32 xc5_x0 xc5_x1 0.25f
Cw33 wl3 bl 2f
.ends element
