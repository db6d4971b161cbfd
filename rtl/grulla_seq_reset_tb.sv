`timescale 1ns/1ps

module grulla_seq_reset_tb;

  localparam int WAKE_CYCLES = 48;

  // only the bench's own signals are initialised, so every flop of the sequencers starts at x
  logic clk_seq_running = 1'b0, clk_running = 1'b1;
  logic clk_seq_stopped = 1'b0, clk_stopped = 1'b0;
  logic pd_running, pd_stopped;
  logic restart = 1'b0;

  logic [5:0] seq_running, seq_stopped;
  logic [5:0] enables_running, enables_stopped;
  logic ready_running, ready_stopped;
  real vout_running, vout_stopped;

  real vin = 0.6;
  real ibias = 10e-6;
  real vdda = 3.3, vddd = 1.2, vss = 0.0;
  logic [3:0] trim = 4'd8;

  int unknowns = 0;

  always #31.25 clk_seq_running = ~clk_seq_running;
  always #500 clk_running = ~clk_running;

  // the stopped clocks start only after the reset has been counted, 7 ns off the running ones
  // to keep their edges away from the release
  initial begin
    wait (restart);
    #7;
    fork
      forever #31.25 clk_seq_stopped = ~clk_seq_stopped;
      forever #500 clk_stopped = ~clk_stopped;
    join
  end

  grulla_seq running (
    .clk_seq(clk_seq_running), .pd(pd_running), .clk(clk_running),
    .bias_en(seq_running[0]), .amp_en(seq_running[1]), .loop_en(seq_running[2]),
    .force_track(seq_running[3]), .clk_en(seq_running[4]), .ready(seq_running[5])
  );

  grulla_seq stopped (
    .clk_seq(clk_seq_stopped), .pd(pd_stopped), .clk(clk_stopped),
    .bias_en(seq_stopped[0]), .amp_en(seq_stopped[1]), .loop_en(seq_stopped[2]),
    .force_track(seq_stopped[3]), .clk_en(seq_stopped[4]), .ready(seq_stopped[5])
  );

  grulla_sampler model_running (
    .vin(vin), .vout(vout_running), .ibias(ibias), .clk(clk_running), .clk_seq(clk_seq_running),
    .pd(pd_running), .trim(trim), .ready(ready_running), .vdda(vdda), .vddd(vddd), .vss(vss)
  );

  grulla_sampler model_stopped (
    .vin(vin), .vout(vout_stopped), .ibias(ibias), .clk(clk_stopped), .clk_seq(clk_seq_stopped),
    .pd(pd_stopped), .trim(trim), .ready(ready_stopped), .vdda(vdda), .vddd(vddd), .vss(vss)
  );

  assign enables_running = {model_running.track, model_running.clk_en, model_running.force_track,
                            model_running.loop_en, model_running.amp_en, model_running.bias_en};
  assign enables_stopped = {model_stopped.track, model_stopped.clk_en, model_stopped.force_track,
                            model_stopped.loop_en, model_stopped.amp_en, model_stopped.bias_en};

  function automatic string case_name(input int index);
    case (index)
      0: return "clocks running, pd asserted";
      1: return "clocks stopped, pd asserted";
      2: return "clocks running, wake-up";
      default: return "clocks stopped, wake-up";
    endcase
  endfunction

  function automatic string output_name(input int index);
    case (index)
      0: return "bias_en";
      1: return "amp_en";
      2: return "loop_en";
      3: return "force_track";
      4: return "clk_en";
      5: return "ready";
      6: return "model bias_en";
      7: return "model amp_en";
      8: return "model loop_en";
      9: return "model force_track";
      10: return "model clk_en";
      11: return "model track";
      12: return "model ready";
      default: return "model vout (NaN)";
    endcase
  endfunction

  // each unknown output counts once in every case
  logic [13:0] seen [4];

  task automatic check(input int index, input logic [5:0] sequencer, input logic [5:0] model,
                       input logic model_ready, input real model_vout);
    logic [13:0] unknown;
    unknown = {model_vout != model_vout, $isunknown(model_ready), 6'b0, 6'b0};
    for (int k = 0; k < 6; k++) begin
      unknown[k] = $isunknown(sequencer[k]);
      unknown[6 + k] = $isunknown(model[k]);
    end
    for (int k = 0; k < 14; k++)
      if (unknown[k] && !seen[index][k]) begin
        seen[index][k] = 1'b1;
        unknowns++;
        $display("unknown: %s, %s at %.4f us", case_name(index), output_name(k), $realtime / 1000.0);
      end
  endtask

  // a state that does not start unknown would let a missing clear pass
  task automatic expect_unknown_start(input string label, input logic [5:0] sequencer,
                                      input logic model_ready);
    if (sequencer !== 6'bxxxxxx || model_ready !== 1'bx)
      $fatal(1, "grulla_seq_reset_tb: the %s sequencer starts at %b, not unknown, so the test shows nothing",
             label, sequencer);
  endtask

  initial begin
    for (int k = 0; k < 4; k++) seen[k] = '0;

    #5;
    expect_unknown_start("running", seq_running, ready_running);
    expect_unknown_start("stopped", seq_stopped, ready_stopped);

    // pd is asserted before the first clk_seq edge at 31.25 ns, because edges with pd low or
    // unknown would load known values into some flops and hide a missing clear
    #5;
    pd_running = 1'b1;
    pd_stopped = 1'b1;

    #10;
    check(1, seq_stopped, enables_stopped, ready_stopped, vout_stopped);

    repeat (8) @(negedge clk_seq_running);
    check(0, seq_running, enables_running, ready_running, vout_running);
    check(1, seq_stopped, enables_stopped, ready_stopped, vout_stopped);

    // a flop that pd leaves unknown can still show at an output once the sequence runs
    restart = 1'b1;
    @(negedge clk_seq_running);
    pd_running = 1'b0;
    pd_stopped = 1'b0;
    repeat (WAKE_CYCLES) begin
      @(negedge clk_seq_running);
      check(2, seq_running, enables_running, ready_running, vout_running);
      check(3, seq_stopped, enables_stopped, ready_stopped, vout_stopped);
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
