* storage nodes on the wrong side of half their bank's rail, over the run, in the banks that RET keeps
let lost_supply = v(vbench)[0]
let lost_kept0 = v(ret0)[length(v(ret0)) - 1] gt lost_supply / 2
let lost_kept1 = v(ret1)[length(v(ret1)) - 1] gt lost_supply / 2
let lost_half = v(xdut.vdda0) / 2
let lost = 0 * lost_half
if lost_kept0 > 0
  foreach name $cells_high0
    let lost = lost + (v($name) lt lost_half)
  end
  foreach name $cells_low0
    let lost = lost + (v($name) gt lost_half)
  end
end
let lost_half = v(xdut.vdda1) / 2
if lost_kept1 > 0
  foreach name $cells_high1
    let lost = lost + (v($name) lt lost_half)
  end
  foreach name $cells_low1
    let lost = lost + (v($name) gt lost_half)
  end
end
