* banks kept, from RET as driven at the end of the run; the first read is of word 6, so bank 0 must be kept
let kept0 = v(ret0)[length(v(ret0)) - 1] gt half
let kept1 = v(ret1)[length(v(ret1)) - 1] gt half
let bank_error = 0
if kept0 < 1
  echo "bank 0 is off, but the first read is of word 6 in bank 0, so the wake-up is not judged"
  let bank_error = 1
end

* every cell of a kept bank at the release, against half its bank's rail then
meas tran vdda_release find v(xdut.vdda0) at=3.05e-08
meas tran vdda1_release find v(xdut.vdda1) at=3.05e-08
let release_errors = 0
let node = 0
if kept0 > 0
  foreach name $cells_high0
    meas tran s$&node find v($name) at=3.05e-08
    let release_errors = release_errors + (s$&node lt vdda_release / 2)
    let node = node + 1
  end
  foreach name $cells_low0
    meas tran s$&node find v($name) at=3.05e-08
    let release_errors = release_errors + (s$&node gt vdda_release / 2)
    let node = node + 1
  end
end
if kept1 > 0
  foreach name $cells_high1
    meas tran s$&node find v($name) at=3.05e-08
    let release_errors = release_errors + (s$&node lt vdda1_release / 2)
    let node = node + 1
  end
  foreach name $cells_low1
    meas tran s$&node find v($name) at=3.05e-08
    let release_errors = release_errors + (s$&node gt vdda1_release / 2)
    let node = node + 1
  end
end

* cells of a bank that was off with a storage node between 20% and 80% of its rail at the first read's
* clock edge, where every powered-up cell must have settled to one state or the other
let cells_between = 0
if kept1 < 1
  meas tran vdda1_first find v(xdut.vdda1) at=1.301e-07
  foreach name $cells_high1 $cells_low1
    meas tran b$&node find v($name) at=1.301e-07
    let cells_between = cells_between + ((b$&node gt 0.2 * vdda1_first) & (b$&node lt 0.8 * vdda1_first))
    let node = node + 1
  end
  if vdda1_first < 0.9 * supply
    echo "the rail of the bank that was off had not come up by the first read"
    let cells_between = 1000
  end
end

* supply from the release to the first read
meas tran vddp_release find v(xdut.vddp) at=3.05e-08
meas tran supply_peak min i(vsup) from=3.05e-08 to=1.3e-07
meas tran vdd_low min v(vdd) from=3.05e-08 to=1.3e-07
let peak_ma = -supply_peak * 1e3
let droop_mv = (supply - vdd_low) * 1e3

* Q low from READY until the first read, and both reads: word 6, then word 9 after its write,
* each with b % 2 on Q[b]
meas tran ready_rise when v(ready)=$&half rise=1 td=3.05e-08
let q_low = 1
let read_errors = 0
let correct = 1
let bit = 0
while bit < 16
  meas tran early_q$&bit max v(q$&bit) from=$&ready_rise to=1.3e-07
  if early_q$&bit > half
    let q_low = 0
  end
  meas tran r0_q$&bit find v(q$&bit) at=1.48e-07
  meas tran r1_q$&bit find v(q$&bit) at=1.88e-07
  if bit % 2
    let wrong = (r0_q$&bit lt half) + (r1_q$&bit lt half)
    let correct = correct * (r0_q$&bit ge half)
  else
    let wrong = (r0_q$&bit gt half) + (r1_q$&bit gt half)
    let correct = correct * (r0_q$&bit le half)
  end
  let read_errors = read_errors + wrong
  let bit = bit + 1
end

* PERR with Q at the first read, low because every retained word has even parity
meas tran perr_first find v(perr) at=1.48e-07
let perr_first_read = perr_first gt half

* wake-up: PD release to the last Q that rises in the first read
let latest = 0
if correct > 0
  let bit = 1
  while bit < 16
    meas tran w_q$&bit when v(q$&bit)=$&half rise=1 td=1.3e-07
    if w_q$&bit > latest
      let latest = w_q$&bit
    end
    let bit = bit + 2
  end
end
let wakeup_ns = (latest - 3.05e-08) * 1e9
if correct < 1
  echo "the first read after release was wrong"
  let wakeup_ns = 1000
end
if bank_error > 0
  let wakeup_ns = 1000
end

* every cell of a kept bank and of word 9 at the end, against half the supply, word 9 holding the
* complement of its data bits
let state_errors = 1000 * bank_error
let last = length(v(clk)) - 1
let word = 0
while word < 16
  let bit = 0
  while bit < $columns
    let stored = ((word + bit) % 2 ne (word eq 9)) * (bit lt 16)
    let element = floor(word / 8)
    let slot = word % 8
    let judged = (word eq 9) | ((element eq 0) & kept0) | ((element eq 1) & kept1)
    foreach node x0 x2
      set name = "xdut.xarr.xcol{$&bit}.xe{$&element}.xc{$&slot}_$node"
      if stored
        let state_errors = state_errors + judged * (v($name)[last] lt half)
      else
        let state_errors = state_errors + judged * (v($name)[last] gt half)
      end
    end
    let bit = bit + 1
  end
  let word = word + 1
end
