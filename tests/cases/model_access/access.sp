Slice read with its own stored pattern
.include ../../../spice/slice.spice
.include "pattern.spice"

vsup vdd 0 {vdd}
xdut clk a0 a1 a2 a3 we d q perr pd rst_n ready vdd vddar 0 slice
.end
