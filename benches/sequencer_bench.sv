`timescale 1ns / 1ps

module sequencer_bench;

  localparam real PERIOD = 20.0;
  localparam real SAMPLE = 8.0;
  localparam real SETTLE = 3.0;
  localparam real STOPPED = 5000.0;
  localparam int SYNC_EDGES = 2;
  localparam int STEPS = 4;

  logic clk = 1'b0;
  logic [3:0] a = '0;
  logic we = 1'b0;
  logic [15:0] d = '0;
  logic pd = 1'b1;
  logic rst_n;
  wire [15:0] q;
  wire perr;
  wire ready;
  wire vdd = 1'b1;
  wire vddar = 1'b1;
  wire vss = 1'b0;

  pegrise u_macro (.*);

  wire arr_b = u_macro.u_sequencer.arr_b;
  wire [3:0] per_b = {u_macro.u_sequencer.per_b3, u_macro.u_sequencer.per_b2,
                      u_macro.u_sequencer.per_b1, u_macro.u_sequencer.per_b0};
  wire wl_clamp = u_macro.u_sequencer.wl_clamp;
  wire clki = u_macro.u_sequencer.clki;

  int failures = 0;
  int accesses = 0;
  logic [15:0] stored [16];

  always @(posedge clki)
    accesses++;

  function automatic void fail(string what);
    failures++;
    $display("failure at %0.1f ns: %s", $realtime, what);
  endfunction

  function automatic logic [15:0] pattern(int word);
    logic [3:0] w = word;
    return {w, ~w, w ^ 4'h5, ~w ^ 4'h3};
  endfunction

  // switch state after a number of wake-up steps; 0 is power-down
  task automatic expect_step(int step, string when);
    logic [3:0] open_segments = 4'b1111 << step;
    if (arr_b !== (step == 0))
      fail($sformatf("arr_b = %b %s, step %0d", arr_b, when, step));
    if (per_b !== open_segments)
      fail($sformatf("per_b3..0 = %b %s, step %0d", per_b, when, step));
    if (ready !== (step == STEPS))
      fail($sformatf("ready = %b %s, step %0d", ready, when, step));
    if (wl_clamp !== (step != STEPS))
      fail($sformatf("wl_clamp = %b %s, step %0d", wl_clamp, when, step));
  endtask

  // from SAMPLE after one rising edge to SAMPLE after the next; inputs change at SAMPLE
  task automatic tick(input realtime stop, output bit accessed);
    int earlier = accesses;
    #(PERIOD / 2 - SAMPLE) clk = 1'b0;
    #(PERIOD / 2 + stop) clk = 1'b1;
    #(SAMPLE);
    accessed = accesses != earlier;
  endtask

  task automatic idle(int edges);
    bit accessed;
    a = '0;
    we = 1'b0;
    repeat (edges) begin
      tick(0.0, accessed);
      if (accessed && ready !== 1'b1)
        fail("access with ready low");
    end
  endtask

  task automatic write(int word, logic [15:0] data);
    bit accessed;
    a = word;
    we = 1'b1;
    d = data;
    tick(0.0, accessed);
    if (!accessed)
      fail($sformatf("no access for the write of word %0d", word));
    stored[word] = data;
    we = 1'b0;
  endtask

  // a word not written since power-on, or hit by a reset during its access, reads anything
  task automatic read(int word, string when);
    bit accessed;
    logic [15:0] expected = stored[word];
    a = word;
    we = 1'b0;
    tick(0.0, accessed);
    if (!accessed)
      fail($sformatf("no access for the read of word %0d %s", word, when));
    else if (!$isunknown(expected) && q !== expected)
      fail($sformatf("word %0d reads %h %s, %h stored", word, q, when, stored[word]));
    else if (!$isunknown(expected) && perr !== 1'b0)
      fail($sformatf("word %0d reads with perr = %b %s", word, perr, when));
  endtask

  task automatic read_all(string when);
    for (int word = 0; word < 16; word++)
      read(word, when);
  endtask

  // PD released from power-down; a write of junk to the word is offered on the fourth
  // edge, which must not take it, and the word is read on the fifth
  task automatic wake_up(int word, string when);
    bit accessed;
    pd = 1'b0;
    for (int step = 1; step <= STEPS; step++) begin
      if (step == STEPS) begin
        a = word;
        we = 1'b1;
        d = ~stored[word];
      end
      tick(0.0, accessed);
      expect_step(step, $sformatf("on wake-up edge %0d %s", step, when));
      if (accessed)
        fail($sformatf("access on wake-up edge %0d %s", step, when));
    end
    if (q !== '0 || perr !== 1'b0)
      fail($sformatf("q = %h, perr = %b with ready just risen %s", q, perr, when));
    read(word, $sformatf("on wake-up edge 5 %s", when));
  endtask

  // PD sampled with a write offered on the same edge, which must not be made
  task automatic power_down(int word, string when);
    bit accessed;
    pd = 1'b1;
    a = word;
    we = 1'b1;
    d = ~stored[word];
    tick(0.0, accessed);
    expect_step(0, $sformatf("on the edge that samples PD %s", when));
    if (accessed)
      fail($sformatf("access on the edge that samples PD %s", when));
    if (q !== '0 || perr !== 1'b0)
      fail($sformatf("q = %h, perr = %b in power-down %s", q, perr, when));
    we = 1'b0;
  endtask

  // every output at its reset value within SETTLE of RST_N falling
  task automatic expect_reset(string when);
    if (ready !== 1'b0 || wl_clamp !== 1'b1 || arr_b !== 1'b1 || per_b !== 4'b1111)
      fail($sformatf("ready %b, wl_clamp %b, arr_b %b, per_b3..0 %b after RST_N fell %s",
                     ready, wl_clamp, arr_b, per_b, when));
    if (clk === 1'b0 && clki !== 1'b0)
      fail($sformatf("clki = %b with the clock low after RST_N fell %s", clki, when));
    if (q !== '0 || perr !== 1'b0)
      fail($sformatf("q = %h, perr = %b after RST_N fell %s", q, perr, when));
  endtask

  // RST_N falls in the low phase before the next edge, or just after it during an access
  task automatic assert_reset(bit in_access, string when);
    bit accessed;
    int earlier = accesses;
    #(PERIOD / 2 - SAMPLE) clk = 1'b0;
    if (in_access) begin
      #(PERIOD / 2) clk = 1'b1;
      #1.0 rst_n = 1'b0;
      if (accesses == earlier)
        fail($sformatf("no access under way %s", when));
      #(SETTLE) expect_reset(when);
      #(SAMPLE - 1.0 - SETTLE);
    end else begin
      #(PERIOD / 4) rst_n = 1'b0;
      #(SETTLE) expect_reset(when);
      #(PERIOD / 4 - SETTLE) clk = 1'b1;
      #(SAMPLE);
    end
    we = 1'b0;
    tick(0.0, accessed);
    expect_step(0, $sformatf("on an edge with RST_N low %s", when));
    if (accessed)
      fail($sformatf("access with RST_N low %s", when));
  endtask

  // released with PD low, the synchronizer's two edges then the four steps
  task automatic release_reset(string when);
    bit accessed;
    pd = 1'b0;
    rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= SYNC_EDGES + STEPS; edge_count++) begin
      tick(0.0, accessed);
      expect_step(edge_count > SYNC_EDGES ? edge_count - SYNC_EDGES : 0,
                  $sformatf("on edge %0d after the release %s", edge_count, when));
      if (accessed)
        fail($sformatf("access on edge %0d after the release %s", edge_count, when));
    end
  endtask

  // part of a wake-up from power-down
  task automatic advance(int steps, string when);
    bit accessed;
    pd = 1'b0;
    repeat (steps) begin
      tick(0.0, accessed);
      if (accessed)
        fail($sformatf("access during the wake-up %s", when));
    end
    expect_step(steps, when);
  endtask

  task automatic steps_then_power_down(int steps);
    bit accessed;
    string when = $sformatf("at wake-up step %0d", steps);
    advance(steps, when);
    pd = 1'b1;
    tick(0.0, accessed);
    expect_step(0, $sformatf("on the edge after PD %s", when));
    if (accessed)
      fail($sformatf("access on the edge after PD %s", when));
    idle(1);
    expect_step(0, $sformatf("one edge later %s", when));
    wake_up(7, $sformatf("after PD %s", when));
  endtask

  task automatic steps_then_reset(int steps);
    string when = $sformatf("at wake-up step %0d", steps);
    advance(steps, when);
    assert_reset(1'b0, when);
    release_reset(when);
    read_all($sformatf("after the reset %s", when));
  endtask

  initial begin
    bit accessed;
    for (int word = 0; word < 16; word++)
      stored[word] = 'x;

    // power-on into power-down
    #1.0 rst_n = 1'b0;
    #(PERIOD / 2 - 1.0) clk = 1'b1;
    #(SAMPLE);
    expect_reset("at power-on");
    idle(2);
    rst_n = 1'b1;
    idle(SYNC_EDGES + 2);
    expect_step(0, "after the power-on reset with PD high");

    // first wake-up, then the pattern
    wake_up(0, "from power-on");
    for (int word = 0; word < 16; word++)
      write(word, pattern(word));
    read_all("after the first writes");

    // power-down, the clock stopped one edge after PD, then retention
    power_down(3, "from ready");
    tick(STOPPED, accessed);
    expect_step(0, "after the stopped clock");
    if (u_macro.vddp > 0.5 * u_macro.vdd_v)
      fail($sformatf("vddp = %.3f V after %0.0f ns in power-down", u_macro.vddp, STOPPED));
    // the array rail falls toward the clamp level over milliseconds, so 5 us only starts it
    if (!(u_macro.vdda >= u_macro.retention_limit_v && u_macro.vdda < u_macro.vdd_v))
      fail($sformatf("vdda = %.3f V in power-down", u_macro.vdda));
    idle(1);
    wake_up(3, "after the stopped clock");
    read_all("after the stopped clock");

    // PD again during each wake-up step
    for (int steps = 1; steps < STEPS; steps++) begin
      power_down(5, "from ready");
      idle(1);
      steps_then_power_down(steps);
    end
    read_all("after PD during the wake-up");

    // RST_N in power-down, released with PD high
    power_down(9, "from ready");
    idle(1);
    assert_reset(1'b0, "in power-down");
    rst_n = 1'b1;
    idle(SYNC_EDGES + 2);
    expect_step(0, "after the reset in power-down with PD high");
    wake_up(9, "after the reset in power-down");

    // RST_N at each wake-up step, from power-down
    for (int steps = 1; steps < STEPS; steps++) begin
      power_down(11, "from ready");
      idle(1);
      steps_then_reset(steps);
    end

    // RST_N when ready, idle and during an access
    assert_reset(1'b0, "when ready");
    release_reset("when ready");
    read_all("after the reset when ready");

    a = 4'd13;
    we = 1'b1;
    d = ~stored[13];
    assert_reset(1'b1, "during a write of word 13");
    stored[13] = 'x;
    release_reset("during a write of word 13");
    write(13, pattern(13));
    read_all("after the reset during an access");

    $display("bench finished, %0d failures", failures);
    $finish;
  end

  initial begin
    #100000 $display("bench timed out");
    $fatal(1);
  end

endmodule
