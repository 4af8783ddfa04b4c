.include array.spice
.include decoder.spice

.subckt macro clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2
+ q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n ready vdd vddar vss

* always-on control
xseq clk pd rst_n ready clki arr_b per_b0 per_b1 per_b2 per_b3 wl_clamp vdd vss sequencer
xhdr vdd vddar vdda vddp arr_b per_b0 per_b1 per_b2 per_b3 vss sleep_header

* periphery
xtim clk clki we lat lat_b wlen pre_b we_i sae vddp vss timing
xdec a0 a1 a2 a3 lat lat_b wlen wl_clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 vddp vss decoder

* array
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat
+ lat_b d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15 ready vdda vddp vdd vss array
.ends
