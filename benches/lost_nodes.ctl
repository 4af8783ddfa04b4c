* storage nodes on the wrong side of half the array rail, over the run
let lost_half = v(xdut.vdda) / 2
let lost = 0 * lost_half
foreach name $cells_high
  let lost = lost + (v($name) lt lost_half)
end
foreach name $cells_low
  let lost = lost + (v($name) gt lost_half)
end
