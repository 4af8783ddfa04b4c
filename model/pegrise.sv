`timescale 1ns / 1ps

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

`ifndef PEGRISE_PARAMS
`define PEGRISE_PARAMS "pegrise_params.svh"
`endif
`include `PEGRISE_PARAMS

  // sense margin
  parameter real offset_sigma_mv = 15.0;
  parameter real offset_sigmas = 6.0;

  // power-down
  // The clamp level, retention current and limit and the rail time constants come from the parameter
  // file. Each time constant is the circuit's time to 63% of its step, so the exponential rails below
  // meet the circuit's there. In retention a kept bank's rail takes the slower of its fall from VDD
  // and its rise from ground, which is milliseconds at tt.
  parameter real vddp_ready_share = 0.95;
  parameter real step_ns = 0.25;
  parameter real sleep_step_ns = 100.0;

  real vdda0;
  real vdda1;
  real vddp;
  real retention_ua;

  real access_ns;
  real perr_ns;
  real split_mv;
  logic read_error;

  wire clki, trickle_b, arr_b, clamp_b0, clamp_b1, per_b0, per_b1, per_b2, per_b3, wl_clamp;

  sequencer u_sequencer (
    .clk(clk), .pd(pd), .ret0(ret[0]), .ret1(ret[1]), .rst_n(rst_n), .ready(ready), .clki(clki),
    .trickle_b(trickle_b), .arr_b(arr_b), .clamp_b0(clamp_b0), .clamp_b1(clamp_b1),
    .per_b0(per_b0), .per_b1(per_b1), .per_b2(per_b2), .per_b3(per_b3), .wl_clamp(wl_clamp)
  );

  // read path
  initial begin
    access_ns = clock_gate_ns + clock_buffer_ns + wlen_ns + replica_ns + sae_chain_ns + latch_ns + output_ns;
    perr_ns = access_ns - output_ns + read_tree_ns;
    split_mv = bitline_rate_mv_per_ns * (replica_ns + sae_chain_ns - wordline_ns - bitline_lag_ns);
    if (split_mv < 0.0)
      split_mv = 0.0;
    if (split_mv > 1000.0 * vdd_v)
      split_mv = 1000.0 * vdd_v;
    read_error = split_mv < offset_sigmas * offset_sigma_mv;
  end

  // supply rails
  wire powered = (vdd !== 1'b0) && (vss !== 1'b1);
  wire array_fed = powered && (vddar !== 1'b0);
  wire asleep = trickle_b === 1'b1 && arr_b === 1'b1;

  // Each rail follows an exponential toward a target that holds until a switch moves, so the rails
  // are brought up to date at every switch change and stepped coarsely while every switch is open.
  realtime rails_at = 0.0;
  real target0 = 0.0, tau0 = 1.0, target1 = 0.0, tau1 = 1.0;
  real vddp_target = 0.0, vddp_tau = 1.0;
  real periphery_width;

  // a bank whose clamp was cut stays marked until a power-down keeps it, and its wake-up rises
  // from near ground on its own time constant
  logic [1:0] bank_off = 2'b00;

  task automatic bank_rail(input logic cut, input logic off, output real target, output real tau);
    if (!array_fed) begin
      target = 0.0;
      tau = vdda_on_tau_ns;
    end else if (cut === 1'b1) begin
      target = vdda_off_v;
      tau = vdda_off_tau_ns;
    end else if (off && !asleep) begin
      target = vdd_v;
      tau = vdda_wake_tau_ns;
    end else if (trickle_b === 1'b0) begin
      // the fitted time constant runs from the trickle's edge, which brings a kept rail most of the
      // way before the main switch closes
      target = vdd_v;
      tau = vdda_on_tau_ns;
    end else begin
      target = vdda_clamp_v;
      tau = vdda_retention_tau_ns;
    end
  endtask

  task automatic update_rails();
    real elapsed = $realtime - rails_at;

    // the interval just ended
    vdda0 = target0 + (vdda0 - target0) * $exp(-elapsed / tau0);
    vdda1 = target1 + (vdda1 - target1) * $exp(-elapsed / tau1);
    vddp = vddp_target + (vddp - vddp_target) * $exp(-elapsed / vddp_tau);
    rails_at = $realtime;

    // the switches from here on
    if (clamp_b0 === 1'b1)
      bank_off[0] = 1'b1;
    else if (asleep)
      bank_off[0] = 1'b0;
    if (clamp_b1 === 1'b1)
      bank_off[1] = 1'b1;
    else if (asleep)
      bank_off[1] = 1'b0;
    bank_rail(clamp_b0, bank_off[0], target0, tau0);
    bank_rail(clamp_b1, bank_off[1], target1, tau1);

    // periphery segments, 20 um of trickle and three of 200 um
    periphery_width = 20.0 * (per_b0 === 1'b0) + 200.0 * (per_b1 === 1'b0)
                    + 200.0 * (per_b2 === 1'b0) + 200.0 * (per_b3 === 1'b0);
    if (!powered) begin
      vddp = 0.0;
      vddp_target = 0.0;
      vddp_tau = vddp_discharge_tau_ns;
    end else if (periphery_width > 0.0) begin
      vddp_target = vdd_v;
      vddp_tau = 20.0 * vddp_trickle_tau_ns / periphery_width;
    end else begin
      vddp_target = 0.0;
      vddp_tau = vddp_discharge_tau_ns;
    end

    // a kept bank draws half the retention current of the whole array
    retention_ua = 0.0;
    if (array_fed && asleep)
      retention_ua = (clamp_b0 === 1'b1 ? off_bank_current_ua : 0.5 * retention_current_ua)
                   + (clamp_b1 === 1'b1 ? off_bank_current_ua : 0.5 * retention_current_ua);
  endtask

  always @(trickle_b, arr_b, clamp_b0, clamp_b1, per_b0, per_b1, per_b2, per_b3, powered, array_fed)
    update_rails();

  // The rails are stepped for as long as the simulation runs, so a testbench must end with $finish.
  initial begin
    vdda0 = 0.0;
    vdda1 = 0.0;
    vddp = 0.0;
    update_rails();
    forever begin
      fork
        #(asleep ? sleep_step_ns : step_ns);
        @(asleep);
      join_any
      disable fork;
      update_rails();
    end
  end

  // array, bit 16 the even parity of the data bits
  logic [16:0] words [0:15];
  logic [15:0] q_held;
  logic perr_held;
  wire [1:0] bank_kept = {vdda1 >= retention_limit_v, vdda0 >= retention_limit_v};
  wire periphery_up = vddp >= vddp_ready_share * vdd_v;

  // bank 0 is words 0 to 7, bank 1 words 8 to 15, parity bits included
  always @(negedge bank_kept[0])
    for (int word = 0; word < 8; word++)
      words[word] = 'x;

  always @(negedge bank_kept[1])
    for (int word = 8; word < 16; word++)
      words[word] = 'x;

  // input latches, transparent while clk is low
  logic [3:0] a_held;
  logic we_held;
  logic [15:0] d_held;

  always_latch
    if (!clk) begin
      a_held = a;
      we_held = we;
      d_held = d;
    end

  // accesses on the internal clock
  realtime edge_at;
  logic [3:0] accessed;
  logic accessing = 1'b0;

  // the read tree takes the sense latches' outputs, so PERR follows them and not Q
  task automatic deliver(input logic [16:0] value);
    fork
      begin
        #(access_ns);
        if (ready === 1'b1)
          q_held = value[15:0];
      end
      begin
        #(perr_ns);
        if (ready === 1'b1)
          perr_held = ^value;
      end
    join_none
  endtask

  always @(posedge clki)
    if (clki === 1'b1) begin
      edge_at = $realtime;
      accessed = a_held;
      accessing = 1'b1;
      // reduction xor in place of $isunknown, which Icarus 13 gets wrong on a concatenation
      if (^{a_held, we_held} === 1'bx || !periphery_up || !bank_kept[a_held[3]]) begin
        if (we_held !== 1'b0)
          for (int word = 0; word < 16; word++)
            if (^a_held === 1'bx || word == a_held)
              words[word] = 'x;
        if (we_held !== 1'b1)
          deliver('x);
      end else if (we_held)
        words[a_held] = {^d_held, d_held};
      else
        deliver(read_error ? 'x : words[a_held]);
    end

  // a high phase shorter than the wordline pulse reopens the latches during the access
  always @(negedge clk) begin
    if (accessing && $realtime - edge_at < wlen_width_ns) begin
      words[accessed] = 'x;
      q_held = 'x;
      perr_held = 1'bx;
    end
    accessing = 1'b0;
  end

  // set-reset latch cleared while ready is low
  always @(ready)
    if (ready !== 1'b1) begin
      q_held = '0;
      perr_held = 1'b0;
    end

  assign q = (ready === 1'b1) ? q_held : (ready === 1'b0) ? 16'h0000 : 'x;
  assign perr = (ready === 1'b1) ? perr_held : (ready === 1'b0) ? 1'b0 : 1'bx;

endmodule
