.include column.spice
.include wordline_wire.spice
.include decoder.spice
.include write_tree.spice
.include read_tree.spice

* The sixteen columns left out are loads on the lines they share with the full column. Each load is
* one kit device whose gate area is the sum of those columns' gates (W at L = 0.15), with its channel
* tied to the rail the real gates see, so gate and overlap capacitance track the corner.
.subckt column_loads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b we_i sae lat lat_b ready vdda0 vdda1 vddp vdd vss

* wordlines
* sixteen cells of four access gates, half beside a low node and half beside a high one
xwl0n vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl0p vdda0 wl0 vdda0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl1n vss wl1 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl1p vdda0 wl1 vdda0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl2n vss wl2 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl2p vdda0 wl2 vdda0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl3n vss wl3 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl3p vdda0 wl3 vdda0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl4n vss wl4 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl4p vdda0 wl4 vdda0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl5n vss wl5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl5p vdda0 wl5 vdda0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl6n vss wl6 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl6p vdda0 wl6 vdda0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl7n vss wl7 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl7p vdda0 wl7 vdda0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl8n vss wl8 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl8p vdda1 wl8 vdda1 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl9n vss wl9 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl9p vdda1 wl9 vdda1 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl10n vss wl10 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl10p vdda1 wl10 vdda1 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl11n vss wl11 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl11p vdda1 wl11 vdda1 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl12n vss wl12 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl12p vdda1 wl12 vdda1 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl13n vss wl13 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl13p vdda1 wl13 vdda1 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl14n vss wl14 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl14p vdda1 wl14 vdda1 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl15n vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
xwl15p vdda1 wl15 vdda1 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15

* wordline wire over sixteen more elements, as extracted from the drawn element
cwl0 wl0 vss {16*wordline_wire_0}
cwl1 wl1 vss {16*wordline_wire_1}
cwl2 wl2 vss {16*wordline_wire_2}
cwl3 wl3 vss {16*wordline_wire_3}
cwl4 wl4 vss {16*wordline_wire_4}
cwl5 wl5 vss {16*wordline_wire_5}
cwl6 wl6 vss {16*wordline_wire_6}
cwl7 wl7 vss {16*wordline_wire_7}
cwl8 wl8 vss {16*wordline_wire_0}
cwl9 wl9 vss {16*wordline_wire_1}
cwl10 wl10 vss {16*wordline_wire_2}
cwl11 wl11 vss {16*wordline_wire_3}
cwl12 wl12 vss {16*wordline_wire_4}
cwl13 wl13 vss {16*wordline_wire_5}
cwl14 wl14 vss {16*wordline_wire_6}
cwl15 wl15 vss {16*wordline_wire_7}

* precharge, three PMOS gates a column
xpre vddp pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=33.6 l=0.15

* write enable of sixteen write drivers
xwep vddp we_i vddp vddp sky130_fd_pr__pfet_01v8 w=26.88 l=0.15
xwen vss we_i vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15

* sense enable of sixteen StrongARM latches
xsaep vddp sae vddp vddp sky130_fd_pr__pfet_01v8 w=42.67 l=0.75
xsaen vss sae vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15

* data latch clocks of sixteen write drivers
xlatp vddp lat vddp vddp sky130_fd_pr__pfet_01v8 w=6.72 l=0.15
xlatn vss lat vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15
xlatbp vddp lat_b vddp vddp sky130_fd_pr__pfet_01v8 w=13.44 l=0.15
xlatbn vss lat_b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15

* output gating of sixteen sense amplifiers
xreadyp vdd ready vdd vdd sky130_fd_pr__pfet_01v8 w=29.44 l=0.15
xreadyn vss ready vss vss sky130_fd_pr__nfet_01v8 w=29.44 l=0.15
.ends

* The full column sits at the far end of the wordlines. It is written as the parity column is, through
* the write tree, so the slice's D carries the longest setup of any data pin, and it is read on the
* deepest input of the read tree, so PERR follows it through all five levels. The trees' other inputs
* are held low, so only their paths from the full column are simulated.
.subckt slice clk a0 a1 a2 a3 we d q perr pd ret0 ret1 rst_n ready vdd vddar vss

* always-on control
xseq clk pd ret0 ret1 rst_n ready clki trickle_b arr_b clamp_b0 clamp_b1 per_b0 per_b1 per_b2 per_b3 wl_clamp
+ vdd vss sequencer
xhdr vdd vddar vdda0 vdda1 vddp trickle_b arr_b clamp_b0 clamp_b1 per_b0 per_b1 per_b2 per_b3 vss sleep_header

* periphery
xtim clk clki we lat lat_b wlen pre_b we_i sae vddp vss timing
xdec a0 a1 a2 a3 lat lat_b wlen wl_clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vddp vss decoder

* parity trees, the paths from the full column through every level
xwtree d dp vddp vss write_tree_path
xrtree q_l ready perr vddp vdd vss read_tree_path

* the full column, then the other sixteen as loads
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat
+ lat_b dp q q_l ready vdda0 vdda1 vddp vdd vss column
xloads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat
+ lat_b ready vdda0 vdda1 vddp vdd vss column_loads

* control-line wire across seventeen columns, as in the array
cpre_b pre_b vss 19f
cwe_i we_i vss 19f
csae sae vss 19f
clat lat vss 19f
clat_b lat_b vss 19f
cready ready vss 19f
.ends
