Pegrise parity after a two-node strike, one column with its timing, row drivers and read tree
.include ../spice/element.spice
.include ../spice/decoder.spice
.include ../spice/read_tree.spice

.param charge=150f
.param peak={charge/(200p-10p)}

.option method=gear klu

* supplies
* the periphery and array rails come straight from the supply, since the sleep header and
* sequencer play no part here
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* periphery and decoder
xgate clk gate_on 0 0 vdd vdd clki sky130_fd_sc_hd__dlclkp_1
xtim clk clki we lat lat_b wlen pre_b we_i sae vdd 0 timing
xdec a0 a1 a2 a3 lat lat_b wlen wl_clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vdd 0 decoder

* one column, its bit on the deepest input of the read tree and the other sixteen held low
xe0 bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd 0 element
xe1 bl blb wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 element
xpre bl blb pre_b vdd precharge
xwrite d lat lat_b we_i bl blb vdd 0 write_driver
xsense bl blb sae ready q q_l vdd vdd 0 sense_amp
xtree q_l 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ready perr vdd vdd 0 read_tree

* input drivers, 100 ps edges through the kit's buffer
* word 4 is read on the edges at 10 ns and 30 ns
vclk_src clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
xdrv_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vhigh_src high_src 0 {vdd}
vlow_src low_src 0 0
xdrv_a0 low_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xdrv_a1 low_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xdrv_a2 high_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xdrv_a3 low_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xdrv_we low_src 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xdrv_d low_src 0 0 vbench vbench d sky130_fd_sc_hd__buf_2
xdrv_gate high_src 0 0 vbench vbench gate_on sky130_fd_sc_hd__buf_2
xdrv_ready high_src 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2
xdrv_clamp low_src 0 0 vbench vbench wl_clamp sky130_fd_sc_hd__buf_2

* output loads
xload_q q 0 0 vbench vbench q_out sky130_fd_sc_hd__buf_1
cload_q q 0 20f
xload_perr perr 0 0 vbench vbench perr_out sky130_fd_sc_hd__buf_1
cload_perr perr 0 20f

* stored pattern
* a checkerboard down the column, so word 4 holds 0 with x0 and x2 low
.ic v(xe0.xc0.x0)=0 v(xe0.xc0.x1)={vdd} v(xe0.xc0.x2)=0 v(xe0.xc0.x3)={vdd}
.ic v(xe0.xc1.x0)={vdd} v(xe0.xc1.x1)=0 v(xe0.xc1.x2)={vdd} v(xe0.xc1.x3)=0
.ic v(xe0.xc2.x0)=0 v(xe0.xc2.x1)={vdd} v(xe0.xc2.x2)=0 v(xe0.xc2.x3)={vdd}
.ic v(xe0.xc3.x0)={vdd} v(xe0.xc3.x1)=0 v(xe0.xc3.x2)={vdd} v(xe0.xc3.x3)=0
.ic v(xe0.xc4.x0)=0 v(xe0.xc4.x1)={vdd} v(xe0.xc4.x2)=0 v(xe0.xc4.x3)={vdd}
.ic v(xe0.xc5.x0)={vdd} v(xe0.xc5.x1)=0 v(xe0.xc5.x2)={vdd} v(xe0.xc5.x3)=0
.ic v(xe0.xc6.x0)=0 v(xe0.xc6.x1)={vdd} v(xe0.xc6.x2)=0 v(xe0.xc6.x3)={vdd}
.ic v(xe0.xc7.x0)={vdd} v(xe0.xc7.x1)=0 v(xe0.xc7.x2)={vdd} v(xe0.xc7.x3)=0
.ic v(xe1.xc0.x0)=0 v(xe1.xc0.x1)={vdd} v(xe1.xc0.x2)=0 v(xe1.xc0.x3)={vdd}
.ic v(xe1.xc1.x0)={vdd} v(xe1.xc1.x1)=0 v(xe1.xc1.x2)={vdd} v(xe1.xc1.x3)=0
.ic v(xe1.xc2.x0)=0 v(xe1.xc2.x1)={vdd} v(xe1.xc2.x2)=0 v(xe1.xc2.x3)={vdd}
.ic v(xe1.xc3.x0)={vdd} v(xe1.xc3.x1)=0 v(xe1.xc3.x2)={vdd} v(xe1.xc3.x3)=0
.ic v(xe1.xc4.x0)=0 v(xe1.xc4.x1)={vdd} v(xe1.xc4.x2)=0 v(xe1.xc4.x3)={vdd}
.ic v(xe1.xc5.x0)={vdd} v(xe1.xc5.x1)=0 v(xe1.xc5.x2)={vdd} v(xe1.xc5.x3)=0
.ic v(xe1.xc6.x0)=0 v(xe1.xc6.x1)={vdd} v(xe1.xc6.x2)=0 v(xe1.xc6.x3)={vdd}
.ic v(xe1.xc7.x0)={vdd} v(xe1.xc7.x1)=0 v(xe1.xc7.x2)={vdd} v(xe1.xc7.x3)=0

* two-node strike on group a of xc4, the least loaded cell, at 25 ns with the wordlines off
* x0 is pulled up and x1 down together, which turns on x3's NMOS and x2's PMOS in group b
ix0 0 xe0.xc4.x0 exp(0 {peak} 25n 10p 25n 200p)
ix1 0 xe0.xc4.x1 exp(0 {-peak} 25n 10p 25n 200p)

.save v(clk) v(vbench) v(q) v(perr) v(xe0.xc4.x0) v(xe0.xc4.x1) v(xe0.xc4.x2) v(xe0.xc4.x3)

.control
set num_threads=1
tran 20p 50n 0 50p
let supply = v(vbench)[0]
let half = supply / 2

* reads late in the cycle, before and after the strike
meas tran q_before find v(q) at=28n
meas tran perr_before find v(perr) at=28n
meas tran q_after find v(q) at=48n
meas tran perr_after find v(perr) at=48n
meas tran x0_after find v(xe0.xc4.x0) at=48n
meas tran x2_after find v(xe0.xc4.x2) at=48n

let upset = 0
if (x0_after > half) & (x2_after > half)
  let upset = 1
end
let perr_detected = 0
if (perr_before < half) & (q_before < half) & (perr_after > half)
  let perr_detected = 1
end
if upset < 1
  echo "the strike did not upset the cell, so parity was not tried"
  let perr_detected = 0
end
if (perr_before > half) | (q_before > half)
  echo "the read before the strike was wrong"
end
echo "upset = $&upset"
echo "perr_detected = $&perr_detected"
.endc
.end
