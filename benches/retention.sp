Pegrise retention current and data-retention limit, macro in power-down
.include ../spice/macro.spice

* A shunt of 1e15 ohm on every node keeps the transients from crawling under a gmin of 1e-15 S.
* KLU, and bypass of devices whose terminals have not moved (bench notes, Cost)
.option method=gear gmin=1e-15 rshunt=1e+15 klu bypass=1

* supplies
vsup vdd 0 {vdd}
vsupa vddar 0 {vdd}
vbench vbench 0 {vdd}

* macro
xdut clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6
+ q7 q8 q9 q10 q11 q12 q13 q14 q15 perr pd ret0 ret1 rst_n ready vdd vddar 0 macro

* inputs held in power-down through the kit's buffer
* With both banks kept, reset holds the sequencer in power-down with RET = 11 throughout. With a bank
* off, reset is released at 5 ns and the clock gives four edges from 10 ns, so that the macro wakes on
* the third (PD low) and powers down on the fourth, which takes RET; the clock then stops.
.param prologue={1-ret_bank0*ret_bank1}
vclk_src clk_src 0 pulse(0 {vdd*prologue} 10n 100p 100p 9.9n 20n 4)
xdrv_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
va0_src a0_src 0 0
xdrv_a0 a0_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
va1_src a1_src 0 0
xdrv_a1 a1_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
va2_src a2_src 0 0
xdrv_a2 a2_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
va3_src a3_src 0 0
xdrv_a3 a3_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
vwe_src we_src 0 0
xdrv_we we_src 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
vpd_src pd_src 0 pwl(0 {vdd} 40.5n {vdd} 40.6n {vdd*(1-prologue)} 60.5n {vdd*(1-prologue)} 60.6n {vdd})
xdrv_pd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
vret0_src ret0_src 0 {vdd*ret_bank0}
xdrv_ret0 ret0_src 0 0 vbench vbench ret0 sky130_fd_sc_hd__buf_2
vret1_src ret1_src 0 {vdd*ret_bank1}
xdrv_ret1 ret1_src 0 0 vbench vbench ret1 sky130_fd_sc_hd__buf_2
vrst_n_src rst_n_src 0 pwl(0 0 5n 0 5.1n {vdd*prologue})
xdrv_rst_n rst_n_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
vd0_src d0_src 0 0
xdrv_d0 d0_src 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
vd1_src d1_src 0 0
xdrv_d1 d1_src 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
vd2_src d2_src 0 0
xdrv_d2 d2_src 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
vd3_src d3_src 0 0
xdrv_d3 d3_src 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
vd4_src d4_src 0 0
xdrv_d4 d4_src 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
vd5_src d5_src 0 0
xdrv_d5 d5_src 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
vd6_src d6_src 0 0
xdrv_d6 d6_src 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
vd7_src d7_src 0 0
xdrv_d7 d7_src 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
vd8_src d8_src 0 0
xdrv_d8 d8_src 0 0 vbench vbench d8 sky130_fd_sc_hd__buf_2
vd9_src d9_src 0 0
xdrv_d9 d9_src 0 0 vbench vbench d9 sky130_fd_sc_hd__buf_2
vd10_src d10_src 0 0
xdrv_d10 d10_src 0 0 vbench vbench d10 sky130_fd_sc_hd__buf_2
vd11_src d11_src 0 0
xdrv_d11 d11_src 0 0 vbench vbench d11 sky130_fd_sc_hd__buf_2
vd12_src d12_src 0 0
xdrv_d12 d12_src 0 0 vbench vbench d12 sky130_fd_sc_hd__buf_2
vd13_src d13_src 0 0
xdrv_d13 d13_src 0 0 vbench vbench d13 sky130_fd_sc_hd__buf_2
vd14_src d14_src 0 0
xdrv_d14 d14_src 0 0 vbench vbench d14 sky130_fd_sc_hd__buf_2
vd15_src d15_src 0 0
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

* stored pattern
.include ../build/states/checkerboard_retained.spice

* rail stepping source for the retention limit, left out through 1e18 ohm until the sweep gives it its
* steps
vstep step 0 pwl(0 {retention_start})
rstep0 step xdut.vdda0 1e+18
rstep1 step xdut.vdda1 1e+18

.save v(xdut.vdda0) v(xdut.vdda1) v(xdut.vddp) v(ret0) v(ret1) v(vbench) i(vsup) i(vsupa) i(vbalance)
.save v(xdut.clamp_b0) v(xdut.clamp_b1)

.control
set num_threads=1

* stored pattern and array columns
set columns = 17
set complement = 0

* stepped rail: one level 25 mV under the settled rail, then 25 mV steps from 0.2 V, the row's bar, to
* 0.25 V under it, each held for 2 ms, because a high node takes about 1.5 ms to follow the rail at
* -40 C, and restored for 2 ms before the read. A cell that holds 0.2 V under the rail is taken to hold
* at the shallower levels too, which are left to make retention-limit; a run that loses a cell at 0.2 V
* reads a margin of 0.025 V, under the bar.
set sweep = 1
set sweep_step = 0.025
set sweep_from = 0.2
set sweep_depth = 0.25
set sweep_lead = 20e-6
set sweep_ramp = 20e-6
set sweep_dwell = 2e-3
set sweep_restore = 2e-3

* settled rail from the balance, or from the free rail for the records that compare the two
set free_rail = 0

.include cells.ctl

if $free_rail > 0
  .include free_rail.ctl
else
  set balance_current = "i(vsupa)"
  set balance_lost
  .include balance.ctl
  let vdda_v = balance_v
  let current_ua = balance_header * 1e6
  let hold_errors = balance_lost
  let periphery_ua = 1000
  let vddp_v = -1e9
  let valid = 1
  if balance_v < 0
    let current_ua = 1000
    let valid = 0
  else
    let at = balance_late[balance_at]
    meas tran periphery_now find i(vsup) at=$&at
    meas tran vddp_v find v(xdut.vddp) at=$&at
    meas tran vdda0_v find v(xdut.vdda0) at=$&at
    meas tran vdda1_v find v(xdut.vdda1) at=$&at
    let periphery_ua = -periphery_now * 1e6
    echo "vdda0_v = $&vdda0_v"
    echo "vdda1_v = $&vdda1_v"
  end
  echo "balance_settle_pa = $&balance_settle_pa"
end
if hold_errors > 0
  echo "the power-down state did not hold the retained pattern"
  let current_ua = 1000
  let valid = 0
end
let standby_ua = current_ua + periphery_ua
echo "hold_errors = $&hold_errors"
echo "vdda_v = $&vdda_v"
echo "vddp_v = $&vddp_v"
echo "periphery_ua = $&periphery_ua"
echo "current_ua = $&current_ua"
echo "standby_ua = $&standby_ua"
set first_vdda = "$&vdda_v"
set first_valid = "$&valid"

* banks kept, from RET as driven at the end of the run
set stepped = $sweep
let supply = v(vbench)[0]
let last = length(v(ret0)) - 1
let banks_kept = (v(ret0)[last] gt supply / 2) + (v(ret1)[last] gt supply / 2)
set banks_kept = "$&banks_kept"
echo "banks_kept = $banks_kept"

* With a bank off, the standby current with both kept, from a second balance on the same deck, for
* the ratio; the rail is then not stepped, because the locked rows judge retention with both kept.
* a bank that RET switches off must still have its clamp cut at the balance
if ($banks_kept < 2) & ($free_rail < 1)
  if balance_v > 0
    let at = balance_late[balance_at]
    .include clamp_cut.ctl
  end
end
if $banks_kept < 2
  set standby_off_ua = "$&standby_ua"
  let standby_kept_ua = 1000
  if $free_rail < 1
    alterparam ret_bank0 = 1
    alterparam ret_bank1 = 1
    set balance_reload
    unset balance_lost
    .include balance.ctl
    if balance_v > 0
      let at = balance_late[balance_at]
      meas tran periphery_kept find i(vsup) at=$&at
      let standby_kept_ua = (balance_header - periphery_kept) * 1e6
    end
  end
  let standby_ratio = $standby_off_ua / standby_kept_ua
  echo "standby_kept_ua = $&standby_kept_ua"
  echo "standby_ratio = $&standby_ratio"
  set stepped = 0
end

* retention limit, in a later transient from the same start at the settled rail
if $stepped > 0
  let margin_v = -1
  let limit_v = -1
  let first_loss_v = 0
  let lost_at_first_loss = 0
  if $first_valid > 0
    set sweep_top = $first_vdda
    alterparam retention_start = $first_vdda
    reset
    .include sweep.ctl
    let vdda_v = $first_vdda
    let margin_v = vdda_v - limit_v
    if limit_v < 0
      echo "cells were lost at the first level, 25 mV under the settled rail"
      let margin_v = -1
    end
    if losing < 1
      echo "no cell was lost down to $sweep_depth V under the settled rail, so the margin is a bound from below"
    end
    if unread > 0
      echo "some levels of the sweep were not read"
      let margin_v = -1
    end
  else
    echo "the rail was not stepped"
  end
  echo "limit_v = $&limit_v"
  echo "first_loss_v = $&first_loss_v"
  echo "lost_at_first_loss = $&lost_at_first_loss"
  echo "margin_v = $&margin_v"
end
.endc
.end
