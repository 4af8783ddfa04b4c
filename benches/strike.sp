Pegrise strike row, one element holding at full supply with every wordline off
.include ../spice/element.spice

.param state=1
.param charge=150f
.param peak={charge/(200p-10p)}

.option klu

* supplies
vsup vdd 0 {vdd}
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}

* element with its precharge and row drivers
xe bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdda 0 element
xpre bl blb pre_b vddp precharge
xrow0 pa pb wlen wl0 wl_clamp vddp 0 row_driver
xrow1 pa pb wlen wl1 wl_clamp vddp 0 row_driver
xrow2 pa pb wlen wl2 wl_clamp vddp 0 row_driver
xrow3 pa pb wlen wl3 wl_clamp vddp 0 row_driver
xrow4 pa pb wlen wl4 wl_clamp vddp 0 row_driver
xrow5 pa pb wlen wl5 wl_clamp vddp 0 row_driver
xrow6 pa pb wlen wl6 wl_clamp vddp 0 row_driver
xrow7 pa pb wlen wl7 wl_clamp vddp 0 row_driver

* inputs through the kit's buffer
* both predecoded lines are high, so only wlen holds the wordlines off
vpa pa_src 0 pwl(0 {vdd} 1u {vdd})
vpb pb_src 0 pwl(0 {vdd} 1u {vdd})
vwlen wlen_src 0 pwl(0 0 1u 0)
vclamp clamp_src 0 pwl(0 0 1u 0)
vpre pre_src 0 pwl(0 0 1u 0)
xdrv_pa pa_src 0 0 vdd vdd pa sky130_fd_sc_hd__buf_2
xdrv_pb pb_src 0 0 vdd vdd pb sky130_fd_sc_hd__buf_2
xdrv_wlen wlen_src 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2
xdrv_clamp clamp_src 0 0 vdd vdd wl_clamp sky130_fd_sc_hd__buf_2
xdrv_pre pre_src 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2

* stored pattern
* checkerboard, the struck cell xc4 holding the stored state of the run
.ic v(xe.xc0.x0)={state*vdd} v(xe.xc0.x1)={(1-state)*vdd} v(xe.xc0.x2)={state*vdd} v(xe.xc0.x3)={(1-state)*vdd}
.ic v(xe.xc1.x0)={(1-state)*vdd} v(xe.xc1.x1)={state*vdd} v(xe.xc1.x2)={(1-state)*vdd} v(xe.xc1.x3)={state*vdd}
.ic v(xe.xc2.x0)={state*vdd} v(xe.xc2.x1)={(1-state)*vdd} v(xe.xc2.x2)={state*vdd} v(xe.xc2.x3)={(1-state)*vdd}
.ic v(xe.xc3.x0)={(1-state)*vdd} v(xe.xc3.x1)={state*vdd} v(xe.xc3.x2)={(1-state)*vdd} v(xe.xc3.x3)={state*vdd}
.ic v(xe.xc4.x0)={state*vdd} v(xe.xc4.x1)={(1-state)*vdd} v(xe.xc4.x2)={state*vdd} v(xe.xc4.x3)={(1-state)*vdd}
.ic v(xe.xc5.x0)={(1-state)*vdd} v(xe.xc5.x1)={state*vdd} v(xe.xc5.x2)={(1-state)*vdd} v(xe.xc5.x3)={state*vdd}
.ic v(xe.xc6.x0)={state*vdd} v(xe.xc6.x1)={(1-state)*vdd} v(xe.xc6.x2)={state*vdd} v(xe.xc6.x3)={(1-state)*vdd}
.ic v(xe.xc7.x0)={(1-state)*vdd} v(xe.xc7.x1)={state*vdd} v(xe.xc7.x2)={(1-state)*vdd} v(xe.xc7.x3)={state*vdd}

* strikes on xc4, the cell with the least extracted storage-node capacitance, one node every 25 ns
* each current pulls its node toward the other rail, 150 fC with 10 ps rise and 200 ps fall
ix0 0 xe.xc4.x0 exp(0 {(1-2*state)*peak} 2n 10p 2n 200p)
ix1 0 xe.xc4.x1 exp(0 {(2*state-1)*peak} 27n 10p 27n 200p)
ix2 0 xe.xc4.x2 exp(0 {(1-2*state)*peak} 52n 10p 52n 200p)
ix3 0 xe.xc4.x3 exp(0 {(2*state-1)*peak} 77n 10p 77n 200p)

.control
set num_threads=1
set upsets = 0

foreach state 1 0
  alterparam state=$state
  reset
  save v(vdd) v(xe.xc4.x0) v(xe.xc4.x1) v(xe.xc4.x2) v(xe.xc4.x3)
  tran 5p 100n 0 10p

  * windows are cut from the time vector because .meas prints every result as a figure
  * an empty window keeps the -1e9 marker and fails the strike
  let supply = v(vdd)[0]
  let tolerance = 0.1*supply
  let k = 0
  foreach node x0 x1 x2 x3
    let start = 25n*k
    let stop = start + 25n
    let window = (time ge start) * (time le stop)
    let settled = (time ge stop - 1n) * (time le stop)

    * struck node swing
    let wave = v(xe.xc4.$node)
    let top = vecmax(wave*window - 1e9*(1 - window))
    let bottom = -vecmax(-wave*window - 1e9*(1 - window))
    let swing = top - bottom
    if top lt -1e8
      let swing = 0
    end
    echo "swing_s{$state}_$node = $&swing"
    if swing lt 0.5*supply
      echo "strike on $node in state $state did not land, swing $&swing V is under half the supply"
      let count = $upsets + 1
      set upsets = "$&count"
    end

    * other nodes and settled state
    let excursion = 0
    let failed = 0
    let j = 0
    let parity = $state
    foreach other x0 x1 x2 x3
      let wave = v(xe.xc4.$other)
      if j ne k
        let top = vecmax(wave*window - 1e9*(1 - window))
        let bottom = -vecmax(-wave*window - 1e9*(1 - window))
        if top lt -1e8
          let failed = 1
        end
        if top - bottom gt excursion
          let excursion = top - bottom
        end
      end
      let top = vecmax(wave*settled - 1e9*(1 - settled))
      let bottom = -vecmax(-wave*settled - 1e9*(1 - settled))
      if top lt -1e8
        echo "no time points in the last nanosecond of the $node window"
        let failed = 1
      end
      if abs(top - parity*supply) gt tolerance
        echo "strike on $node in state $state left $other at $&top V"
        let failed = 1
      end
      if abs(bottom - parity*supply) gt tolerance
        echo "strike on $node in state $state left $other at $&bottom V"
        let failed = 1
      end
      let parity = 1 - parity
      let j = j + 1
    end
    echo "excursion_s{$state}_$node = $&excursion"
    if failed gt 0
      echo "strike on $node in state $state upset the cell"
      let count = $upsets + 1
      set upsets = "$&count"
    end
    let k = k + 1
  end
end

echo "upsets = $upsets"
.endc
.end
