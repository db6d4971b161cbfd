`timescale 1ns/1ps

module grulla_sampler_tb;

  localparam real PI = 3.14159265358979;
  localparam real CLK_DELAY = 20.0;
  localparam real HOLD_READ = 488.0;
  localparam real COARSE_STEP = 50.0;
  localparam real FINE_STEP = 0.5;
  localparam real FINE_SPAN = 4.0;

  real vin, vout;
  real ibias = 10e-6, vdda = 3.3, vddd = 1.2, vss = 0.0;
  logic clk = 1'b0, clk_seq = 1'b0, pd = 1'b1;
  logic [3:0] trim = 4'd8;
  logic ready;

  real level, amplitude, frequency, phase, pd_release;
  integer count, first, seq_cycles, file, trace;
  real stop;
  logic [8*256-1:0] path;

  grulla_sampler dut (
    .vin(vin), .vout(vout), .ibias(ibias), .clk(clk), .clk_seq(clk_seq), .pd(pd), .trim(trim),
    .ready(ready), .vdda(vdda), .vddd(vddd), .vss(vss)
  );

  function automatic real source(input real instant);
    source = level + amplitude * $sin(2.0 * PI * frequency * instant * 1e-9 + phase * PI / 180.0);
  endfunction

  initial begin
    if (!$value$plusargs("level=%f", level)) level = 0.6;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.5;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 484.375e3;
    if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
    if (!$value$plusargs("release=%f", pd_release)) pd_release = 300.0;
    if (!$value$plusargs("count=%d", count)) count = 64;
    if (!$value$plusargs("first=%d", first)) first = 4;
    file = 0;
    trace = 0;
    if ($value$plusargs("out=%s", path)) begin
      file = $fopen(path, "w");
      if (file == 0) $fatal(1, "grulla_sampler_tb: cannot write %0s", path);
    end else if ($value$plusargs("trace=%s", path)) begin
      if (!$value$plusargs("stop=%f", stop)) $fatal(1, "grulla_sampler_tb: +trace needs +stop=NS");
      trace = $fopen(path, "w");
      if (trace == 0) $fatal(1, "grulla_sampler_tb: cannot write %0s", path);
      $fwrite(trace, "time v(clk) v(ready) v(vin) v(vout)\n");
      #(stop) $fclose(trace);
      $finish;
    end else
      $fatal(1, "grulla_sampler_tb: no +out=PATH or +trace=PATH");
  end

  // waveform for the wake-up measure; a clk edge gets a row either side
  task automatic trace_row(input real instant, input logic clk_level);
    $fwrite(trace, "%.7e %.3f %.3f %.9e %.9e\n", instant * 1e-9, clk_level === 1'b1 ? vddd : 0.0,
            ready === 1'b1 ? vddd : 0.0, vin, vout);
  endtask

  always @(clk) begin
    if (trace != 0) begin
      trace_row($realtime - 1e-4, ~clk);
      trace_row($realtime, clk);
    end
  end

  always @(ready or vout) if (trace != 0) trace_row($realtime, clk);

  // clk rises at clk_delay and falls 0.5 us later, as the sine clock of the transistor benches
  initial begin
    #(CLK_DELAY);
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end

  // clk_seq runs until ready, as seq_pulses stops it in the sfdr bench
  initial begin
    seq_cycles = 0;
    while (!ready || seq_cycles < 4) begin
      #31.25 clk_seq = 1'b1;
      #31.25 clk_seq = 1'b0;
      if (ready) seq_cycles = seq_cycles + 1;
    end
  end

  initial begin
    #(pd_release) pd = 1'b0;
  end

  // source on a coarse grid, finer just before each clk fall so the hold edge sees the slope, and
  // once just before each read so the hold's feedthrough is current
  initial begin : drive
    real fall, offset;
    vin = source(0.0);
    for (fall = CLK_DELAY + 500.0 - 1000.0; ; fall = fall + 1000.0) begin
      for (offset = 5.0; offset < 1000.0 - FINE_SPAN; offset = offset + COARSE_STEP) begin
        if (offset > HOLD_READ - COARSE_STEP && offset < HOLD_READ) begin
          wait_until(fall + HOLD_READ - 0.5);
          vin = source($realtime);
        end
        wait_until(fall + offset);
        vin = source($realtime);
      end
      for (offset = 1000.0 - FINE_SPAN; offset < 1000.0; offset = offset + FINE_STEP) begin
        wait_until(fall + offset);
        vin = source($realtime);
      end
    end
  end

  task automatic wait_until(input real instant);
    if (instant > $realtime) #(instant - $realtime);
  endtask

  // held samples at the read instant of each fall
  initial begin : record
    integer k;
    real fall;
    #0;
    if (file == 0) disable record;
    for (k = 0; k < first + count; k++) begin
      fall = CLK_DELAY + 500.0 + 1000.0 * k;
      #(fall + HOLD_READ - $realtime);
      if (k >= first) begin
        if (!ready) $fatal(1, "grulla_sampler_tb: ready is low at the sample read at %0.1f ns", $realtime);
        $fwrite(file, "%.6e %.12e\n", $realtime * 1e-9, vout);
      end
    end
    $fclose(file);
    $finish;
  end

endmodule
