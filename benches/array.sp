Pegrise whole-array checkerboard, macro
.include ../spice/macro.spice

* KLU, and bypass of devices whose terminals have not moved (bench notes, Cost)
.option method=gear klu bypass=1

* supplies
vsup vdd 0 {vdd}
rarray vddar vdd 1m
vbench vbench 0 {vdd}

xdut clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 perr pd ret0 ret1 rst_n ready vdd vddar 0 macro

* inputs, 100 ps edges through the kit's buffer
* Reset is released 5 ns before the first edge, and the synchronizer and the four wake-up steps
* are over by edge 8. Word 5 is read on edge 8 while it still holds its preset value, whose parity
* bit is wrong. Word w is then written on edge 9 + 2w with D[b] = (w + b) mod 2 and read back on
* the next edge. The clock stops after the last read, and A and D hold their last levels, for the
* idle current.
vclk_src clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 41)
vrst_n_src rst_n_src 0 pwl(0 0 5n 0 5.1n {vdd})
vpd_src pd_src 0 0
vret_src ret_src 0 {vdd}
vwe_src we_src 0 pulse(0 {vdd} 170.5n 100p 100p 19.9n 40n 16)
va0_src a0_src 0 pwl(0 0 150.5n 0 150.6n {vdd} 170.5n {vdd} 170.6n 0 210.5n 0 210.6n {vdd}
+ 250.5n {vdd} 250.6n 0 290.5n 0 290.6n {vdd} 330.5n {vdd} 330.6n 0 370.5n 0 370.6n {vdd}
+ 410.5n {vdd} 410.6n 0 450.5n 0 450.6n {vdd} 490.5n {vdd} 490.6n 0 530.5n 0 530.6n {vdd}
+ 570.5n {vdd} 570.6n 0 610.5n 0 610.6n {vdd} 650.5n {vdd} 650.6n 0 690.5n 0 690.6n {vdd}
+ 730.5n {vdd} 730.6n 0 770.5n 0 770.6n {vdd})
va1_src a1_src 0 pwl(0 0 250.5n 0 250.6n {vdd} 330.5n {vdd} 330.6n 0 410.5n 0 410.6n {vdd}
+ 490.5n {vdd} 490.6n 0 570.5n 0 570.6n {vdd} 650.5n {vdd} 650.6n 0 730.5n 0 730.6n {vdd})
va2_src a2_src 0 pwl(0 0 150.5n 0 150.6n {vdd} 170.5n {vdd} 170.6n 0 330.5n 0 330.6n {vdd}
+ 490.5n {vdd} 490.6n 0 650.5n 0 650.6n {vdd})
va3_src a3_src 0 pwl(0 0 490.5n 0 490.6n {vdd})
vd_odd_src d_odd_src 0 pulse(0 {vdd} 170.5n 100p 100p 39.9n 80n 8)
vd_even_src d_even_src 0 pwl(0 0 210.5n 0 210.6n {vdd} 250.5n {vdd} 250.6n 0 290.5n 0
+ 290.6n {vdd} 330.5n {vdd} 330.6n 0 370.5n 0 370.6n {vdd} 410.5n {vdd} 410.6n 0 450.5n 0
+ 450.6n {vdd} 490.5n {vdd} 490.6n 0 530.5n 0 530.6n {vdd} 570.5n {vdd} 570.6n 0 610.5n 0
+ 610.6n {vdd} 650.5n {vdd} 650.6n 0 690.5n 0 690.6n {vdd} 730.5n {vdd} 730.6n 0 770.5n 0
+ 770.6n {vdd})

xdrv_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xdrv_rst_n rst_n_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xdrv_pd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xdrv_ret0 ret_src 0 0 vbench vbench ret0 sky130_fd_sc_hd__buf_2
xdrv_ret1 ret_src 0 0 vbench vbench ret1 sky130_fd_sc_hd__buf_2
xdrv_we we_src 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xdrv_a0 a0_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xdrv_a1 a1_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xdrv_a2 a2_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xdrv_a3 a3_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xdrv_d0 d_even_src 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
xdrv_d1 d_odd_src 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xdrv_d2 d_even_src 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xdrv_d3 d_odd_src 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
xdrv_d4 d_even_src 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
xdrv_d5 d_odd_src 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
xdrv_d6 d_even_src 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
xdrv_d7 d_odd_src 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
xdrv_d8 d_even_src 0 0 vbench vbench d8 sky130_fd_sc_hd__buf_2
xdrv_d9 d_odd_src 0 0 vbench vbench d9 sky130_fd_sc_hd__buf_2
xdrv_d10 d_even_src 0 0 vbench vbench d10 sky130_fd_sc_hd__buf_2
xdrv_d11 d_odd_src 0 0 vbench vbench d11 sky130_fd_sc_hd__buf_2
xdrv_d12 d_even_src 0 0 vbench vbench d12 sky130_fd_sc_hd__buf_2
xdrv_d13 d_odd_src 0 0 vbench vbench d13 sky130_fd_sc_hd__buf_2
xdrv_d14 d_even_src 0 0 vbench vbench d14 sky130_fd_sc_hd__buf_2
xdrv_d15 d_odd_src 0 0 vbench vbench d15 sky130_fd_sc_hd__buf_2

* output loads
xload_q0 q0 0 0 vbench vbench q0_out sky130_fd_sc_hd__buf_1
xload_q1 q1 0 0 vbench vbench q1_out sky130_fd_sc_hd__buf_1
xload_q2 q2 0 0 vbench vbench q2_out sky130_fd_sc_hd__buf_1
xload_q3 q3 0 0 vbench vbench q3_out sky130_fd_sc_hd__buf_1
xload_q4 q4 0 0 vbench vbench q4_out sky130_fd_sc_hd__buf_1
xload_q5 q5 0 0 vbench vbench q5_out sky130_fd_sc_hd__buf_1
xload_q6 q6 0 0 vbench vbench q6_out sky130_fd_sc_hd__buf_1
xload_q7 q7 0 0 vbench vbench q7_out sky130_fd_sc_hd__buf_1
xload_q8 q8 0 0 vbench vbench q8_out sky130_fd_sc_hd__buf_1
xload_q9 q9 0 0 vbench vbench q9_out sky130_fd_sc_hd__buf_1
xload_q10 q10 0 0 vbench vbench q10_out sky130_fd_sc_hd__buf_1
xload_q11 q11 0 0 vbench vbench q11_out sky130_fd_sc_hd__buf_1
xload_q12 q12 0 0 vbench vbench q12_out sky130_fd_sc_hd__buf_1
xload_q13 q13 0 0 vbench vbench q13_out sky130_fd_sc_hd__buf_1
xload_q14 q14 0 0 vbench vbench q14_out sky130_fd_sc_hd__buf_1
xload_q15 q15 0 0 vbench vbench q15_out sky130_fd_sc_hd__buf_1
xload_perr perr 0 0 vbench vbench perr_out sky130_fd_sc_hd__buf_1
xload_ready ready 0 0 vbench vbench ready_out sky130_fd_sc_hd__buf_1
cload_q0 q0 0 20f
cload_q1 q1 0 20f
cload_q2 q2 0 20f
cload_q3 q3 0 20f
cload_q4 q4 0 20f
cload_q5 q5 0 20f
cload_q6 q6 0 20f
cload_q7 q7 0 20f
cload_q8 q8 0 20f
cload_q9 q9 0 20f
cload_q10 q10 0 20f
cload_q11 q11 0 20f
cload_q12 q12 0 20f
cload_q13 q13 0 20f
cload_q14 q14 0 20f
cload_q15 q15 0 20f
cload_perr perr 0 20f
cload_ready ready 0 20f

* stored pattern at the start
* Every cell holds the complement of the bit it will be written, the parity column too, with the
* array rails up and the periphery rail down, as after a long power-down at full array supply.
.ic v(xdut.vdda0)={vdd} v(xdut.vdda1)={vdd} v(xdut.vddp)=0
.include ../build/states/complement.spice

.control
set num_threads=1
save v(clk) v(ready) v(vbench) v(perr) i(vsup)
let bit = 0
while bit < 16
  set q = "q{$&bit}"
  save v($q)
  let bit = bit + 1
end
let word = 0
while word < 16
  let element = floor(word / 8)
  let cell = word - 8 * element
  let bit = 0
  while bit < 17
    set node = "xdut.xarr.xcol{$&bit}.xe{$&element}.xc{$&cell}"
    save v({$node}_x0) v({$node}_x2)
    let bit = bit + 1
  end
  let word = word + 1
end

* a 1 ns step limit, as in the march and wakeup decks (bench notes, Cost)
tran 20p 890n 0 1n uic
let ended = time[length(time) - 1]
let supply = v(vbench)[0]
let half = supply / 2
let ready_at_first = -1e9
meas tran ready_at_first find v(ready) at=169n

* preset read, PERR sampled with Q 18 ns after the edge
let perr_detected = 0
let sample = -1e9
meas tran sample find v(perr) at=188n
if sample < -1e8
  echo "PERR of the preset read was not sampled"
end
if sample > half
  let perr_detected = 1
end

* reads of the written words, Q and PERR sampled 18 ns after each read edge
let read_errors = 0
let perr_false_alarms = 0
let word = 0
while word < 16
  let at = 10n + (10 + 2 * word) * 20n + 18n
  let sample = -1e9
  meas tran sample find v(perr) at=$&at
  if sample < -1e8
    echo "PERR of word $&word was not sampled"
  end
  if (sample < -1e8) | (sample > half)
    let perr_false_alarms = perr_false_alarms + 1
  end
  let bit = 0
  while bit < 16
    set q = "q{$&bit}"
    let expected = (word + bit) - 2 * floor((word + bit) / 2)
    let sample = -1e9
    meas tran sample find v($q) at=$&at
    if sample < -1e8
      echo "$q of word $&word was not sampled"
      let read_errors = read_errors + 1
    else
      if (sample > half) <> expected
        let read_errors = read_errors + 1
      end
    end
    let bit = bit + 1
  end
  let word = word + 1
end

* stored pattern at the end, x0 and x2 of every cell, the parity column holding 0
let state_errors = 0
let last = length(v(clk)) - 1
let word = 0
while word < 16
  let element = floor(word / 8)
  let cell = word - 8 * element
  let bit = 0
  while bit < 17
    set node = "xdut.xarr.xcol{$&bit}.xe{$&element}.xc{$&cell}"
    let expected = (word + bit) - 2 * floor((word + bit) / 2)
    if bit = 16
      let expected = 0
    end
    let level = -1e9
    let level = v({$node}_x0)[last]
    let other = -1e9
    let other = v({$node}_x2)[last]
    if (level < -1e8) | (other < -1e8)
      echo "$node was not read"
      let state_errors = state_errors + 2
    else
      let state_errors = state_errors + ((level gt half) ne expected) + ((other gt half) ne expected)
    end
    let bit = bit + 1
  end
  let word = word + 1
end

let errors = read_errors + state_errors
if ready_at_first < half
  echo "READY was low at the first access"
  let errors = errors + 256
  let perr_detected = 0
  let perr_false_alarms = 16
end

* supply power over the 32 pattern cycles, idle current with the clock stopped
let supply_avg = 1e9
meas tran supply_avg avg i(vsup) from=190n to=830n
let power_mw = -supply_avg * supply * 1e3
let idle_avg = 1e9
meas tran idle_avg avg i(vsup) from=870n to=890n
let idle_ua = -idle_avg * 1e6
if (supply_avg > 1e8) | (idle_avg > 1e8)
  echo "the supply current was not measured"
  let power_mw = 1000
  let idle_ua = 1000
end
if ended < 889n
  echo "the run stopped at $&ended s"
  let errors = errors + 256
  let perr_detected = 0
  let perr_false_alarms = 16
  let power_mw = 1000
  let idle_ua = 1000
end

echo "read_errors = $&read_errors"
echo "state_errors = $&state_errors"
echo "errors = $&errors"
echo "power_mw = $&power_mw"
echo "idle_ua = $&idle_ua"
echo "perr_detected = $&perr_detected"
echo "perr_false_alarms = $&perr_false_alarms"
.endc
.end
