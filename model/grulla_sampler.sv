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

  // powers of (vin - 0.6 V), the buffer's of vh and the settling tail's of the step; the defaults
  // are design values, not fits
  real ron_0 = 200.0, ron_1 = 0.0, ron_2 = 0.0, ron_3 = 0.0, ron_4 = 0.0;
  real pedestal_0 = 0.0, pedestal_1 = 0.0, pedestal_2 = 0.0, pedestal_3 = 0.0, pedestal_4 = 0.0;
  real slope_0 = 0.0, slope_1 = 0.0, slope_2 = 0.0, slope_3 = 0.0, slope_4 = 0.0;
  real slope_square_0 = 0.0, slope_square_1 = 0.0;
  real feedthrough = 0.0;
  real acceleration = 0.0;
  real buffer_0 = 0.0, buffer_1 = 0.0, buffer_2 = 0.0, buffer_3 = 0.0;
  real settle_0 = 0.0, settle_1 = 0.0, settle_2 = 0.0, settle_3 = 0.0;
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

  `include "model/grulla_sampler_params.svh"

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

  // hold edge: vh = vin - tau dvin/dt + p(vin) + k(vin) dvin/dt + q(vin) (dvin/dt)^2 + r d2vin/dt2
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
              + (slope_square_0 + slope_square_1 * x) * slope * slope
              + acceleration * chord_rate;
  end

  // settling tail at the read: d(step) from the previous held sample
  real held_last = 0.0, tail = 0.0;

  function real settle_tail(input real step);
    settle_tail = settle_0 + step * (settle_1 + (step < 0.0 ? -step : step) * settle_2 + step * step * settle_3);
  endfunction

  // #0 lets the hold edge's own process set vh first
  always @(negedge track) begin
    #0;
    tail = settle_tail(vh - held_last);
    held_last = vh;
  end

  always @(posedge track) tail = 0.0;

  // buffer: vout = vh + e0 + e1 vh + e2 vh^2 + e3 vh^3 + d(step), one pole, off with its bias
  real buffer_time = 0.0;
  initial vout = 0.0;

  always @(vh or tail or tick) begin
    real dt, target;
    dt = ($realtime - buffer_time) * 1e-9;
    buffer_time = $realtime;
    update_wake();
    target = amp_state * (vh + buffer_0 + vh * (buffer_1 + vh * (buffer_2 + vh * buffer_3)) + tail)
             + (1.0 - amp_state) * vss;
    if (dt > 0.0) vout = settle(vout, target, buffer_tau, dt);
  end

endmodule
