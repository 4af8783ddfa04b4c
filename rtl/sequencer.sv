module sequencer (
  input  logic clk,
  input  logic pd,
  input  logic rst_n,
  output logic ready,
  output logic clki,
  output logic arr_b,
  output logic per_b0,
  output logic per_b1,
  output logic per_b2,
  output logic per_b3,
  output logic wl_clamp
);

  logic [1:0] sync;
  logic reset_n;
  logic [3:0] step_b;

  // reset synchronizer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // state register, one switch segment per edge
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      arr_b    <= 1'b1;
      step_b   <= 4'b1111;
      ready    <= 1'b0;
      wl_clamp <= 1'b1;
    end else if (pd) begin
      arr_b    <= 1'b1;
      step_b   <= 4'b1111;
      ready    <= 1'b0;
      wl_clamp <= 1'b1;
    end else begin
      arr_b    <= 1'b0;
      step_b   <= {step_b[2:0], 1'b0};
      ready    <= ~step_b[2];
      wl_clamp <= step_b[2];
    end

  assign {per_b3, per_b2, per_b1, per_b0} = step_b;

  // internal clock, no access on the edge that samples pd
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(ready & ~pd),
    .GCLK(clki)
  );

endmodule
