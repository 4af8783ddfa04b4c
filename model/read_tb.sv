`timescale 1ns / 1ps

module read_tb;

  parameter real period_ns = 20.0;
  parameter real launch_ns = 0.5;

  logic clk = 1'b0;
  logic [3:0] a = '0;
  logic we = 1'b0;
  logic [15:0] d = '0;
  logic pd = 1'b0;
  logic rst_n = 1'b0;
  wire [15:0] q;
  wire ready;
  wire vdd = 1'b1;
  wire vddar = 1'b1;
  wire vss = 1'b0;

  pegrise u_model (.*);

  always #(period_ns / 2) clk = ~clk;

  int errors = 0;
  real worst_ns = 0.0;
  realtime edge_at;

  task automatic access(input logic write, input logic [3:0] word, input logic [15:0] data);
    @(posedge clk);
    #(launch_ns);
    a = word;
    we = write;
    d = data;
  endtask

  // q is sampled late in the cycle and timed from the clock pin
  task automatic check(input logic [15:0] expected);
    @(posedge clk);
    edge_at = $realtime;
    fork
      begin
        @(q);
        if ($realtime - edge_at > worst_ns)
          worst_ns = $realtime - edge_at;
      end
      #(period_ns - 1.0);
    join_any
    disable fork;
    #(period_ns - 1.0 - ($realtime - edge_at));
    if (q !== expected)
      errors++;
  endtask

  // the first write is set up before READY, so that no read of an unwritten word comes first
  initial begin
    a = 4'd0;
    we = 1'b1;
    d = 16'hffff;
    #(period_ns * 1.25) rst_n = 1'b1;
    wait (ready === 1'b1);

    access(1'b1, 4'd1, 16'h0000);
    access(1'b0, 4'd1, 'x);
    fork
      check(16'h0000);
      access(1'b0, 4'd0, 'x);
    join
    fork
      check(16'hffff);
      access(1'b0, 4'd1, 'x);
    join
    check(16'h0000);

    $display("model_access_ns = %.4f", worst_ns);
    $display("model_split_mv = %.1f", u_model.split_mv);
    $display("model_read_errors = %0d", errors);
    $finish;
  end

endmodule
