Stand-in comparator for the sense offset search, whose offset is the parameter threshold
.param vdd=1.8 threshold=0
.param split=0 common={vdd-0.045}
vbench vbench 0 {vdd}
vbl bl 0 {common+split/2}
vblb blb 0 {common-split/2}
rbl bl 0 1meg
rblb blb 0 1meg
bq q 0 v = {vdd} * u(v(bl) - v(blb) - {threshold})
rq q 0 1meg
