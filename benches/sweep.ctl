* rail steps, one step under sweep_top and then from sweep_from to sweep_depth under it
let step = $sweep_step
let ramp = $sweep_ramp
let next = max($sweep_from, 2 * step)
let levels = 2 + floor(($sweep_depth - next) / step + 0.5)
let steps = vector(2 + 8 * levels)
let low_end = vector(levels)
let read = vector(levels)
let steps[1] = $sweep_top
let time = $sweep_lead
let k = 0
while k < levels
  let level = $sweep_top - step
  if k > 0
    let level = $sweep_top - next - (k - 1) * step
  end
  let low_end[k] = time + ramp + $sweep_dwell
  let read[k] = low_end[k] + ramp + $sweep_restore
  let point = 2 + 8 * k
  let steps[point] = time
  let steps[point + 1] = $sweep_top
  let steps[point + 2] = time + ramp
  let steps[point + 3] = level
  let steps[point + 4] = low_end[k]
  let steps[point + 5] = level
  let steps[point + 6] = low_end[k] + ramp
  let steps[point + 7] = $sweep_top
  let time = read[k]
  let k = k + 1
end
let stop = time + ramp
let step_limit = $sweep_dwell / 4
set schedule = $curplot
alter @vstep[pwl] = steps
alter rbalance0 = 1e18
alter rbalance1 = 1e18
alter rstep0 = 10
alter rstep1 = 10
save $cells_high $cells_low
tran 1n $&stop 0 $&step_limit uic
.include lost_nodes.ctl

* the lowest level held before the first read that lost a node
let low_end = {$schedule}.low_end
let read = {$schedule}.read
let limit_v = -1
let losing = 0
let first_loss_v = 0
let lost_at_first_loss = 0
let unread = 0
let k = 0
while k < length(read)
  let at = low_end[k]
  let low$&k = -1e9
  meas tran low$&k find v(xdut.vdda0) at=$&at
  let at = read[k]
  let lost$&k = -1e9
  meas tran lost$&k find lost at=$&at
  if (low$&k < -1e8) | (lost$&k < -1e8)
    let unread = unread + 1
  end
  if losing < 1
    if lost$&k > 0.5
      let losing = 1
      let first_loss_v = low$&k
      let lost_at_first_loss = lost$&k
    else
      let limit_v = low$&k
    end
  end
  let k = k + 1
end
