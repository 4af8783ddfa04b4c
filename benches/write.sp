Pegrise write margin, both values into word 15 of the full column
.include ../spice/slice.spice

.option method=gear klu

* supplies
* the periphery and array rails come straight from the supply, since the sleep header and
* sequencer play no part in a write
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* periphery, decoder and the full column with the fifteen load columns
xgate clk gate_on 0 0 vdd vdd clki sky130_fd_sc_hd__dlclkp_1
xtim clk clki we lat lat_b wlen pre_b we_i sae vdd 0 timing
xdec a0 a1 a2 a3 lat lat_b wlen wl_clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vdd 0 decoder
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat
+ lat_b d q q_l ready vdd vdd vdd vdd 0 column
xloads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we_i sae lat
+ lat_b ready vdd vdd vdd vdd 0 column_loads
cpre_b pre_b 0 18f
cwe_i we_i 0 18f
csae sae 0 18f
clat lat 0 18f
clat_b lat_b 0 18f
cready ready 0 18f

* input drivers, 100 ps edges through the kit's buffer
* word 15 is addressed throughout, written with 1 on the edge at 10 ns and with 0 at 30 ns
vclk_src clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
xdrv_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vhigh_src high_src 0 {vdd}
xdrv_a0 high_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xdrv_a1 high_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xdrv_a2 high_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xdrv_a3 high_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xdrv_we high_src 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xdrv_gate high_src 0 0 vbench vbench gate_on sky130_fd_sc_hd__buf_2
xdrv_ready high_src 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2
vlow_src low_src 0 0
xdrv_clamp low_src 0 0 vbench vbench wl_clamp sky130_fd_sc_hd__buf_2
vd_src d_src 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0)
xdrv_d d_src 0 0 vbench vbench d sky130_fd_sc_hd__buf_2

* output load
xload_q q 0 0 vbench vbench q_out sky130_fd_sc_hd__buf_1
cload_q q 0 20f

* stored pattern
* word 15 holds 0 before the first write, the other words a checkerboard
.ic v(xcol.xe1.xc7_x0)=0 v(xcol.xe1.xc7_x1)={vdd} v(xcol.xe1.xc7_x2)=0 v(xcol.xe1.xc7_x3)={vdd}
.ic v(xcol.xe1.xc6_x0)={vdd} v(xcol.xe1.xc6_x1)=0 v(xcol.xe1.xc6_x2)={vdd} v(xcol.xe1.xc6_x3)=0
.ic v(xcol.xe1.xc5_x0)=0 v(xcol.xe1.xc5_x1)={vdd} v(xcol.xe1.xc5_x2)=0 v(xcol.xe1.xc5_x3)={vdd}
.ic v(xcol.xe1.xc4_x0)={vdd} v(xcol.xe1.xc4_x1)=0 v(xcol.xe1.xc4_x2)={vdd} v(xcol.xe1.xc4_x3)=0
.ic v(xcol.xe1.xc3_x0)=0 v(xcol.xe1.xc3_x1)={vdd} v(xcol.xe1.xc3_x2)=0 v(xcol.xe1.xc3_x3)={vdd}
.ic v(xcol.xe1.xc2_x0)={vdd} v(xcol.xe1.xc2_x1)=0 v(xcol.xe1.xc2_x2)={vdd} v(xcol.xe1.xc2_x3)=0
.ic v(xcol.xe1.xc1_x0)=0 v(xcol.xe1.xc1_x1)={vdd} v(xcol.xe1.xc1_x2)=0 v(xcol.xe1.xc1_x3)={vdd}
.ic v(xcol.xe1.xc0_x0)={vdd} v(xcol.xe1.xc0_x1)=0 v(xcol.xe1.xc0_x2)={vdd} v(xcol.xe1.xc0_x3)=0
.ic v(xcol.xe0.xc7_x0)=0 v(xcol.xe0.xc7_x1)={vdd} v(xcol.xe0.xc7_x2)=0 v(xcol.xe0.xc7_x3)={vdd}
.ic v(xcol.xe0.xc6_x0)={vdd} v(xcol.xe0.xc6_x1)=0 v(xcol.xe0.xc6_x2)={vdd} v(xcol.xe0.xc6_x3)=0
.ic v(xcol.xe0.xc5_x0)=0 v(xcol.xe0.xc5_x1)={vdd} v(xcol.xe0.xc5_x2)=0 v(xcol.xe0.xc5_x3)={vdd}
.ic v(xcol.xe0.xc4_x0)={vdd} v(xcol.xe0.xc4_x1)=0 v(xcol.xe0.xc4_x2)={vdd} v(xcol.xe0.xc4_x3)=0
.ic v(xcol.xe0.xc3_x0)=0 v(xcol.xe0.xc3_x1)={vdd} v(xcol.xe0.xc3_x2)=0 v(xcol.xe0.xc3_x3)={vdd}
.ic v(xcol.xe0.xc2_x0)={vdd} v(xcol.xe0.xc2_x1)=0 v(xcol.xe0.xc2_x2)={vdd} v(xcol.xe0.xc2_x3)=0
.ic v(xcol.xe0.xc1_x0)=0 v(xcol.xe0.xc1_x1)={vdd} v(xcol.xe0.xc1_x2)=0 v(xcol.xe0.xc1_x3)={vdd}
.ic v(xcol.xe0.xc0_x0)={vdd} v(xcol.xe0.xc0_x1)=0 v(xcol.xe0.xc0_x2)={vdd} v(xcol.xe0.xc0_x3)=0

.save v(clk) v(vbench) v(wl15) v(xcol.xe1.xc7_x0) v(xcol.xe1.xc7_x1) v(xcol.xe1.xc7_x2) v(xcol.xe1.xc7_x3)

.control
set num_threads=1
tran 20p 50n 0 50p
let supply = v(vbench)[0]
let half = supply / 2

* the cell flips once both node pairs have crossed, x0 against x1 and x2 against x3
let pair_a = v(xcol.xe1.xc7_x0) - v(xcol.xe1.xc7_x1)
let pair_b = v(xcol.xe1.xc7_x2) - v(xcol.xe1.xc7_x3)

* a search that finds nothing keeps these values, which fail the row
let rise1 = 0
let fall1 = 0
let flip1_a = 1
let flip1_b = 1
let rise0 = 0
let fall0 = 0
let flip0_a = 1
let flip0_b = 1

* write 1 on the edge at 10 ns
meas tran rise1 when v(wl15)=$&half rise=1 td=9n
meas tran fall1 when v(wl15)=$&half fall=1 td=9n
meas tran flip1_a when pair_a=0 rise=1 td=9n
meas tran flip1_b when pair_b=0 rise=1 td=9n
meas tran held1_a find pair_a at=28n
meas tran held1_b find pair_b at=28n

* write 0 on the edge at 30 ns
meas tran rise0 when v(wl15)=$&half rise=1 td=29n
meas tran fall0 when v(wl15)=$&half fall=1 td=29n
meas tran flip0_a when pair_a=0 fall=1 td=29n
meas tran flip0_b when pair_b=0 fall=1 td=29n
meas tran held0_a find pair_a at=48n
meas tran held0_b find pair_b at=48n

let write_errors = 0
if held1_a < half
  let write_errors = write_errors + 1
end
if held1_b < half
  let write_errors = write_errors + 1
end
if held0_a > -half
  let write_errors = write_errors + 1
end
if held0_b > -half
  let write_errors = write_errors + 1
end

* worst of the two writes
let flip1 = flip1_a
if flip1_b > flip1
  let flip1 = flip1_b
end
let flip0 = flip0_a
if flip0_b > flip0
  let flip0 = flip0_b
end
let flip_1_ns = (flip1 - rise1) * 1e9
let flip_0_ns = (flip0 - rise0) * 1e9
let wordline_1_ns = (fall1 - rise1) * 1e9
let wordline_0_ns = (fall0 - rise0) * 1e9
echo "flip_1_ns = $&flip_1_ns"
echo "flip_0_ns = $&flip_0_ns"
echo "wordline_1_ns = $&wordline_1_ns"
echo "wordline_0_ns = $&wordline_0_ns"

let fraction = 100
let margin = -100
if wordline_1_ns > 0.1
  if wordline_0_ns > 0.1
    let fraction = flip_1_ns / wordline_1_ns
    if flip_0_ns / wordline_0_ns > fraction
      let fraction = flip_0_ns / wordline_0_ns
    end
    let margin = wordline_1_ns - flip_1_ns
    if wordline_0_ns - flip_0_ns < margin
      let margin = wordline_0_ns - flip_0_ns
    end
  end
end
if write_errors > 0
  echo "a write did not leave the cell holding its new value"
  let fraction = 100
  let margin = -100
end
echo "margin_ns = $&margin"
echo "flip_fraction = $&fraction"
echo "write_errors = $&write_errors"
.endc
.end
