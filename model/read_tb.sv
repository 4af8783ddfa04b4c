`timescale 1ns / 1ps

module read_tb;

  parameter real period_ns = 20.0;
  parameter real launch_ns = 0.5;

  logic clk = 1'b0;
  logic [3:0] a = '0;
  logic we = 1'b0;
  logic [15:0] d = '0;
  logic pd = 1'b0;
  logic [1:0] ret = 2'b11;
  logic rst_n = 1'b0;
  wire [15:0] q;
  wire perr;
  wire ready;
  wire vdd = 1'b1;
  wire vddar = 1'b1;
  wire vss = 1'b0;

  pegrise u_model (.*);

  always #(period_ns / 2) clk = ~clk;

  int errors = 0;
  int perr_errors = 0;
  real worst_ns = 0.0;
  real worst_perr_ns = 0.0;
  realtime q_moved = 0.0;
  realtime perr_moved = 0.0;

  always @(q)
    q_moved = $realtime;

  always @(perr)
    perr_moved = $realtime;

  task automatic access(input logic write, input logic [3:0] word, input logic [15:0] data);
    @(posedge clk);
    #(launch_ns);
    a = word;
    we = write;
    d = data;
  endtask

  // q and perr are sampled late in the cycle and timed from the clock pin to their last change
  task automatic check(input logic [15:0] expected, input logic expected_perr);
    realtime edge_at;
    @(posedge clk);
    edge_at = $realtime;
    #(period_ns - 1.0);
    if (q_moved > edge_at && q_moved - edge_at > worst_ns)
      worst_ns = q_moved - edge_at;
    if (perr_moved > edge_at && perr_moved - edge_at > worst_perr_ns)
      worst_perr_ns = perr_moved - edge_at;
    if (q !== expected)
      errors++;
    if (perr !== expected_perr)
      perr_errors++;
  endtask

  // the first write is set up before READY, so that no read of an unwritten word comes first
  initial begin
    a = 4'd0;
    we = 1'b1;
    d = 16'hffff;
    #(period_ns * 1.25) rst_n = 1'b1;
    wait (ready === 1'b1);
    if (perr !== 1'b0)
      perr_errors++;

    access(1'b1, 4'd1, 16'h0007);
    access(1'b1, 4'd2, 16'h1230);
    access(1'b0, 4'd1, 'x);

    // word 2 is left with its parity bit wrong
    u_model.words[2] = u_model.words[2] ^ 17'h10000;

    fork
      check(16'h0007, 1'b0);
      access(1'b0, 4'd2, 'x);
    join
    fork
      check(16'h1230, 1'b1);
      access(1'b0, 4'd0, 'x);
    join
    fork
      check(16'hffff, 1'b0);
      access(1'b0, 4'd2, 'x);
    join
    fork
      check(16'h1230, 1'b1);
      access(1'b0, 4'd1, 'x);
    join
    check(16'h0007, 1'b0);

    $display("model_access_ns = %.4f", worst_ns);
    $display("model_perr_ns = %.4f", worst_perr_ns);
    $display("model_split_mv = %.1f", u_model.split_mv);
    $display("model_read_errors = %0d", errors);
    $display("model_perr_errors = %0d", perr_errors);
    $finish;
  end

endmodule
