// Model runs for the measurement code
`timescale 1ns/1ps

module model_bench;

  localparam real PERIOD = 1000.0;
  localparam real COMMON = 0.6;
  localparam real LSB    = 2.4 / 1024.0;
  localparam int  CODES  = 1024;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vinp = COMMON;
  real        vinn = COMMON;
  logic [9:0] dout;
  logic       done;

  logic [1:0] rsel = 2'b00;
  integer     ramp_select;

  adc_model dut (.clk, .rst_n, .rsel, .vinp, .vinn, .dout, .done);

  always #(PERIOD / 2) clk = ~clk;

  // Report the length of the first conversion after the one let pass
  realtime last_done = 0.0;
  integer  done_count = 0;

  always @(posedge done) begin
    done_count++;
    if (done_count == 2)
      $display("model_bench: conversion of %0d clocks", $rtoi(($realtime - last_done) / PERIOD + 0.5));
    last_done = $realtime;
  end

  string  mode, out_path, in_path;
  integer out_file, in_file;

  task automatic set_input(input real vdiff);
    vinp = COMMON + vdiff / 2.0;
    vinn = COMMON - vdiff / 2.0;
  endtask

  // Convert once
  // The input set at a done edge is sampled by the conversion that starts
  // there, and its code loads at the next done edge.
  task automatic convert(input real vdiff, output integer code);
    set_input(vdiff);
    @(posedge done);
    #1 code = dout;
  endtask

  task automatic run_sine();
    integer count, cycles, index, code;
    real    amplitude;
    if (!$value$plusargs("sine_count=%d", count)) $fatal(1, "model_bench: no +sine_count=N");
    if (!$value$plusargs("sine_cycles=%d", cycles)) $fatal(1, "model_bench: no +sine_cycles=M");
    if (!$value$plusargs("sine_amplitude=%f", amplitude)) $fatal(1, "model_bench: no +sine_amplitude=V");
    $display("model_bench: sine of %0d cycles in %0d conversions, %.6f V peak", cycles, count, amplitude);
    for (index = 0; index < count; index++) begin
      convert(amplitude * $sin(2.0 * 3.14159265358979 * cycles * index / count), code);
      $fdisplay(out_file, "%0d", code);
    end
  endtask

  // Find every transition by bisection
  // Transition k is the lowest input whose code is k or more. Each search starts
  // at the one below it, so a missing code gives a zero width, never a gap.
  task automatic run_transitions();
    integer steps, target, step, code;
    real    low, high, middle, previous;
    bit     confirmed;
    if (!$value$plusargs("search_steps=%d", steps)) $fatal(1, "model_bench: no +search_steps=N");
    $display("model_bench: searching 1023 transitions, %0d steps each", steps);
    previous = -1.1 * CODES / 2 * LSB;
    convert(previous, code);
    if (code != 0) $fatal(1, "model_bench: code %0d at %.4f V, the search needs code 0 there", code, previous);
    for (target = 1; target < CODES; target++) begin
      low = previous;
      high = low + 2.0 * LSB;

      // Bisect first and convert the window's top only if no probe reached the code
      // A code is nearly always under 2 LSB wide, so a probe in the window
      // almost always confirms its top, and the search saves one conversion.
      // A wider code moves the window up and bisects again.
      forever begin
        confirmed = 1'b0;
        for (step = 0; step < steps; step++) begin
          middle = (low + high) / 2.0;
          convert(middle, code);
          if (code >= target) begin
            high = middle;
            confirmed = 1'b1;
          end else
            low = middle;
        end
        if (!confirmed) begin
          convert(high, code);
          confirmed = code >= target;
        end
        if (confirmed) break;
        low = high;
        high = high + 2.0 * LSB;
        if (high > 1.1 * CODES / 2 * LSB) $fatal(1, "model_bench: code %0d never reached", target);
      end
      $fdisplay(out_file, "%.9e", high);
      previous = low;
    end
  endtask

  task automatic run_inputs();
    integer status, code;
    real    vdiff;
    if (!$value$plusargs("inputs=%s", in_path)) $fatal(1, "model_bench: no +inputs=PATH");
    in_file = $fopen(in_path, "r");
    if (in_file == 0) $fatal(1, "model_bench: cannot open %s", in_path);
    while (!$feof(in_file)) begin
      status = $fscanf(in_file, "%f\n", vdiff);
      if (status != 1) $fatal(1, "model_bench: %s holds a line that is not a number", in_path);
      convert(vdiff, code);
      $fdisplay(out_file, "%0d", code);
    end
    $fclose(in_file);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: no +mode=sine|transitions|inputs");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_bench: no +out=PATH");
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "model_bench: cannot write %s", out_path);

    // Hold the ramp select from time 0
    // The first conversion after reset still runs the 4-bit ramp, and it is the
    // one let pass below.
    if (!$value$plusargs("rsel=%d", ramp_select)) ramp_select = 0;
    if (ramp_select < 0 || ramp_select > 3) $fatal(1, "model_bench: +rsel=%0d is not 0 to 3", ramp_select);
    rsel = ramp_select[1:0];
    $display("model_bench: ramp select %0d", ramp_select);

    // Release reset and let one conversion pass
    #(3.3 * PERIOD) rst_n = 1'b1;
    @(posedge done);

    if (mode == "sine")             run_sine();
    else if (mode == "transitions") run_transitions();
    else if (mode == "inputs")      run_inputs();
    else $fatal(1, "model_bench: unknown mode %s", mode);
    $fclose(out_file);
    $display("model_bench: done");
    $finish;
  end

endmodule
