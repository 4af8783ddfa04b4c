* power-down start
* The run starts with uic from this state, because the operating point of the whole macro is out of
* reach. The periphery rail is at ground, where its discharge device holds it, and the array rail and
* every high cell node at retention_start, which the control section sets. Its value as read is the
* balance's first level, so that the balance's first pass runs on the deck as read.
.param retention_start=1.45
* the clamp's middle node starts halfway, because from ground it charges over milliseconds at -40 C
.ic v(xdut.vdda)={retention_start} v(xdut.xhdr.clamp)={(vdd+retention_start)/2} v(xdut.vddp)=0
* the switch gates start open, as the sequencer holds them in power-down, because from ground they
* closed the array switch for a nanosecond and lifted VDDA by up to 0.4 V
.ic v(xdut.arr_b)={vdd} v(xdut.per_b0)={vdd} v(xdut.per_b1)={vdd} v(xdut.per_b2)={vdd}
.ic v(xdut.per_b3)={vdd} v(xdut.wl_clamp)={vdd}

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
rbalance balance xdut.vdda 10
