Pegrise wake-up from power-down, macro
.include ../spice/macro.spice

* KLU, and bypass of devices whose terminals have not moved (bench notes, Cost)
.option method=gear gmin=1e-15 rshunt=1e+15 klu bypass=1

* supplies
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd_mid 1
lsup vdd_mid vdd 1n
rarray vddar vdd 1m
vbench vbench 0 {vdd}

* macro
xdut clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6
+ q7 q8 q9 q10 q11 q12 q13 q14 q15 perr pd ret0 ret1 rst_n ready vdd vddar 0 macro

* inputs through the kit's buffer, 100 ps edges, launched 0.5 ns after the clock edge before
* RST_N rises at 5 ns, the 50 MHz clock rises from 10 ns, and the reset synchronizer lets go on edge 1.
* PD falls 0.5 ns after edge 1, word 6 is read on edge 6, word 9 written with its complement on edge 7
* and read on edge 8; the run ends 1 ns before edge 9, after that read is sampled at 188 ns. The
* stimulus waits while the balance passes run: its delay as read is 1 s, and the wake-up sets it to 0.
.param stimulus_delay=1
vclk_src clk_src 0 pulse(0 {vdd} {stimulus_delay+1e-08} 100p 100p 9.9n 20n 9)
xdrv_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
va0_src a0_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd}) td={stimulus_delay}
xdrv_a0 a0_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
va1_src a1_src 0 pwl(0 0 1.105e-07 0 1.106e-07 {vdd} 1.305e-07 {vdd} 1.306e-07 0) td={stimulus_delay}
xdrv_a1 a1_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
va2_src a2_src 0 pwl(0 0 1.105e-07 0 1.106e-07 {vdd} 1.305e-07 {vdd} 1.306e-07 0) td={stimulus_delay}
xdrv_a2 a2_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
va3_src a3_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd}) td={stimulus_delay}
xdrv_a3 a3_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
vwe_src we_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd} 1.505e-07 {vdd} 1.506e-07 0) td={stimulus_delay}
xdrv_we we_src 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
vpd_src pd_src 0 pwl(0 {vdd} 3.05e-08 {vdd} 3.06e-08 0) td={stimulus_delay}
xdrv_pd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
vret0_src ret0_src 0 {vdd*ret_bank0}
xdrv_ret0 ret0_src 0 0 vbench vbench ret0 sky130_fd_sc_hd__buf_2
vret1_src ret1_src 0 {vdd*ret_bank1}
xdrv_ret1 ret1_src 0 0 vbench vbench ret1 sky130_fd_sc_hd__buf_2
vrst_n_src rst_n_src 0 pwl(0 0 5e-09 0 5.1e-09 {vdd}) td={stimulus_delay}
xdrv_rst_n rst_n_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
vd0_src d0_src 0 0
xdrv_d0 d0_src 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
vd1_src d1_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd}) td={stimulus_delay}
xdrv_d1 d1_src 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
vd2_src d2_src 0 0
xdrv_d2 d2_src 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
vd3_src d3_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd}) td={stimulus_delay}
xdrv_d3 d3_src 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
vd4_src d4_src 0 0
xdrv_d4 d4_src 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
vd5_src d5_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd}) td={stimulus_delay}
xdrv_d5 d5_src 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
vd6_src d6_src 0 0
xdrv_d6 d6_src 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
vd7_src d7_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd}) td={stimulus_delay}
xdrv_d7 d7_src 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
vd8_src d8_src 0 0
xdrv_d8 d8_src 0 0 vbench vbench d8 sky130_fd_sc_hd__buf_2
vd9_src d9_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd}) td={stimulus_delay}
xdrv_d9 d9_src 0 0 vbench vbench d9 sky130_fd_sc_hd__buf_2
vd10_src d10_src 0 0
xdrv_d10 d10_src 0 0 vbench vbench d10 sky130_fd_sc_hd__buf_2
vd11_src d11_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd}) td={stimulus_delay}
xdrv_d11 d11_src 0 0 vbench vbench d11 sky130_fd_sc_hd__buf_2
vd12_src d12_src 0 0
xdrv_d12 d12_src 0 0 vbench vbench d12 sky130_fd_sc_hd__buf_2
vd13_src d13_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd}) td={stimulus_delay}
xdrv_d13 d13_src 0 0 vbench vbench d13 sky130_fd_sc_hd__buf_2
vd14_src d14_src 0 0
xdrv_d14 d14_src 0 0 vbench vbench d14 sky130_fd_sc_hd__buf_2
vd15_src d15_src 0 pwl(0 0 1.305e-07 0 1.306e-07 {vdd}) td={stimulus_delay}
xdrv_d15 d15_src 0 0 vbench vbench d15 sky130_fd_sc_hd__buf_2
* output loads
xload_q0 q0 0 0 vbench vbench q0_out sky130_fd_sc_hd__buf_1
cload_q0 q0 0 20f
xload_q1 q1 0 0 vbench vbench q1_out sky130_fd_sc_hd__buf_1
cload_q1 q1 0 20f
xload_q2 q2 0 0 vbench vbench q2_out sky130_fd_sc_hd__buf_1
cload_q2 q2 0 20f
xload_q3 q3 0 0 vbench vbench q3_out sky130_fd_sc_hd__buf_1
cload_q3 q3 0 20f
xload_q4 q4 0 0 vbench vbench q4_out sky130_fd_sc_hd__buf_1
cload_q4 q4 0 20f
xload_q5 q5 0 0 vbench vbench q5_out sky130_fd_sc_hd__buf_1
cload_q5 q5 0 20f
xload_q6 q6 0 0 vbench vbench q6_out sky130_fd_sc_hd__buf_1
cload_q6 q6 0 20f
xload_q7 q7 0 0 vbench vbench q7_out sky130_fd_sc_hd__buf_1
cload_q7 q7 0 20f
xload_q8 q8 0 0 vbench vbench q8_out sky130_fd_sc_hd__buf_1
cload_q8 q8 0 20f
xload_q9 q9 0 0 vbench vbench q9_out sky130_fd_sc_hd__buf_1
cload_q9 q9 0 20f
xload_q10 q10 0 0 vbench vbench q10_out sky130_fd_sc_hd__buf_1
cload_q10 q10 0 20f
xload_q11 q11 0 0 vbench vbench q11_out sky130_fd_sc_hd__buf_1
cload_q11 q11 0 20f
xload_q12 q12 0 0 vbench vbench q12_out sky130_fd_sc_hd__buf_1
cload_q12 q12 0 20f
xload_q13 q13 0 0 vbench vbench q13_out sky130_fd_sc_hd__buf_1
cload_q13 q13 0 20f
xload_q14 q14 0 0 vbench vbench q14_out sky130_fd_sc_hd__buf_1
cload_q14 q14 0 20f
xload_q15 q15 0 0 vbench vbench q15_out sky130_fd_sc_hd__buf_1
cload_q15 q15 0 20f
xload_perr perr 0 0 vbench vbench perr_out sky130_fd_sc_hd__buf_1
cload_perr perr 0 20f
xload_ready ready 0 0 vbench vbench ready_out sky130_fd_sc_hd__buf_1
cload_ready ready 0 20f

.include power_down.spice
* A bank that is off is held at ground through the balance passes and let go for the wake-up,
* because its rail floating up from ground on its clamp made the passes at -40 C four times as long.
rpark0 xdut.vdda0 0 {ret_bank0 > 0.5 ? 1e18 : 10}
rpark1 xdut.vdda1 0 {ret_bank1 > 0.5 ? 1e18 : 10}
* the supply behind the bench's 1 ohm and 1 nH starts at VDD
.ic v(vdd)={vdd} v(vdd_mid)={vdd}

* stored pattern
.include ../build/states/checkerboard_retained.spice

.save v(clk) v(ready) v(vbench) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(perr) v(xdut.vdda0) v(xdut.vdda1) v(xdut.vddp)
+ v(ret0) v(ret1) v(vdd) i(vsup) i(vbalance)

.control
set num_threads=1

* stored pattern and array columns
set columns = 17
set complement = 0
.include cells.ctl

* retention level on a forced rail, with the stimulus held back
.include balance.ctl
set start_v = "$&balance_v"
echo "retention_start_v = $start_v"

if $start_v > 0
  alterparam retention_start = $start_v
  alterparam stimulus_delay = 0
  reset
  alter rbalance0 = 1e+18
  alter rbalance1 = 1e+18
  alter rpark0 = 1e+18
  alter rpark1 = 1e+18
  save $cells_high $cells_low
  tran 20p 1.89e-07 0 1n uic
  let supply = v(vbench)[0]
  let half = supply / 2
  .include wakeup_checks.ctl
  let data_errors = release_errors + read_errors + state_errors
  echo "release_errors = $&release_errors"
  echo "vdda_release_v = $&vdda_release"
  echo "vddp_release_v = $&vddp_release"
  echo "peak_supply_ma = $&peak_ma"
  echo "droop_mv = $&droop_mv"
  echo "q_low_until_read = $&q_low"
  echo "read_errors = $&read_errors"
  echo "perr_first_read = $&perr_first_read"
  echo "state_errors = $&state_errors"
  echo "cells_between = $&cells_between"
  echo "data_errors = $&data_errors"
  echo "wakeup_ns = $&wakeup_ns"
else
  echo "no retention level was found on the forced rail, so the wake-up was not run"
  echo "cells_between = 1000"
  echo "peak_supply_ma = 1000"
  echo "data_errors = 1000"
  echo "wakeup_ns = 1000"
end
.endc
.end
