* free rail, left to the clamp from a hand estimate and extrapolated as an exponential approach

* estimate and run length by temperature band
* At -40 C a few picoamperes charge about 20 pF through the clamp with a time constant of 100 to 200 ms,
* so the cold band runs far longer.
compose band_lowest values 50 0 (-273)
compose band_share values 0.556 0.722 0.52
compose band_offset values 0.15 0 0
compose band_run values 8e-3 8e-3 1.5
let start = 0
let first_run = 0
let k = 2
while k >= 0
  if $temp >= band_lowest[k]
    let start = band_share[k] * @vsup[dc] - band_offset[k]
    let first_run = band_run[k]
  end
  let k = k - 1
end
set start = "$&start"
set first_run = "$&first_run"
let settle = first_run * 0.6
set settle_0 = "$&settle"
let settle = first_run * 0.8
set settle_1 = "$&settle"
set settle_2 = $first_run
let first_tmax = first_run / 40
set first_tmax = "$&first_tmax"

alterparam retention_start = $start
reset
alter rbalance0 = 1e18
alter rbalance1 = 1e18
save $cells_high $cells_low
tran 1n $first_run 0 $first_tmax uic

set settle_node = "v(xdut.vdda0)"
.include settling.ctl
let array_now = -1e9
meas tran array_now find i(vsupa) at=$first_run
let periphery_now = -1e9
meas tran periphery_now find i(vsup) at=$first_run
let vddp_v = -1e9
meas tran vddp_v find v(xdut.vddp) at=$first_run
let vdda_v = rail_2
let current_ua = -array_now * 1e6
let periphery_ua = -periphery_now * 1e6
.include lost_nodes.ctl
let hold_errors = lost[length(lost) - 1]
if (array_now < -1e8) | (periphery_now < -1e8)
  echo "the supply currents were not read"
  let current_ua = 1000
end
if rail_settled < 1
  echo "the array rail had not settled within 5 mV"
  let current_ua = 1000
end
let valid = rail_settled
echo "start_v = $start"
echo "vdda_final_v = $&rail_final"
echo "vdda_settle_mv = $&rail_settle_mv"
