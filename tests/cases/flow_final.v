module sequencer (clk, pd, ready, clki);
 input clk;
 input pd;
 output ready;
 output clki;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(n2),
    .GCLK(clki),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__dfrtp_1 n13 (.D(n1),
    .Q(ready),
    .RESET_B(reset_n),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
