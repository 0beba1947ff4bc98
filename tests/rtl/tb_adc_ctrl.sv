// Conversion control testbench
`timescale 1ns/1ps

module tb_adc_ctrl;

  localparam real PERIOD            = 1000.0;
  localparam int  CONVERSION_CLOCKS = 26;
  localparam int  SAMPLE_CLOCKS     = 4;
  localparam int  CODE_BITS         = 10;
  localparam int  RELEASE_CLOCKS    = 2;
  localparam int  WAIT_LIMIT        = 40;
  localparam logic [9:0] RESET_CODE = 10'b10_0000_0000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp = 1'b0;
  logic [1:0] rsel = 2'b00;
  logic       smp;
  logic       pre_smp;
  logic [9:0] dp;
  logic [9:0] dn;
  logic [9:0] dout;
  logic       done;

  real u = 0.0;

  int passed         = 0;
  int failed         = 0;
  int reset_unknowns = 0;
  int timing_errors  = 0;
  int conversions    = 0;

  adc_ctrl dut (
    .clk  (clk),
    .rst_n(rst_n),
    .comp (comp),
    .rsel (rsel),
    .smp  (smp),
    .pre_smp(pre_smp),
    .dp   (dp),
    .dn   (dn),
    .dout (dout),
    .done (done)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // Conversion length of each select value
  // 00 and 11 give the 4-bit ramp, 01 the 3-bit and 10 the 2-bit one, and the
  // SAR takes the bits that the ramp leaves.
  function automatic int ramp_bits(input logic [1:0] select);
    case (select)
      2'b01:   return 3;
      2'b10:   return 2;
      default: return 4;
    endcase
  endfunction

  function automatic int length_of(input logic [1:0] select);
    return SAMPLE_CLOCKS + CODE_BITS - ramp_bits(select) + (1 << ramp_bits(select));
  endfunction

  // Mode of the running conversion, kept by the stimulus
  // rsel changes only while reset is asserted, so the first conversion after a
  // release uses the 4-bit ramp and every later one the select.
  int length = CONVERSION_CLOCKS;

  // Ideal comparator
  // The decision changes only in the low phase, as the latch and SR latch do,
  // and holds through the high phase into the rising edge.
  always @(negedge clk) begin
    #(PERIOD / 10.0);
    comp = (u >= real'(16 * dp[9:4] + dp[3:0]));
  end

  // Watch the protocol
  int   clocks     = 0;
  int   smp_clocks = 0;
  bit   armed      = 1'b0;
  logic done_last  = 1'b0;
  logic [9:0] dout_last = '0;

  task automatic timing_error(input string what);
    timing_errors++;
    if (timing_errors <= 10) $display("  timing error at %0.0f ns: %s", $realtime, what);
  endtask

  always @(posedge clk) begin
    #1;
    if (rst_n !== 1'b1) begin
      if (rst_n === 1'b0 && pre_smp !== 1'b0) timing_error("pre_smp high in reset");
      armed      = 1'b0;
      clocks     = 0;
      smp_clocks = 0;
      done_last  = done;
      dout_last  = dout;
    end else begin
      if ($isunknown({smp, dp, dn, dout, done}) || $isunknown(pre_smp)) timing_error("unknown output");
      if (pre_smp === 1'b1 && smp !== 1'b1) timing_error("pre_smp high outside the sample phase");
      if (armed && pre_smp !== smp) timing_error("pre_smp does not follow smp");
      if (dn !== ~dp) timing_error("dn is not the complement of dp");
      if (smp === 1'b1 && dp !== RESET_CODE) timing_error("dp is not the reset code while sampling");

      clocks++;
      if (done === 1'b1 && done_last !== 1'b1) begin
        if (armed) begin
          conversions++;
          if (clocks != length)
            timing_error($sformatf("conversion took %0d clocks, expected %0d", clocks, length));
          if (smp_clocks != SAMPLE_CLOCKS)
            timing_error($sformatf("sampled for %0d clocks", smp_clocks));
        end
        armed      = 1'b1;
        clocks     = 0;
        smp_clocks = smp;
      end else begin
        smp_clocks += smp;
        if (dout !== dout_last) timing_error("dout changed without done");
      end
      if (done === 1'b1 && done_last === 1'b1) timing_error("done high for more than one clock");

      done_last = done;
      dout_last = dout;
    end
  end

  // Check that smp moves only on a rising clk edge
  realtime last_rise    = -1.0;
  int      smp_off_edge = 0;

  always @(posedge clk) last_rise = $realtime;

  always @(smp) begin
    if (rst_n === 1'b1 && $realtime != last_rise) begin
      smp_off_edge++;
      timing_error("smp changed between clock edges");
    end
  end

  // Pulse the phase register between edges
  // In silicon the phase bits can change a little apart and pass through another
  // state. Icarus has no such skew, so the bench forces it a quarter period after
  // each edge, and smp must not follow.
  int glitches = 0;

  always @(posedge clk) begin
    logic [1:0] held;
    #(PERIOD / 4.0);
    if (rst_n === 1'b1) begin
      held = dut.phase;
      if (held == 2'd0) force dut.phase = dut.SEARCH;
      else              force dut.phase = dut.SAMPLE;
      #0.1;
      release dut.phase;
      case (held)
        2'd0:    dut.phase = dut.SAMPLE;
        2'd1:    dut.phase = dut.SEARCH;
        default: dut.phase = dut.RAMP;
      endcase
      glitches++;
    end
  end

  // Record results
  task automatic report(input bit ok, input string text);
    if (ok) begin
      passed++;
      $display("PASS %s", text);
    end else begin
      failed++;
      $display("FAIL %s", text);
    end
  endtask

  function automatic int expected_code(input real level);
    real whole;
    whole = $floor(level);
    if (whole < 0.0) return 0;
    if (whole > 1023.0) return 1023;
    return int'(whole);
  endfunction

  function automatic int count_unknowns();
    logic [32:0] outputs;
    int n;
    outputs = {smp, pre_smp, dp, dn, dout, done};
    n = 0;
    for (int i = 0; i < 33; i++)
      if ($isunknown(outputs[i])) n++;
    return n;
  endfunction

  function automatic bit at_reset_values();
    return smp === 1'b1 && pre_smp === 1'b0 && dp === RESET_CODE && dn === ~RESET_CODE &&
           dout === 10'd0 && done === 1'b0;
  endfunction

  // Count rising edges up to the next done
  task automatic wait_done(output int edges);
    edges = 0;
    do begin
      @(posedge clk);
      #1;
      edges++;
    end while (done !== 1'b1 && edges < WAIT_LIMIT);
  endtask

  // Convert one level from the start of a sample phase
  task automatic convert(input real level, output int code, output int edges);
    u = level;
    wait_done(edges);
    code = (done === 1'b1 && !$isunknown(dout)) ? int'(dout) : -1;
  endtask

  task automatic run_case(input string name, input real level);
    int code;
    int edges;
    int expected;
    expected = expected_code(level);
    convert(level, code, edges);
    report(code == expected && edges == length,
           $sformatf("%s: u = %0.2f LSB, code %0d, expected %0d, %0d clocks of %0d",
                     name, level, code, expected, edges, length));
  endtask

  // Check reset and the first conversion after it
  // The select is changed while reset is asserted. The first conversion after
  // the release uses the 4-bit ramp whatever the select, and later ones the select.
  task automatic check_reset(input string name, input logic [1:0] select, input real level);
    int code;
    int edges;
    int unknowns;
    bit values_ok;

    #(PERIOD * 0.37);
    rst_n = 1'b0;
    rsel  = select;
    #5;
    unknowns  = count_unknowns();
    values_ok = at_reset_values();

    repeat (3) begin
      @(posedge clk);
      #1;
      unknowns += count_unknowns();
      values_ok &= at_reset_values();
    end

    #(PERIOD * 0.21);
    rst_n = 1'b1;
    u = level;
    edges = 0;
    do begin
      @(posedge clk);
      #1;
      edges++;
      unknowns += count_unknowns();
      if (edges <= RELEASE_CLOCKS) values_ok &= at_reset_values();
    end while (done !== 1'b1 && edges < WAIT_LIMIT + RELEASE_CLOCKS);
    code = (done === 1'b1 && !$isunknown(dout)) ? int'(dout) : -1;

    reset_unknowns += unknowns;
    report(unknowns == 0 && values_ok, $sformatf("%s: outputs at reset values, %0d unknown bits", name, unknowns));
    report(code == expected_code(level) && edges == RELEASE_CLOCKS + CONVERSION_CLOCKS,
           $sformatf("%s: first conversion code %0d, expected %0d, done %0d clocks after release, expected %0d",
                     name, code, expected_code(level), edges, RELEASE_CLOCKS + CONVERSION_CLOCKS));
    length = length_of(select);
  endtask

  // Sweep every code centre
  task automatic sweep();
    int code;
    int edges;
    int misses;
    misses = 0;
    for (int k = 0; k < 1024; k++) begin
      convert(real'(k) + 0.5, code, edges);
      if (code != k || edges != length) begin
        misses++;
        if (misses <= 5) $display("  code centre %0d.5 read %0d in %0d clocks", k, code, edges);
      end
    end
    report(misses == 0, $sformatf("sweep of 1024 code centres in %0d clocks each: %0d wrong", length, misses));
  endtask

  // Convert the cases of one select value
  // Residue span - 1.5 first inverts at the last count of the ramp.
  task automatic run_mode(input logic [1:0] select);
    int  span;
    int  words [3];
    real residues [4];

    span     = 1 << ramp_bits(select);
    words    = '{0, 512 / span, 1024 / span - 1};
    residues = '{span - 2.5, span - 1.5, span - 0.5, -0.5};
    $display("rsel %b", select);
    check_reset($sformatf("reset to rsel %b", select), select, 600.5 - 64.0 * select);

    // Convert the ramp-edge cases
    foreach (words[w]) begin
      foreach (residues[r]) begin
        run_case($sformatf("rsel %b, B = %0d, residue %0.1f", select, words[w], residues[r]),
                 real'(span * words[w]) + residues[r]);
      end
    end

    // Convert beyond full scale
    run_case($sformatf("rsel %b, below zero", select), -3.0);
    run_case($sformatf("rsel %b, above full scale", select), 1030.0);
    run_case($sformatf("rsel %b, midscale transition", select), 512.0);

    sweep();
  endtask

  initial begin
    // Start with a power-on reset
    rst_n = 1'b1;
    #10;
    $display("reset at power-on");
    check_reset("power-on reset", 2'b00, 600.5);
    run_case("after power-on", 611.5);

    // Every select value
    run_mode(2'b00);
    run_mode(2'b01);
    run_mode(2'b10);
    run_mode(2'b11);

    // Reset in the middle of a ramp
    repeat (12) @(posedge clk);
    $display("reset during a conversion");
    check_reset("reset during ramp", 2'b01, 300.5);

    run_case("after reset", 700.25);

    report(smp_off_edge == 0 && glitches > 1000,
           $sformatf("smp: %0d changes between clock edges over %0d pulses of the phase register",
                     smp_off_edge, glitches));

    report(timing_errors == 0 && conversions > 1000,
           $sformatf("timing: %0d conversions of their mode's length, done one clock wide, dout loads only with done, %0d errors",
                     conversions, timing_errors));

    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // Stop a hung run
  initial begin
    #(PERIOD * 200000.0);
    $display("FAIL time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
