.subckt decoder a0 a1 a2 a3 lat lat_b wlen wl_clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss

* predecode
xlow a0 a1 lat lat_b pl0 pl1 pl2 pl3 vddp vss predecoder
xhigh a2 a3 lat lat_b ph0 ph1 ph2 ph3 vddp vss predecoder

* row drivers
xrow0 pl0 ph0 wlen wl0 wl_clamp vddp vss row_driver
xrow1 pl1 ph0 wlen wl1 wl_clamp vddp vss row_driver
xrow2 pl2 ph0 wlen wl2 wl_clamp vddp vss row_driver
xrow3 pl3 ph0 wlen wl3 wl_clamp vddp vss row_driver
xrow4 pl0 ph1 wlen wl4 wl_clamp vddp vss row_driver
xrow5 pl1 ph1 wlen wl5 wl_clamp vddp vss row_driver
xrow6 pl2 ph1 wlen wl6 wl_clamp vddp vss row_driver
xrow7 pl3 ph1 wlen wl7 wl_clamp vddp vss row_driver
xrow8 pl0 ph2 wlen wl8 wl_clamp vddp vss row_driver
xrow9 pl1 ph2 wlen wl9 wl_clamp vddp vss row_driver
xrow10 pl2 ph2 wlen wl10 wl_clamp vddp vss row_driver
xrow11 pl3 ph2 wlen wl11 wl_clamp vddp vss row_driver
xrow12 pl0 ph3 wlen wl12 wl_clamp vddp vss row_driver
xrow13 pl1 ph3 wlen wl13 wl_clamp vddp vss row_driver
xrow14 pl2 ph3 wlen wl14 wl_clamp vddp vss row_driver
xrow15 pl3 ph3 wlen wl15 wl_clamp vddp vss row_driver

* row wires
* the predecoded lines and wlen run the height of the 16 rows, about 40 um at 0.2 fF/um
cpl0 pl0 vss 8f
cpl1 pl1 vss 8f
cpl2 pl2 vss 8f
cpl3 pl3 vss 8f
cph0 ph0 vss 8f
cph1 ph1 vss 8f
cph2 ph2 vss 8f
cph3 ph3 vss 8f
cwlen wlen vss 8f
.ends
