* port lines only, one split over a continuation line
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB
+ VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
