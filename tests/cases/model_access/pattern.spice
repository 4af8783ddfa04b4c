.ic v(xdut.xarr.xcol0.xe0.xc0_x0)={vdd} v(xdut.xarr.xcol0.xe0.xc0_x1)=0
