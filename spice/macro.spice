.include array.spice
.include decoder.spice
.include write_tree.spice
.include read_tree.spice

.subckt macro clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2
+ q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 perr pd ret0 ret1 rst_n ready vdd vddar vss

* always-on control
xseq clk pd ret0 ret1 rst_n ready clki trickle_b arr_b clamp_b0 clamp_b1 per_b0 per_b1 per_b2 per_b3 wl_clamp
+ vdd vss sequencer
xhdr vdd vddar vdda0 vdda1 vddp trickle_b arr_b clamp_b0 clamp_b1 per_b0 per_b1 per_b2 per_b3 vss sleep_header

* periphery
xtim clk clki we lat lat_b wlen pre_b we_i sae vddp vss timing
xdec a0 a1 a2 a3 lat lat_b wlen wl_clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 vddp vss decoder

* parity
xwtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 vddp vss write_tree
xrtree q_l0 q_l1 q_l2 q_l3 q_l4 q_l5 q_l6 q_l7 q_l8 q_l9 q_l10 q_l11 q_l12 q_l13 q_l14 q_l15 q_l16
+ ready perr vddp vdd vss read_tree

* array, the parity column's own output left open
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat
+ lat_b d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q_l0 q_l1 q_l2 q_l3 q_l4 q_l5 q_l6 q_l7 q_l8 q_l9 q_l10 q_l11 q_l12 q_l13 q_l14 q_l15 q_l16
+ ready vdda0 vdda1 vddp vdd vss array
.ends
