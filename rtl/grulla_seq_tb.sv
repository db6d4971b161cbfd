`timescale 1ns/1ps

module grulla_seq_tb;

  // wake-up counts in clk_seq edges after pd's release, typed from the wake-up budget and kept
  // apart from the sequencer's parameters
  localparam int PD_SYNC = 2;
  localparam int BIAS_EDGE = PD_SYNC + 1;
  localparam int AMP_EDGE = BIAS_EDGE + 1;
  localparam int LOOP_EDGE = BIAS_EDGE + 5;
  localparam int COUNT_END_EDGE = LOOP_EDGE + 3;
  localparam int GUARD = 3;
  localparam int CLK_SYNC = 2;

  // a clk fall after the window edge is detected GUARD edges after the count's end or later,
  // and ready follows on the edge after the detection
  localparam int WINDOW_EDGE = COUNT_END_EDGE + GUARD - CLK_SYNC;
  localparam int READY_LATENCY = CLK_SYNC + 1;

  // releases
  localparam int RELEASES = 32;
  localparam int SLOTS = 16;
  localparam int SEED = 1207;
  localparam int ABORT_EVERY = 9;

  // limits by count
  localparam int READY_WAIT = 48;
  localparam int FIRST_POWER_DOWN = 6;
  localparam int WATCHDOG_CYCLES = 400;

  localparam real LSB = 1.0 / 1024;
  localparam real HOLD_READ = 490.0;
  localparam real FIN = 484.375e3;
  localparam real PI = 3.14159265358979;

  // clk_seq runs 128 ppm slow against clk, as two free sources can, so the clk falls walk across
  // the clk_seq cycle; clk's odd picosecond keeps its edges off every clk_seq edge
  localparam int CLK_SEQ_PS = 62508;
  localparam real CLK_SEQ_HALF = CLK_SEQ_PS / 2000.0;
  localparam real CLK_START = 20.001;

  logic clk_seq = 1'b0, clk = 1'b0;
  logic pd, pd_reference;
  real vin = 0.6, vout, vout_reference;
  real ibias = 10e-6;
  real vdda = 3.3, vddd = 1.2, vss = 0.0;
  logic [3:0] trim = 4'd8;
  logic ready, ready_reference;

  always #CLK_SEQ_HALF clk_seq = ~clk_seq;

  initial begin
    #CLK_START;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  // input sine in 10 ns steps, and 50 ps steps within 2 ns of each clk fall, where the model
  // takes vin and its slope; every update stays on the 50 ps grid, which no clk edge meets
  initial forever begin
    real position, next;
    vin = 0.6 + 0.5 * $sin(2.0 * PI * FIN * $realtime * 1e-9);
    position = $realtime - CLK_START - 500.0;
    position = position - 1000.0 * $floor(position / 1000.0);
    if (position < 2.0 || position >= 998.0)
      next = $realtime + 0.05;
    else if (position > 988.0)
      next = 0.05 * $ceil(($realtime + 998.0 - position) / 0.05);
    else
      next = $realtime + 10.0;
    #(next - $realtime);
  end

  grulla_sampler dut (
    .vin(vin), .vout(vout), .ibias(ibias), .clk(clk), .clk_seq(clk_seq), .pd(pd), .trim(trim),
    .ready(ready), .vdda(vdda), .vddd(vddd), .vss(vss)
  );

  // settled reference, released once at the start
  grulla_sampler reference (
    .vin(vin), .vout(vout_reference), .ibias(ibias), .clk(clk), .clk_seq(clk_seq), .pd(pd_reference),
    .trim(trim), .ready(ready_reference), .vdda(vdda), .vddd(vddd), .vss(vss)
  );

  logic [5:0] outputs;
  assign outputs = {ready, dut.clk_en, dut.force_track, dut.loop_en, dut.amp_en, dut.bias_en};

  function automatic string output_name(input int index);
    case (index)
      0: return "bias_en";
      1: return "amp_en";
      2: return "loop_en";
      3: return "force_track";
      4: return "clk_en";
      5: return "ready";
      default: return "track";
    endcase
  endfunction

  int failures = 0;
  int wake = 0;
  int seed = SEED;

  function automatic int draw(input int low, input int high);
    return low + $urandom(seed) % (high - low + 1);
  endfunction

  function automatic int abort_edge(input int index);
    case (index % 4)
      0: return LOOP_EDGE - 3;
      1: return LOOP_EDGE + 1;
      2: return COUNT_END_EDGE + 1;
      default: return WINDOW_EDGE + 2;
    endcase
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("failure at %.4f us, wake-up %0d: %s", $realtime / 1000.0, wake, message);
  endtask

  // bench state of the wake-up
  bit released = 1'b0;
  int edges = 0;
  int window_fall_edge = -1;
  int ready_edge = 0;
  realtime last_fall = 0.0, flagged_fall = 0.0, ready_rise = 0.0;
  logic [6:0] reported = '0;

  always @(posedge clk_seq) if (released) edges++;

  always @(negedge clk) begin
    last_fall = $realtime;
    if (released && window_fall_edge < 0 && edges >= WINDOW_EDGE) window_fall_edge = edges;
  end

  always @(posedge ready) begin
    ready_rise = $realtime;
    ready_edge = edges;
    flagged_fall = last_fall;
  end

  // coverage of the cases that the checks below must meet
  int forced_clk_low = 0, gated_clk_high = 0, fall_before_window = 0, fall_after_window = 0;

  always @(negedge clk) if (released) begin
    if (edges == WINDOW_EDGE - 1) fall_before_window++;
    if (edges == WINDOW_EDGE) fall_after_window++;
  end

  function automatic logic [6:0] expected_outputs();
    logic bias, amp, loop, forced, flagged;
    if (!released) return '0;
    bias = edges >= BIAS_EDGE;
    amp = edges >= AMP_EDGE;
    loop = edges >= LOOP_EDGE;
    forced = edges >= LOOP_EDGE && edges < COUNT_END_EDGE;
    flagged = window_fall_edge >= 0 && edges >= window_fall_edge + READY_LATENCY;
    return {forced | (clk & loop), flagged, loop, forced, loop, amp, bias};
  endfunction

  // outputs and the switch against the counts, mid-way between clk_seq edges
  always @(negedge clk_seq) begin
    logic [6:0] expected, actual;
    expected = expected_outputs();
    actual = {dut.track, outputs};
    for (int k = 0; k < 7; k++)
      if (actual[k] !== expected[k] && !reported[k]) begin
        reported[k] = 1'b1;
        if (released)
          fail($sformatf("%s is %b at clk_seq edge %0d after the release, expected %b (clk %b)",
                         output_name(k), actual[k], edges, expected[k], clk));
        else
          fail($sformatf("%s is %b in power-down (clk %b)", output_name(k), actual[k], clk));
      end
    if (released && expected[3] && !clk) forced_clk_low++;
    if (released && expected[0] && !expected[4] && clk) gated_clk_high++;
  end

  // samples
  task automatic compare_sample(input string label, input realtime fall);
    real error;
    if (ready_reference !== 1'b1) fail("the reference model is not ready");
    error = vout - vout_reference;
    if (error > 0.5 * LSB || error < -0.5 * LSB)
      fail($sformatf("%s sample of the clk fall at %.4f us is %.6f V, the settled one %.6f V (%.3f LSB off)",
                     label, fall / 1000.0, vout, vout_reference, error / LSB));
  endtask

  // power-down
  task automatic raise_pd();
    pd = 1'b1;
    released = 1'b0;
    reported = '0;
    #0.001;
    for (int k = 0; k < 6; k++)
      if (outputs[k] !== 1'b0) fail($sformatf("%s is %b 1 ps after pd rose", output_name(k), outputs[k]));
    if (dut.track !== 1'b0) fail($sformatf("track is %b 1 ps after pd rose", dut.track));
  endtask

  // vh and vout must stay away from the input while the switch is off
  task automatic stay_in_power_down(input int cycles);
    real vin_low, vin_high, vh_low, vh_high, vout_low, vout_high;
    repeat (SLOTS) @(negedge clk_seq);
    vin_low = vin;
    vin_high = vin;
    vh_low = dut.vh;
    vh_high = dut.vh;
    vout_low = vout;
    vout_high = vout;
    repeat (cycles * SLOTS) begin
      @(negedge clk_seq);
      if (vin < vin_low) vin_low = vin;
      if (vin > vin_high) vin_high = vin;
      if (dut.vh < vh_low) vh_low = dut.vh;
      if (dut.vh > vh_high) vh_high = dut.vh;
      if (vout < vout_low) vout_low = vout;
      if (vout > vout_high) vout_high = vout;
    end
    if (vh_high - vh_low > 0.5 * (vin_high - vin_low))
      fail($sformatf("vh spans %.3f V in power-down against the input's %.3f V",
                     vh_high - vh_low, vin_high - vin_low));
    if (vout_high - vout_low > 0.5 * (vin_high - vin_low))
      fail($sformatf("vout spans %.3f V in power-down against the input's %.3f V",
                     vout_high - vout_low, vin_high - vin_low));
  endtask

  // one wake-up: the release lies in the slot-th clk_seq cycle after a clk rise, offset into it;
  // a non-zero abort_edge raises pd again at that count instead of waiting for ready
  task automatic wake_up(input int slot, input int offset_ps, input int abort_edge);
    int hold_ps;
    realtime release_time;

    @(posedge clk);
    repeat (slot + 1) @(posedge clk_seq);
    #(offset_ps * 0.001);
    wake++;
    edges = 0;
    window_fall_edge = -1;
    reported = '0;
    pd = 1'b0;
    released = 1'b1;
    release_time = $realtime;

    if (abort_edge > 0) begin
      repeat (abort_edge) @(posedge clk_seq);
      #20;
      $display("wake-up %0d: released at %.4f us (slot %0d, %.3f ns into it), pd raised at edge %0d",
               wake, release_time / 1000.0, slot, offset_ps * 0.001, edges);
      raise_pd();
      stay_in_power_down(3);
      return;
    end

    for (int k = 0; k < READY_WAIT && ready !== 1'b1; k++) @(negedge clk_seq);
    if (ready !== 1'b1) begin
      fail($sformatf("ready did not rise within %0d clk_seq cycles of the release", READY_WAIT));
    end else if (ready_rise - flagged_fall > READY_LATENCY * 2 * CLK_SEQ_HALF) begin
      fail($sformatf("ready rose %.3f ns after the clk fall it flags", ready_rise - flagged_fall));
    end else begin
      #(flagged_fall + HOLD_READ - $realtime);
      compare_sample("flagged", flagged_fall);
      $display({"wake-up %0d: released at %.4f us (slot %0d, %.3f ns into it), ready at edge %0d, ",
                "flagged fall at %.4f us, sample %.3f LSB off the settled one"},
               wake, release_time / 1000.0, slot, offset_ps * 0.001, ready_edge, flagged_fall / 1000.0,
               (vout - vout_reference) / LSB);
      #1000;
      compare_sample("next", flagged_fall + 1000.0);
    end

    // pd in mid-hold, on an even picosecond so that it misses the clk_seq edges
    @(negedge clk);
    hold_ps = 100000 + 2 * draw(0, 150000);
    #(hold_ps * 0.001);
    raise_pd();
    stay_in_power_down(2);
  endtask

  int cycles = 0;

  always @(posedge clk) begin
    cycles++;
    if (cycles >= WATCHDOG_CYCLES) begin
      fail($sformatf("watchdog: the bench did not end within %0d clk cycles", WATCHDOG_CYCLES));
      $display("failures = %0d", failures);
      $finish(0);
    end
  end

  initial begin
    int full, slot;

    #1;
    pd = 1'b1;
    pd_reference = 1'b1;
    #99;
    pd_reference = 1'b0;
    repeat (FIRST_POWER_DOWN) @(posedge clk);

    full = 0;
    for (int k = 0; k < RELEASES + RELEASES / (ABORT_EVERY - 1); k++) begin
      if (k % ABORT_EVERY == ABORT_EVERY - 1) begin
        wake_up(k % SLOTS, draw(1, CLK_SEQ_PS - 1), abort_edge(k / ABORT_EVERY));
      end else begin
        slot = full % SLOTS;
        wake_up(slot, draw(1, CLK_SEQ_PS - 1), 0);
        full++;
      end
    end

    // coverage
    if (full < RELEASES) fail($sformatf("only %0d full wake-ups", full));
    if (forced_clk_low == 0) fail("force_track was never high with clk low");
    if (gated_clk_high == 0) fail("clk was never high before clk_en");
    if (fall_before_window == 0) fail("no clk fall came in the clk_seq cycle before ready's window");
    if (fall_after_window == 0) fail("no clk fall came in the first clk_seq cycle of ready's window");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
