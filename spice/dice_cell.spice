.subckt dice_cell bl blb wl vdda vss
xa x0 x1 x3 x2 bl blb wl vdda vss dice_group
xb x2 x3 x1 x0 bl blb wl vdda vss dice_group

* crossing wires
* each runs eight group pitches (8.8 um) on metal 2 and 3 between the cell's two
* groups, about 0.25 fF/um with its neighbours in the bundle
cx0 x0 vss 2.2f
cx1 x1 vss 2.2f
cx2 x2 vss 2.2f
cx3 x3 vss 2.2f
.ends
