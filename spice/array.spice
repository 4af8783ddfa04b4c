.include column.spice

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q_l0 q_l1 q_l2 q_l3 q_l4 q_l5 q_l6 q_l7 q_l8 q_l9 q_l10 q_l11 q_l12 q_l13 q_l14 q_l15 q_l16
+ ready vdda0 vdda1 vddp vdd vss

* data columns, then the parity column
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d0 q0 q_l0 ready vdda0 vdda1 vddp vdd vss column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d1 q1 q_l1 ready vdda0 vdda1 vddp vdd vss column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d2 q2 q_l2 ready vdda0 vdda1 vddp vdd vss column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d3 q3 q_l3 ready vdda0 vdda1 vddp vdd vss column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d4 q4 q_l4 ready vdda0 vdda1 vddp vdd vss column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d5 q5 q_l5 ready vdda0 vdda1 vddp vdd vss column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d6 q6 q_l6 ready vdda0 vdda1 vddp vdd vss column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d7 q7 q_l7 ready vdda0 vdda1 vddp vdd vss column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d8 q8 q_l8 ready vdda0 vdda1 vddp vdd vss column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d9 q9 q_l9 ready vdda0 vdda1 vddp vdd vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d10 q10 q_l10 ready vdda0 vdda1 vddp vdd vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d11 q11 q_l11 ready vdda0 vdda1 vddp vdd vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d12 q12 q_l12 ready vdda0 vdda1 vddp vdd vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d13 q13 q_l13 ready vdda0 vdda1 vddp vdd vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d14 q14 q_l14 ready vdda0 vdda1 vddp vdd vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d15 q15 q_l15 ready vdda0 vdda1 vddp vdd vss column
xcol16 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat lat_b d16 q16 q_l16 ready vdda0 vdda1 vddp vdd vss column

* control lines
* each crosses the seventeen column pitches (about 95 um) on metal 2 at about 0.2 fF/um
cpre_b pre_b vss 19f
cwe_i we_i vss 19f
csae sae vss 19f
clat lat vss 19f
clat_b lat_b vss 19f
cready ready vss 19f
.ends
