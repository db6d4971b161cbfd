`timescale 1ns/1ps

module grulla_sampler (
  input  real        vin,
  output real        vout,
  input  real        ibias,
  input  logic       clk,
  input  logic       clk_seq,
  input  logic       pd,
  input  logic [3:0] trim,
  output logic       ready,
  input  real        vdda,
  input  real        vddd,
  input  real        vss
);

  // fitted terms are powers of (vin - 0.6 V), the buffer's are powers of vh

  // the defaults are design values, not fits: 200 ohm flat Ron at code 8, no pedestal or slope
  // term, an ideal buffer settling to 0.5 LSB of a 1 V step in 400 ns, and wake-up time constants
  // that settle the analog start in 0.3 us and the gate loop in 0.2 us
  real ron_0 = 200.0, ron_1 = 0.0, ron_2 = 0.0, ron_3 = 0.0, ron_4 = 0.0;
  real pedestal_0 = 0.0, pedestal_1 = 0.0, pedestal_2 = 0.0, pedestal_3 = 0.0, pedestal_4 = 0.0;
  real slope_0 = 0.0, slope_1 = 0.0, slope_2 = 0.0, slope_3 = 0.0, slope_4 = 0.0;
  real slope_square_0 = 0.0, slope_square_1 = 0.0;
  real feedthrough = 0.0;
  real buffer_0 = 0.0, buffer_1 = 0.0, buffer_2 = 0.0, buffer_3 = 0.0;
  real buffer_tau = 50e-9;
  real source_res = 50.0;
  real hold_cap = 2.0e-12;
  real node_cap = 0.1e-12;
  real gate_0 = 1.75, gate_1 = 1.2;
  real overdrive = 0.3;
  real overdrive_pedestal = 0.0;
  real bias_tau = 40e-9;
  real amp_tau = 40e-9;
  real loop_tau = 25e-9;

  localparam real FIT_CODE = 8.0;
  localparam real STEP_NS = 50.0;
  localparam real WAKE_STEP = 2e-9;
  localparam real PULL_DOWN_TAU = 5e-9;
  localparam int PARAM_COUNT = 33;

  logic bias_en, amp_en, loop_en, force_track, clk_en;
  logic track;
  real vh = 0.0;

  grulla_seq sequencer (
    .clk_seq(clk_seq),
    .pd(pd),
    .clk(clk),
    .bias_en(bias_en),
    .amp_en(amp_en),
    .loop_en(loop_en),
    .force_track(force_track),
    .clk_en(clk_en),
    .ready(ready)
  );

  // kit a21o clock gate
  assign track = (clk & clk_en) | force_track;

  // parameter file
  typedef logic [8*24-1:0] name_t;

  function name_t param_name(input integer index);
    param_name = "";
    case (index)
      0: param_name = "ron_0";
      1: param_name = "ron_1";
      2: param_name = "ron_2";
      3: param_name = "ron_3";
      4: param_name = "ron_4";
      5: param_name = "pedestal_0";
      6: param_name = "pedestal_1";
      7: param_name = "pedestal_2";
      8: param_name = "pedestal_3";
      9: param_name = "pedestal_4";
      10: param_name = "slope_0";
      11: param_name = "slope_1";
      12: param_name = "slope_2";
      13: param_name = "slope_3";
      14: param_name = "slope_4";
      15: param_name = "buffer_0";
      16: param_name = "buffer_1";
      17: param_name = "buffer_2";
      18: param_name = "buffer_3";
      19: param_name = "buffer_tau";
      20: param_name = "source_res";
      21: param_name = "hold_cap";
      22: param_name = "node_cap";
      23: param_name = "gate_0";
      24: param_name = "gate_1";
      25: param_name = "overdrive";
      26: param_name = "overdrive_pedestal";
      27: param_name = "bias_tau";
      28: param_name = "amp_tau";
      29: param_name = "loop_tau";
      30: param_name = "slope_square_0";
      31: param_name = "slope_square_1";
      32: param_name = "feedthrough";
    endcase
  endfunction

  task assign_param(input integer index, input real value);
    case (index)
      0: ron_0 = value;
      1: ron_1 = value;
      2: ron_2 = value;
      3: ron_3 = value;
      4: ron_4 = value;
      5: pedestal_0 = value;
      6: pedestal_1 = value;
      7: pedestal_2 = value;
      8: pedestal_3 = value;
      9: pedestal_4 = value;
      10: slope_0 = value;
      11: slope_1 = value;
      12: slope_2 = value;
      13: slope_3 = value;
      14: slope_4 = value;
      15: buffer_0 = value;
      16: buffer_1 = value;
      17: buffer_2 = value;
      18: buffer_3 = value;
      19: buffer_tau = value;
      20: source_res = value;
      21: hold_cap = value;
      22: node_cap = value;
      23: gate_0 = value;
      24: gate_1 = value;
      25: overdrive = value;
      26: overdrive_pedestal = value;
      27: bias_tau = value;
      28: amp_tau = value;
      29: loop_tau = value;
      30: slope_square_0 = value;
      31: slope_square_1 = value;
      32: feedthrough = value;
    endcase
  endtask

  initial begin : read_params
    name_t name;
    logic [8*256-1:0] path, line;
    integer file, count, k, index;
    real value;
    bit seen [0:PARAM_COUNT-1];

    if ($value$plusargs("grulla_params=%s", path)) begin
      for (k = 0; k < PARAM_COUNT; k++) seen[k] = 1'b0;
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "grulla_sampler: cannot open %0s", path);
      while ($fgets(line, file)) begin
        count = $sscanf(line, "%s %f", name, value);
        if (count <= 0) continue;
        if (count != 2) $fatal(1, "grulla_sampler: garbled line in %0s: %0s", path, line);
        index = -1;
        for (k = 0; k < PARAM_COUNT; k++) if (param_name(k) == name) index = k;
        if (index < 0) $fatal(1, "grulla_sampler: unknown parameter %0s in %0s", name, path);
        assign_param(index, value);
        seen[index] = 1'b1;
      end
      $fclose(file);
      for (k = 0; k < PARAM_COUNT; k++)
        if (!seen[k]) $fatal(1, "grulla_sampler: %0s missing from %0s", param_name(k), path);
    end
  end

  function real poly(input real x, input real c0, c1, c2, c3, c4);
    poly = c0 + x * (c1 + x * (c2 + x * (c3 + x * c4)));
  endfunction

  // R2's taps sit at 0.78 + 0.03 code of nominal
  function real trim_scale();
    trim_scale = (0.78 + 0.03 * trim) / (0.78 + 0.03 * FIT_CODE);
  endfunction

  // coarse internal step, so vh in track and vout settling are current between input events
  logic tick = 1'b0;
  always #(STEP_NS) tick = ~tick;

  // wake-up: bias, op-amp and gate-line states, each settling from its enable
  real bias_state = 0.0, amp_state = 0.0, gate_state = 0.0;
  real wake_time = 0.0;
  logic wake_quiet = 1'b0;
  logic bias_on = 1'b0, amp_on = 1'b0, loop_on = 1'b0;

  function real settle(input real state, input real target, input real tau, input real dt);
    settle = target + (state - target) * $exp(-dt / tau);
  endfunction

  // amp_state feeds gate_state, so the states advance together in short steps
  task update_wake();
    real dt, step;
    dt = ($realtime - wake_time) * 1e-9;
    wake_time = $realtime;
    if (wake_quiet) return;
    while (dt > 0.0) begin
      step = (dt < WAKE_STEP) ? dt : WAKE_STEP;
      dt = dt - step;
      bias_state = settle(bias_state, bias_on ? 1.0 : 0.0, bias_tau, step);
      amp_state = settle(amp_state, amp_on ? bias_state : 0.0, amp_tau, step);
      gate_state = loop_on ? settle(gate_state, amp_state, loop_tau, step)
                           : settle(gate_state, 0.0, PULL_DOWN_TAU, step);
      if (wake_settled()) begin
        wake_quiet = 1'b1;
        dt = 0.0;
      end
    end
  endtask

  function bit near(input real a, input real b);
    near = (a - b) < 1e-12 && (b - a) < 1e-12;
  endfunction

  function bit wake_settled();
    wake_settled = near(bias_state, bias_on ? 1.0 : 0.0) && near(amp_state, amp_on ? bias_state : 0.0)
                   && near(gate_state, loop_on ? amp_state : 0.0);
  endfunction

  always @(tick) update_wake();

  // the interval up to an enable's edge settles towards the enables before it
  always @(bias_en or amp_en or loop_en) begin
    update_wake();
    bias_on = bias_en === 1'b1;
    amp_on = amp_en === 1'b1;
    loop_on = loop_en === 1'b1;
    wake_quiet = 1'b0;
  end

  // switch overdrive as a fraction of the settled one; the line lies gate_state of its settled level
  function real overdrive_fraction(input real x);
    real line;
    line = gate_0 + gate_1 * x;
    overdrive_fraction = 1.0 - (1.0 - gate_state) * line / overdrive;
  endfunction

  // track: vh follows vin through tau = (Ron + Rs)(CH + Cp), exact for a linear input between updates
  real vin_last = 0.0, vin_time = 0.0, vin_slope = 0.0;
  real track_time = 0.0;
  real vin_held = 0.0;
  logic tracking = 1'b0;

  function real vin_now();
    vin_now = vin_last + vin_slope * ($realtime - vin_time) * 1e-9;
  endfunction

  // at the hold edge the slope is carried on from the last two chords when both are short
  real chord_center = 0.0, chord_last = -1e9, chord_rate = 0.0;

  function real edge_slope();
    edge_slope = vin_slope + chord_rate * ($realtime - chord_last) * 1e-9;
  endfunction

  function real edge_vin();
    real dt;
    dt = ($realtime - vin_time) * 1e-9;
    edge_vin = vin_last + (vin_slope + chord_rate * (vin_time - chord_last) * 1e-9) * dt
               + 0.5 * chord_rate * dt * dt;
  endfunction

  function real track_tau(input real x, input real fraction);
    track_tau = (poly(x, ron_0, ron_1, ron_2, ron_3, ron_4) * trim_scale() / fraction + source_res)
                * (hold_cap + node_cap);
  endfunction

  task integrate_track();
    real dt, x, fraction, tau, line_start;
    dt = ($realtime - track_time) * 1e-9;
    track_time = $realtime;
    if (!tracking || dt <= 0.0) return;
    update_wake();
    x = vin_now() - 0.6;
    fraction = overdrive_fraction(x);
    if (fraction < 1e-3) return;
    tau = track_tau(x, fraction);
    line_start = vin_now() - vin_slope * dt;
    vh = vin_now() - tau * vin_slope + (vh - line_start + tau * vin_slope) * $exp(-dt / tau);
  endtask

  // the slope of the new segment applies to the interval just ended; in hold the input couples
  // into vh through the switch's off-state capacitance
  always @(vin) begin
    if (vin != vin_last) begin
      if (!tracking) begin
        vh = vh + feedthrough * (vin - vin_held);
        vin_held = vin;
      end
      if ($realtime > vin_time) begin
        chord_center = 0.5 * ($realtime + vin_time);
        chord_rate = (chord_center - chord_last < 2.0)
                     ? ((vin - vin_last) / (($realtime - vin_time) * 1e-9) - vin_slope)
                       / ((chord_center - chord_last) * 1e-9)
                     : 0.0;
        vin_slope = (vin - vin_last) / (($realtime - vin_time) * 1e-9);
        chord_last = chord_center;
      end
      vin_last = vin;
      vin_time = $realtime;
    end
    integrate_track();
  end

  always @(tick) integrate_track();

  always @(posedge track) begin
    integrate_track();
    tracking = 1'b1;
  end

  // hold edge: vh = vin - tau dvin/dt + p(vin) + k(vin) dvin/dt + q(vin) (dvin/dt)^2
  always @(negedge track) begin
    real x, fraction, slope;
    integrate_track();
    tracking = 1'b0;
    vin_held = vin_now();
    x = edge_vin() - 0.6;
    slope = edge_slope();
    fraction = overdrive_fraction(x);
    if (fraction >= 1e-3)
      vh = vh + (edge_vin() - vin_now()) - track_tau(x, fraction) * (slope - vin_slope)
              + poly(x, pedestal_0, pedestal_1, pedestal_2, pedestal_3, pedestal_4)
              + overdrive_pedestal * (1.0 - fraction)
              + poly(x, slope_0, slope_1, slope_2, slope_3, slope_4) * slope
              + (slope_square_0 + slope_square_1 * x) * slope * slope;
  end

  // buffer: vout = vh + e0 + e1 vh + e2 vh^2 + e3 vh^3, one pole, off with its bias
  real buffer_time = 0.0;
  initial vout = 0.0;

  always @(vh or tick) begin
    real dt, target;
    dt = ($realtime - buffer_time) * 1e-9;
    buffer_time = $realtime;
    update_wake();
    target = amp_state * (vh + buffer_0 + vh * (buffer_1 + vh * (buffer_2 + vh * buffer_3)))
             + (1.0 - amp_state) * vss;
    if (dt > 0.0) vout = settle(vout, target, buffer_tau, dt);
  end

endmodule
