* power-down start
* The run starts with uic from this state, because the operating point of the whole macro is out of
* reach. The periphery rail is at ground, where its discharge device holds it, and the rail and every
* high cell node of a kept bank at retention_start, which the control section sets. Its value as read
* is the balance's first level, so that the balance's first pass runs on the deck as read. A bank that
* is off (ret_bank0 or ret_bank1 at 0) starts with its rail, clamp and cells at ground.
.param retention_start=1.45
.param ret_bank0=1
.param ret_bank1=1
* the clamps' middle nodes start halfway, because from ground they charge over milliseconds at -40 C
.ic v(xdut.vdda0)={retention_start*ret_bank0} v(xdut.vdda1)={retention_start*ret_bank1} v(xdut.vddp)=0
.ic v(xdut.xhdr.clamp0)={ret_bank0*(vdd+retention_start)/2} v(xdut.xhdr.cut0)={ret_bank0*vdd}
.ic v(xdut.xhdr.clamp1)={ret_bank1*(vdd+retention_start)/2} v(xdut.xhdr.cut1)={ret_bank1*vdd}
* the switch gates start open, as the sequencer holds them in power-down, because from ground they
* closed the array switch for a nanosecond and lifted VDDA by up to 0.4 V; the clamps start uncut, as
* reset leaves them
.ic v(xdut.arr_b)={vdd} v(xdut.trickle_b)={vdd} v(xdut.per_b0)={vdd} v(xdut.per_b1)={vdd}
.ic v(xdut.per_b2)={vdd} v(xdut.per_b3)={vdd} v(xdut.wl_clamp)={vdd} v(xdut.clamp_b0)=0 v(xdut.clamp_b1)=0

* rail forcing source for the balance: nine levels, the first 2 ms and the others 1 ms, 5 us ramps
.param balance_top=1.45 balance_step=0.1
vbalance balance 0 pwl(0 {balance_top} 0.002 {balance_top}
+ 0.002005 {balance_top-1*balance_step} 0.003005 {balance_top-1*balance_step}
+ 0.00301 {balance_top-2*balance_step} 0.00401 {balance_top-2*balance_step}
+ 0.004015 {balance_top-3*balance_step} 0.005015 {balance_top-3*balance_step}
+ 0.00502 {balance_top-4*balance_step} 0.00602 {balance_top-4*balance_step}
+ 0.006025 {balance_top-5*balance_step} 0.007025 {balance_top-5*balance_step}
+ 0.00703 {balance_top-6*balance_step} 0.00803 {balance_top-6*balance_step}
+ 0.008035 {balance_top-7*balance_step} 0.009035 {balance_top-7*balance_step}
+ 0.00904 {balance_top-8*balance_step} 0.01004 {balance_top-8*balance_step})
* the rail of a bank that is off is left to float
rbalance0 balance xdut.vdda0 {ret_bank0 > 0.5 ? 10 : 1e18}
rbalance1 balance xdut.vdda1 {ret_bank1 > 0.5 ? 10 : 1e18}
