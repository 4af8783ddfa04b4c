.include element.spice

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b we_i sae lat lat_b d q q_l ready vdda0 vdda1 vddp vdd vss

* words 0 to 7 and 8 to 15
xe0 bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdda0 vss element
xe1 bl blb wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda1 vss element

* periphery
xpre bl blb pre_b vddp precharge
xwrite d lat lat_b we_i bl blb vddp vss write_driver
xsense bl blb sae ready q q_l vddp vdd vss sense_amp
.ends
