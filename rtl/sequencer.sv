// Scalar ports throughout, because the gate netlist is written as SPICE one bit a port.
module sequencer (
  input  logic clk,
  input  logic pd,
  input  logic ret0,
  input  logic ret1,
  input  logic rst_n,
  output logic ready,
  output logic clki,
  output logic trickle_b,
  output logic arr_b,
  output logic clamp_b0,
  output logic clamp_b1,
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
  // The array's trickle segments close with the periphery's first segment and its main switches
  // one edge later. RET is taken on every edge that enters power-down, a PD during the wake-up
  // included (trickle_b is still low there), and is held until the next entry.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trickle_b <= 1'b1;
      arr_b <= 1'b1;
      clamp_b0 <= 1'b0;
      clamp_b1 <= 1'b0;
      step_b <= 4'b1111;
      ready <= 1'b0;
      wl_clamp <= 1'b1;
    end else if (pd) begin
      trickle_b <= 1'b1;
      arr_b <= 1'b1;
      if (!trickle_b) begin
        clamp_b0 <= ~ret0;
        clamp_b1 <= ~ret1;
      end
      step_b <= 4'b1111;
      ready <= 1'b0;
      wl_clamp <= 1'b1;
    end else begin
      trickle_b <= 1'b0;
      arr_b <= step_b[0];
      clamp_b0 <= 1'b0;
      clamp_b1 <= 1'b0;
      step_b <= {step_b[2:0], 1'b0};
      ready <= ~step_b[2];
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
