* forced-rail balance, a coarse pass and one in eighths of its bracketing pair
* A vector made before a transient stays in the plot before it, so each pass hands on shell variables.
set balance_top = 1.45
set balance_step = 0.1
set balance_pass = 1
set balance_bracket = -1
* The first pass runs on the deck as read, whose parameters are the first pass's, unless balance_reload
* is set after an earlier balance; each reload takes about 8 CPU seconds for the macro.
while $balance_pass < 3
  let reload = ($balance_pass gt 1) | $?balance_reload
  if reload
    alterparam balance_top = $balance_top
    alterparam balance_step = $balance_step
    alterparam retention_start = $balance_top
    reset
  end
  if $?balance_lost
    save $cells_high $cells_low
  end
  tran 1n 0.01054 0 0.0001 uic

  * reads late in each level, because the current jitters by picoamperes for about half a
  * millisecond after each breakpoint
  compose balance_early values 0.0014 0.002705 0.00371 0.004715 0.00572 0.006725 0.00773 0.008735 0.00974
  compose balance_late values 0.0018 0.002905 0.00391 0.004915 0.00592 0.006925 0.00793 0.008935 0.00994
  let level_early = vector(9)
  let level_late = vector(9)
  let level_header = vector(9)
  let level_lost = vector(9)
  if $?balance_lost
    .include lost_nodes.ctl
  end
  let k = 0
  while k < 9
    let at = balance_early[k]
    meas tran early$&k find i(vbalance) at=$&at
    let level_early[k] = -early$&k
    let at = balance_late[k]
    meas tran late$&k find i(vbalance) at=$&at
    let level_late[k] = -late$&k
    if $?balance_current
      meas tran header$&k find $balance_current at=$&at
      let level_header[k] = -header$&k
    end
    if $?balance_lost
      meas tran lost$&k find lost at=$&at
      let level_lost[k] = lost$&k
    end
    let k = k + 1
  end

  * first level whose current is positive while the next one's is not
  let bracket = -1
  let k = 0
  while k < 8
    if (bracket < 0) & (level_late[k] > 0) & (level_late[k + 1] <= 0)
      let bracket = k
    end
    let k = k + 1
  end
  set balance_bracket = "$&bracket"
  if $balance_bracket < 0
    if $balance_pass eq 1
      echo "the delivered current did not cross zero between 1.45 and 0.65 V"
    else
      echo "the delivered current did not cross zero in the second pass"
    end
    break
  end
  if $balance_pass eq 1
    let fine_top = $balance_top - bracket * $balance_step
    set balance_top = "$&fine_top"
    set balance_step = 0.0125
  end
  let next_pass = $balance_pass + 1
  set balance_pass = "$&next_pass"
end

let balance_v = -1
let balance_header = 0
let balance_lost = 0
let balance_settle_pa = 1e6
if $balance_bracket >= 0
  * a straight line through the four levels about the crossing, two on each side, averages the
  * solver's picoampere scatter from level to level at -40 C
  let first = min(max(bracket - 1, 0), 5)
  let fit = level_late[first, first + 3]
  let moved = vecmax(abs(fit - level_early[first, first + 3]))
  let slope = (-1.5 * fit[0] - 0.5 * fit[1] + 0.5 * fit[2] + 1.5 * fit[3]) / 5
  let crossing = -1
  if slope < 0
    let crossing = first + 1.5 - mean(fit) / slope
  end
  * Where the current bends so sharply that the line crosses zero away from the two levels about the
  * crossing, the crossing is read between those two levels instead.
  if (crossing < bracket - 0.5) | (crossing > bracket + 1.5)
    let upper = level_late[bracket]
    let under = level_late[bracket + 1]
    let crossing = bracket + upper / (upper - under)
    echo "the line through four levels missed the pair about the crossing, so it is read between the pair"
  end
  if (crossing < 0) | (crossing > 8)
    echo "the line through the levels about the crossing does not cross zero among them"
  else
    let lower = min(floor(crossing), 7)
    let share = crossing - lower
    let balance_v = $balance_top - crossing * $balance_step
    let balance_header = level_header[lower] + share * (level_header[lower + 1] - level_header[lower])
    let balance_lost = level_lost[lower] + level_lost[lower + 1]
    let balance_at = lower
    let balance_settle_pa = moved * 1e12
    * the two reads of a level must agree within 0.5 pA and 1% of the header's current
    if moved > 5e-13 + 0.01 * abs(balance_header)
      echo "the delivered current had not settled at the levels about the balance"
      let balance_v = -1
    end
  end
end
