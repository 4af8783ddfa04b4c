`timescale 1ns / 1ps

// ideal rails and a plain store around the sequencer, for the bench's own tests
module pegrise (
  input  wire        clk,
  input  wire [3:0]  a,
  input  wire        we,
  input  wire [15:0] d,
  output wire [15:0] q,
  output wire        perr,
  input  wire        pd,
  input  wire [1:0]  ret,
  input  wire        rst_n,
  output wire        ready,
  inout  wire        vdd,
  inout  wire        vddar,
  inout  wire        vss
);

  parameter real vdd_v = 1.8;
  parameter real retention_limit_v = 0.45;

  wire clki, trickle_b, arr_b, clamp_b0, clamp_b1, per_b0, per_b1, per_b2, per_b3, wl_clamp;

  sequencer u_sequencer (
    .clk(clk), .pd(pd), .ret0(ret[0]), .ret1(ret[1]), .rst_n(rst_n), .ready(ready), .clki(clki),
    .trickle_b(trickle_b), .arr_b(arr_b), .clamp_b0(clamp_b0), .clamp_b1(clamp_b1),
    .per_b0(per_b0), .per_b1(per_b1), .per_b2(per_b2), .per_b3(per_b3), .wl_clamp(wl_clamp)
  );

  real vdda0;
  real vdda1;
  real vddp;

  // a cut bank drops at once
  always @* begin
    vdda0 = (trickle_b === 1'b0) ? vdd_v : (clamp_b0 === 1'b1) ? 0.0 : 1.2;
    vdda1 = (trickle_b === 1'b0) ? vdd_v : (clamp_b1 === 1'b1) ? 0.0 : 1.2;
    vddp = (per_b3 === 1'b0) ? vdd_v : 0.0;
  end

  logic [16:0] words [0:15];
  wire [1:0] bank_kept = {vdda1 >= retention_limit_v, vdda0 >= retention_limit_v};

  always @(bank_kept)
    for (int word = 0; word < 16; word++)
      if ((word < 8 ? bank_kept[0] : bank_kept[1]) !== 1'b1)
        words[word] = 'x;
  logic [16:0] q_held;
  logic [3:0] a_held;
  logic we_held;
  logic [15:0] d_held;

  always_latch
    if (!clk) begin
      a_held = a;
      we_held = we;
      d_held = d;
    end

  always @(posedge clki)
    if (vddp < vdd_v || !bank_kept[a_held[3]]) begin
      if (we_held)
        words[a_held] = 'x;
      else
        q_held = 'x;
    end else if (we_held)
      words[a_held] = {^d_held, d_held};
    else
      q_held = words[a_held];

  always @(ready)
    if (ready !== 1'b1)
      q_held = '0;

  assign q = (ready === 1'b1) ? q_held[15:0] : 16'h0000;
  assign perr = (ready === 1'b1) ? ^q_held : 1'b0;

endmodule
