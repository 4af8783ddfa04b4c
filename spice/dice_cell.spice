.subckt dice_cell bl blb wl vdda vss
xa x0 x1 x3 x2 bl blb wl vdda vss dice_group
xb x2 x3 x1 x0 bl blb wl vdda vss dice_group
.ends
