* clamp cuts at time at against RET as driven at the end of the run
meas tran cut0 find v(xdut.clamp_b0) at=$&at
meas tran cut1 find v(xdut.clamp_b1) at=$&at
let cut_supply = v(vbench)[0]
let cut_last = length(v(ret0)) - 1
let off0 = v(ret0)[cut_last] lt cut_supply / 2
let off1 = v(ret1)[cut_last] lt cut_supply / 2
let cut_wrong = ((cut0 gt cut_supply / 2) ne off0) + ((cut1 gt cut_supply / 2) ne off1)
if cut_wrong > 0
  echo "the clamp cuts at the balance do not follow RET"
  let standby_ua = 1000
  echo "standby_ua = 1000"
end
