.include dice_cell.spice

* the drawn element places the a groups of all eight cells first (A0 to A7) and
* the b groups after them (B0 to B7); its wire loads come from the extraction
.subckt element bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdda vss
xc0 bl blb wl0 vdda vss dice_cell
xc1 bl blb wl1 vdda vss dice_cell
xc2 bl blb wl2 vdda vss dice_cell
xc3 bl blb wl3 vdda vss dice_cell
xc4 bl blb wl4 vdda vss dice_cell
xc5 bl blb wl5 vdda vss dice_cell
xc6 bl blb wl6 vdda vss dice_cell
xc7 bl blb wl7 vdda vss dice_cell
.ends
