.include dice_cell.spice

* the drawn element places the a groups of all eight cells first (A0 to A7) and
* the b groups after them (B0 to B7), so every crossing wire spans eight group pitches
.subckt element bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdda vss
xc0 bl blb wl0 vdda vss dice_cell
xc1 bl blb wl1 vdda vss dice_cell
xc2 bl blb wl2 vdda vss dice_cell
xc3 bl blb wl3 vdda vss dice_cell
xc4 bl blb wl4 vdda vss dice_cell
xc5 bl blb wl5 vdda vss dice_cell
xc6 bl blb wl6 vdda vss dice_cell
xc7 bl blb wl7 vdda vss dice_cell

* bitline wires
* metal 1 across sixteen group pitches (17.6 um) at about 0.2 fF/um
cbl bl vss 3.5f
cblb blb vss 3.5f

* wordline wires
* each crosses the element width once at about 0.2 fF/um
cwl0 wl0 vss 3.5f
cwl1 wl1 vss 3.5f
cwl2 wl2 vss 3.5f
cwl3 wl3 vss 3.5f
cwl4 wl4 vss 3.5f
cwl5 wl5 vss 3.5f
cwl6 wl6 vss 3.5f
cwl7 wl7 vss 3.5f
.ends
