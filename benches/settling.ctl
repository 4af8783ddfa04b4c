* settling from three equally spaced samples of an exponential approach, within 5 mV
let rail_0 = -1e9
let rail_1 = -1e9
let rail_2 = -1e9
meas tran rail_0 find $settle_node at=$settle_0
meas tran rail_1 find $settle_node at=$settle_1
meas tran rail_2 find $settle_node at=$settle_2
let rail_final = rail_2
let rail_settle_mv = 1000
let first_step = rail_1 - rail_0
let last_step = rail_2 - rail_1
if (rail_0 < -1e8) | (rail_1 < -1e8) | (rail_2 < -1e8)
  echo "$settle_node was not sampled for its settling"
else
  * steps this small are numerical noise, whose ratio means nothing
  if abs(first_step) + abs(last_step) < 0.0005
    let rail_settle_mv = (abs(first_step) + abs(last_step)) * 1e3
  else
    if first_step * last_step > 0
      let ratio = last_step / first_step
      if ratio < 1
        let still_to_go = last_step * ratio / (1 - ratio)
        let rail_final = rail_2 + still_to_go
        let rail_settle_mv = abs(still_to_go) * 1e3
      end
    end
  end
end
let rail_settled = 0
if rail_settle_mv < 5
  let rail_settled = 1
end
