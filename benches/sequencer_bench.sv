`timescale 1ns / 1ps

module sequencer_bench;

  localparam real PERIOD = 20.0;
  localparam real SAMPLE = 8.0;
  localparam real SETTLE = 3.0;
  localparam real STOPPED = 5000.0;
  localparam real LOSS_STEP = 50000.0;
  localparam int LOSS_STEPS = 1000;
  localparam int SYNC_EDGES = 2;
  localparam int STEPS = 4;

  logic clk = 1'b0;
  logic [3:0] a = '0;
  logic we = 1'b0;
  logic [15:0] d = '0;
  logic pd = 1'b1;
  logic [1:0] ret = 2'b11;
  logic rst_n;
  wire [15:0] q;
  wire perr;
  wire ready;
  wire vdd = 1'b1;
  wire vddar = 1'b1;
  wire vss = 1'b0;

  pegrise u_macro (.*);

  wire trickle_b = u_macro.u_sequencer.trickle_b;
  wire arr_b = u_macro.u_sequencer.arr_b;
  wire [1:0] clamp_b = {u_macro.u_sequencer.clamp_b1, u_macro.u_sequencer.clamp_b0};
  wire [3:0] per_b = {u_macro.u_sequencer.per_b3, u_macro.u_sequencer.per_b2,
                      u_macro.u_sequencer.per_b1, u_macro.u_sequencer.per_b0};
  wire wl_clamp = u_macro.u_sequencer.wl_clamp;
  wire clki = u_macro.u_sequencer.clki;

  int failures = 0;
  int accesses = 0;
  logic [15:0] stored [16];
  bit lost [16];
  logic [1:0] cut = 2'b00;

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

  function automatic real rail(int bank);
    return bank == 0 ? u_macro.vdda0 : u_macro.vdda1;
  endfunction

  // switch state after a number of wake-up steps; 0 is power-down, where the clamps are cut as
  // RET was sampled on the entry edge
  task automatic expect_step(int step, string when);
    logic [3:0] open_segments = 4'b1111 << step;
    logic [1:0] clamps = step == 0 ? cut : 2'b00;
    if (trickle_b !== (step == 0))
      fail($sformatf("trickle_b = %b %s, step %0d", trickle_b, when, step));
    if (arr_b !== (step <= 1))
      fail($sformatf("arr_b = %b %s, step %0d", arr_b, when, step));
    if (clamp_b !== clamps)
      fail($sformatf("clamp_b1..0 = %b %s, step %0d, %b expected", clamp_b, when, step, clamps));
    if (per_b !== open_segments)
      fail($sformatf("per_b3..0 = %b %s, step %0d", per_b, when, step));
    if (ready !== (step == STEPS))
      fail($sformatf("ready = %b %s, step %0d", ready, when, step));
    if (wl_clamp !== (step != STEPS))
      fail($sformatf("wl_clamp = %b %s, step %0d", wl_clamp, when, step));
  endtask

  // the model's own store: a lost word is unknown in every bit, parity included
  task automatic expect_contents(string when);
    for (int word = 0; word < 16; word++) begin
      logic [15:0] expected = stored[word];
      logic [16:0] held = u_macro.words[word];
      if (lost[word]) begin
        if (held !== 17'bx)
          fail($sformatf("word %0d holds %h %s, lost", word, held, when));
      end else if (!$isunknown(expected) && held !== {^expected, expected})
        fail($sformatf("word %0d holds %h %s, %h stored", word, held, when, expected));
    end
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

  // power-down edges with RET at the complement of what was sampled, which must change nothing
  task automatic idle_asleep(int edges, string when);
    logic [1:0] sampled = ret;
    ret = ~ret;
    repeat (edges) begin
      idle(1);
      expect_step(0, $sformatf("with RET moved from %b to %b %s", sampled, ret, when));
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
    lost[word] = 1'b0;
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
    else if (lost[word]) begin
      if (q !== 16'bx || perr !== 1'bx)
        fail($sformatf("lost word %0d reads %h, perr = %b %s", word, q, perr, when));
    end else if (!$isunknown(expected) && q !== expected)
      fail($sformatf("word %0d reads %h %s, %h stored", word, q, when, stored[word]));
    else if (!$isunknown(expected) && perr !== 1'b0)
      fail($sformatf("word %0d reads with perr = %b %s", word, perr, when));
  endtask

  task automatic read_all(string when);
    expect_contents(when);
    for (int word = 0; word < 16; word++)
      read(word, when);
  endtask

  task automatic write_lost();
    for (int word = 0; word < 16; word++)
      if (lost[word])
        write(word, pattern(word));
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

  // PD sampled with RET and a write offered on the same edge, which must not be made
  task automatic power_down(int word, logic [1:0] kept, string when);
    bit accessed;
    pd = 1'b1;
    ret = kept;
    a = word;
    we = 1'b1;
    d = ~stored[word];
    tick(0.0, accessed);
    cut = ~kept;
    expect_step(0, $sformatf("on the edge that samples PD %s", when));
    if (accessed)
      fail($sformatf("access on the edge that samples PD %s", when));
    if (q !== '0 || perr !== 1'b0)
      fail($sformatf("q = %h, perr = %b in power-down %s", q, perr, when));
    we = 1'b0;
  endtask

  // The clock stops low for STOPPED, then until every cut bank's rail is under the retention
  // limit, a count of LOSS_STEP bounding the wait. A kept bank's rail falls toward the clamp level
  // over milliseconds, so it must stay between that limit and VDD throughout.
  task automatic sleep(string when);
    bit accessed;
    int waited = 0;
    #(PERIOD / 2 - SAMPLE) clk = 1'b0;
    #(PERIOD / 2 + STOPPED);
    while (waited < LOSS_STEPS && ((cut[0] && rail(0) >= u_macro.retention_limit_v)
                                   || (cut[1] && rail(1) >= u_macro.retention_limit_v))) begin
      #(LOSS_STEP);
      waited++;
    end

    if (u_macro.vddp > 0.5 * u_macro.vdd_v)
      fail($sformatf("vddp = %.3f V in power-down %s", u_macro.vddp, when));
    for (int bank = 0; bank < 2; bank++)
      if (cut[bank]) begin
        if (rail(bank) >= u_macro.retention_limit_v)
          fail($sformatf("bank %0d rail at %.3f V after %0d us cut off %s", bank, rail(bank),
                         waited * LOSS_STEP / 1000.0, when));
        for (int word = 8 * bank; word < 8 * bank + 8; word++)
          lost[word] = 1'b1;
      end else if (!(rail(bank) >= u_macro.retention_limit_v && rail(bank) < u_macro.vdd_v))
        fail($sformatf("bank %0d rail at %.3f V kept in power-down %s", bank, rail(bank), when));

    clk = 1'b1;
    #(SAMPLE);
    expect_step(0, $sformatf("after the stopped clock %s", when));
    expect_contents($sformatf("after the stopped clock %s", when));
  endtask

  // every output at its reset value within SETTLE of RST_N falling
  task automatic expect_reset(string when);
    if (ready !== 1'b0 || wl_clamp !== 1'b1 || trickle_b !== 1'b1 || arr_b !== 1'b1
        || clamp_b !== 2'b00 || per_b !== 4'b1111)
      fail($sformatf("ready %b, wl_clamp %b, trickle_b %b, arr_b %b, clamp_b1..0 %b, per_b3..0 %b after RST_N fell %s",
                     ready, wl_clamp, trickle_b, arr_b, clamp_b, per_b, when));
    if (clk === 1'b0 && clki !== 1'b0)
      fail($sformatf("clki = %b with the clock low after RST_N fell %s", clki, when));
    if (q !== '0 || perr !== 1'b0)
      fail($sformatf("q = %h, perr = %b after RST_N fell %s", q, perr, when));
  endtask

  // RST_N falls in the low phase before the next edge, or just after it during an access; the
  // reset state keeps both banks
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
    cut = 2'b00;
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

  // PD during the wake-up is a new entry, so RET is sampled again on that edge
  task automatic steps_then_power_down(int steps, logic [1:0] kept);
    bit accessed;
    string when = $sformatf("at wake-up step %0d", steps);
    advance(steps, when);
    pd = 1'b1;
    ret = kept;
    tick(0.0, accessed);
    cut = ~kept;
    expect_step(0, $sformatf("on the edge after PD with RET = %b %s", kept, when));
    if (accessed)
      fail($sformatf("access on the edge after PD %s", when));
    idle_asleep(1, when);
    if (cut != 2'b00)
      sleep($sformatf("after PD %s", when));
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
    logic [1:0] retries [1:3] = '{2'b10, 2'b01, 2'b11};
    for (int word = 0; word < 16; word++)
      stored[word] = 'x;

    // power-on into power-down, with RET low to show that the reset keeps both banks
    ret = 2'b00;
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

    // power-down at every RET value, RET moved while powered down, the clock stopped one edge
    // after PD; a bank cut off comes back unknown and is written again
    for (int kept = 3; kept >= 0; kept--) begin
      string when;
      when = $sformatf("with RET = %b", kept[1:0]);
      power_down(3, kept, when);
      idle_asleep(2, when);
      sleep(when);
      idle(1);
      wake_up(kept[0] ? 3 : 12, when);
      read_all($sformatf("after the power-down %s", when));
      write_lost();
      read_all($sformatf("after the lost words were written %s", when));
    end

    // PD again during each wake-up step, from a power-down with bank 1 off
    for (int steps = 1; steps < STEPS; steps++) begin
      power_down(5, 2'b01, $sformatf("with RET = 01 before PD at wake-up step %0d", steps));
      sleep($sformatf("before PD at wake-up step %0d", steps));
      steps_then_power_down(steps, retries[steps]);
      read_all($sformatf("after PD at wake-up step %0d", steps));
      write_lost();
    end
    read_all("after PD during the wake-up");

    // RST_N in power-down with bank 0 off and with both kept, released with PD high
    for (int kept = 2; kept <= 3; kept++) begin
      string when;
      when = $sformatf("in power-down with RET = %b", kept[1:0]);
      power_down(9, kept, when);
      if (kept != 3)
        sleep(when);
      idle(1);
      assert_reset(1'b0, when);
      rst_n = 1'b1;
      ret = 2'b00;
      repeat (SYNC_EDGES + 2) begin
        idle(1);
        expect_step(0, $sformatf("after the reset %s, PD high, RET = 00", when));
      end
      wake_up(9, $sformatf("after the reset %s", when));
      read_all($sformatf("after the reset %s", when));
      write_lost();
    end

    // RST_N at each wake-up step, from power-down
    for (int steps = 1; steps < STEPS; steps++) begin
      power_down(11, 2'b11, "with RET = 11 from ready");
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
    #1e9 $display("bench timed out");
    $fatal(1);
  end

endmodule
