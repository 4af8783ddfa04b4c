Pegrise March C-, slice
.include ../spice/slice.spice

* KLU, and bypass of devices whose terminals have not moved (bench notes, Cost)
.option method=gear klu bypass=1

* supplies
vsup vdd 0 {vdd}
rarray vddar vdd 1m
vbench vbench 0 {vdd}

xdut clk a0 a1 a2 a3 we d q perr pd ret0 ret1 rst_n ready vdd vddar 0 slice

* inputs, 100 ps edges through the kit's buffer
* Reset is released 5 ns before the first edge, and the synchronizer and the four wake-up steps
* are over by edge 8, where the march starts. A, WE and D come from scripts/march_stimulus.py,
* written by make build.
vclk_src clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst_n_src rst_n_src 0 pwl(0 0 5n 0 5.1n {vdd})
vpd_src pd_src 0 0
vret0_src ret0_src 0 {vdd}
vret1_src ret1_src 0 {vdd}
.include ../build/stimulus/march.spice

xdrv_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xdrv_rst_n rst_n_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xdrv_pd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xdrv_ret0 ret0_src 0 0 vbench vbench ret0 sky130_fd_sc_hd__buf_2
xdrv_ret1 ret1_src 0 0 vbench vbench ret1 sky130_fd_sc_hd__buf_2
xdrv_a0 a0_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xdrv_a1 a1_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xdrv_a2 a2_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xdrv_a3 a3_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xdrv_we we_src 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xdrv_d d_src 0 0 vbench vbench d sky130_fd_sc_hd__buf_2

* output loads
xload_q q 0 0 vbench vbench q_out sky130_fd_sc_hd__buf_1
cload_q q 0 20f
xload_perr perr 0 0 vbench vbench perr_out sky130_fd_sc_hd__buf_1
cload_perr perr 0 20f
xload_ready ready 0 0 vbench vbench ready_out sky130_fd_sc_hd__buf_1
cload_ready ready 0 20f

.control
set num_threads=1
save v(clk) v(ready) v(vbench) v(q)

* A 1 ns step limit: at 200 ps the limit alone forced 17,000 of the run's 32,000 time points
* through the idle parts, and every edge is still stepped by the error control.
tran 20p 3.39u 0 1n
let ended = time[length(time) - 1]
let supply = v(vbench)[0]
let half = supply / 2
let ready_at_first = -1e9
meas tran ready_at_first find v(ready) at=169n

* reads
* The four read-write elements read on every other edge from edge 24 and the last element on
* every edge from 152. Reads 16, 32, 48 and 64 move Q and are timed from CLK to Q.
let errors = 0
let worst = 0
let moves = 0
let previous = -1
let read = 0
while read < 80
  if read < 64
    let edge = 24 + 2 * read
  else
    let edge = 88 + read
  end
  let start = 10n + edge * 20n
  let at = start + 18n
  let expected = floor(read / 16) - 2 * floor(read / 32)
  let sample = -1e9
  meas tran sample find v(q) at=$&at
  if sample < -1e8
    echo "read $&read was not sampled"
    let errors = errors + 1
  else
    let high = sample gt half
    if high <> expected
      let errors = errors + 1
    end
    if (previous >= 0) & (expected <> previous) & (high = expected)
      let trig_from = start - 1n
      set direction = fall
      if expected > 0
        set direction = rise
      end
      let access = -1e9
      meas tran access trig v(clk) val=$&half rise=1 td=$&trig_from targ v(q) val=$&half $direction=1 td=$&start
      if access < 0
        echo "the access of read $&read was not timed"
        let worst = 1000n
      else
        let access_ns = access * 1e9
        echo "access_{$&read}_q_ns = $&access_ns"
        if access > worst
          let worst = access
        end
      end
      let moves = moves + 1
    end
  end
  let previous = expected
  let read = read + 1
end

if ready_at_first < half
  echo "READY was low at the first access"
  let errors = errors + 80
end
if ended < 3.389u
  echo "the run stopped at $&ended s"
  let errors = errors + 80
end
let worst_ns = worst * 1e9
echo "worst_access_ns = $&worst_ns"
echo "timed_reads = $&moves"
echo "errors = $&errors"
.endc
.end
