`timescale 1ns / 1ps

module reset_case #(
  parameter string NAME = "",
  parameter bit POWER_ON_CLOCK = 0,
  parameter bit FIRST_RELEASE_HIGH = 1
) (
  output int misses,
  output bit done
);

  localparam int HALF = 5;
  localparam int SETTLE = 3;
  localparam int SYNC_EDGES = 2;
  localparam int STEPS = 4;
  localparam int OUTPUTS = 11;
  localparam logic [OUTPUTS - 1:0] RESET_VALUE = 11'b00_1100_11111;

  logic clk = POWER_ON_CLOCK;
  logic pd = 0;
  logic ret0 = 0;
  logic ret1 = 0;
  logic rst_n;
  wire ready, clki, trickle_b, arr_b, clamp_b0, clamp_b1, per_b0, per_b1, per_b2, per_b3, wl_clamp;
  wire [OUTPUTS - 1:0] outputs = {ready, clki, trickle_b, arr_b, clamp_b0, clamp_b1, per_b0, per_b1, per_b2,
                                  per_b3, wl_clamp};
  bit watching = 0;

  sequencer dut (.*);

  function automatic string output_name(int i);
    case (i)
      0: return "ready";
      1: return "clki";
      2: return "trickle_b";
      3: return "arr_b";
      4: return "clamp_b0";
      5: return "clamp_b1";
      6: return "per_b0";
      7: return "per_b1";
      8: return "per_b2";
      9: return "per_b3";
      default: return "wl_clamp";
    endcase
  endfunction

  // $isunknown reads 1 on a bit selected by a variable in Icarus 13
  function automatic bit unknown(logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  function automatic void miss(string what);
    misses++;
    $display("miss %s at %0.1f ns: %s", NAME, $realtime, what);
  endfunction

  // every output at its reset value; clki only where the clock is low
  task automatic check_reset(string when);
    for (int i = 0; i < OUTPUTS; i++) begin
      if (output_name(i) == "clki" && clk !== 1'b0)
        continue;
      if (unknown(outputs[OUTPUTS - 1 - i]))
        miss($sformatf("%s unknown %s", output_name(i), when));
      else if (outputs[OUTPUTS - 1 - i] !== RESET_VALUE[OUTPUTS - 1 - i])
        miss($sformatf("%s = %b %s, reset value %b", output_name(i), outputs[OUTPUTS - 1 - i], when,
                       RESET_VALUE[OUTPUTS - 1 - i]));
    end
  endtask

  always @(outputs)
    if (watching)
      for (int i = 0; i < OUTPUTS; i++)
        if (unknown(outputs[OUTPUTS - 1 - i]))
          miss($sformatf("%s went unknown", output_name(i)));

  task automatic cycle();
    #HALF clk = 1;
    #HALF clk = 0;
  endtask

  // release at mid-phase, then the synchronizer and the four steps
  task automatic release_reset(bit clock_high, string when);
    if (clock_high) begin
      #HALF clk = 1;
      #(HALF / 2.0) rst_n = 1;
      #(HALF / 2.0) clk = 0;
    end else begin
      #(HALF / 2.0) rst_n = 1;
      #(HALF / 2.0);
    end

    for (int edge_count = 1; edge_count <= SYNC_EDGES + STEPS; edge_count++) begin
      #HALF clk = 1;
      #2;
      if (ready !== (edge_count == SYNC_EDGES + STEPS))
        miss($sformatf("ready = %b on edge %0d after the release %s", ready, edge_count, when));
      #(HALF - 2) clk = 0;
    end
    repeat (2) cycle();
  endtask

  initial begin
    // power-on, clock stopped, RST_N falls from unknown
    #2 rst_n = 0;
    #SETTLE check_reset("after RST_N fell at power-on");
    if (POWER_ON_CLOCK) begin
      #10 clk = 0;
      #SETTLE check_reset("after CLK fell");
    end
    watching = 1;

    // reset held across running edges
    repeat (3) begin
      cycle();
      check_reset("with RST_N held low");
    end

    release_reset(FIRST_RELEASE_HIGH, "at power-on");

    // clock stopped in the ready state, RST_N falls
    if (!POWER_ON_CLOCK) begin
      #HALF clk = 1;
      #1 rst_n = 0;
      #SETTLE check_reset("after RST_N fell with the clock stopped high");
      if (clki !== 1'b1)
        miss($sformatf("clki = %b with the clock stopped high in an access", clki));
      #10 clk = 0;
      #SETTLE check_reset("after CLK fell");
      #HALF clk = 1;
      #2 if (clki !== 1'b0)
        miss($sformatf("clki = %b on an edge with RST_N low", clki));
      #(HALF - 2) clk = 0;
    end else begin
      // power-down with both banks cut, so the reset must close their clamps
      pd = 1;
      cycle();
      if ({clamp_b1, clamp_b0} !== 2'b11)
        miss($sformatf("clamp_b1..0 = %b after a power-down with RET = 00", {clamp_b1, clamp_b0}));
      #HALF rst_n = 0;
      pd = 0;
      #SETTLE check_reset("after RST_N fell with the clock stopped low in power-down");
    end
    repeat (2) cycle();

    release_reset(!FIRST_RELEASE_HIGH, "in operation");

    watching = 0;
    done = 1;
  end

endmodule

module sequencer_reset;

  int misses[2];
  bit done[2];

  reset_case #(.NAME("clock low at power-on"), .POWER_ON_CLOCK(0), .FIRST_RELEASE_HIGH(1))
    clock_low (.misses(misses[0]), .done(done[0]));
  reset_case #(.NAME("clock high at power-on"), .POWER_ON_CLOCK(1), .FIRST_RELEASE_HIGH(0))
    clock_high (.misses(misses[1]), .done(done[1]));

  initial begin
    wait (done[0] && done[1]);
    $display("reset test finished, %0d misses", misses[0] + misses[1]);
    $finish;
  end

  initial begin
    #10000 $display("reset test timed out");
    $fatal(1);
  end

endmodule
