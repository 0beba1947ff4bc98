// Control around the real-number model
`timescale 1ns/1ps

module tb_logic;

  localparam real PERIOD            = 1000.0;
  localparam real COMMON            = 0.6;
  localparam real LSB               = 2.4 / 1024.0;
  localparam int  CONVERSION_CLOCKS = 26;
  localparam int  RELEASE_CLOCKS    = 2;
  localparam int  WAIT_LIMIT        = 60;

  logic       clk = 1'b0;
  logic       rst_n;
  real        vinp = COMMON;
  real        vinn = COMMON;
  logic [9:0] dout;
  logic       done;

  logic [1:0] rsel = 2'b00;

  adc_model dut (.clk, .rst_n, .rsel, .vinp, .vinn, .dout, .done);

  always #(PERIOD / 2.0) clk = ~clk;

  int failures       = 0;
  int reset_unknowns = 0;
  int conversions    = 0;

  task automatic fail(input string text);
    failures++;
    $display("FAIL at %0.0f ns: %s", $realtime, text);
  endtask

  // Input in code units
  // Level x puts Vdiff at (x - 512) LSB, so the ideal code is x rounded down
  // and held between 0 and 1023.
  task automatic set_level(input real level);
    real vdiff;
    vdiff = (level - 512.0) * LSB;
    vinp  = COMMON + vdiff / 2.0;
    vinn  = COMMON - vdiff / 2.0;
  endtask

  function automatic int ideal_code(input real level);
    if (level < 0.0) return 0;
    if (level >= 1023.0) return 1023;
    return int'($floor(level));
  endfunction

  // Watch done and dout at every rising edge
  // done must be high for exactly one clock, dout may change only on the edge
  // that raises done, and done rises every 26 clocks while reset stays released.
  bit         watching   = 1'b0;
  int         since_done = -1;
  logic       done_last  = 1'b0;
  logic [9:0] dout_last  = '0;

  always @(posedge clk) begin
    #1;
    if (watching) begin
      if (since_done >= 0) since_done++;
      if (done === 1'b1) begin
        if (done_last === 1'b1) fail("done high for a second clock");
        if (since_done >= 0 && since_done != CONVERSION_CLOCKS)
          fail($sformatf("done rose %0d clocks after the last one, expected %0d", since_done, CONVERSION_CLOCKS));
        since_done = 0;
      end else if (done !== 1'b0) begin
        fail("done is unknown");
      end else if (dout !== dout_last) begin
        fail($sformatf("dout changed from %0d to %0d without done", dout_last, dout));
      end
    end
    done_last = done;
    dout_last = dout;
  end

  // Convert one level
  // The level set just after a done edge is sampled by the conversion that starts
  // on that edge, and its code loads on the next done edge.
  task automatic convert(input string name, input real level, input int clocks);
    int edges;
    int code;
    set_level(level);
    edges = 0;
    do begin
      @(posedge clk);
      #2;
      edges++;
    end while (done !== 1'b1 && edges < WAIT_LIMIT);
    conversions++;
    code = $isunknown(dout) ? -1 : int'(dout);
    if (done !== 1'b1)
      fail($sformatf("%s: level %0.2f gave no done within %0d clocks", name, level, WAIT_LIMIT));
    else if (code != ideal_code(level))
      fail($sformatf("%s: level %0.2f read code %0d, expected %0d", name, level, code, ideal_code(level)));
    else if (edges != clocks)
      fail($sformatf("%s: level %0.2f took %0d clocks, expected %0d", name, level, edges, clocks));
  endtask

  // Count unknown or floating output bits
  function automatic int unknown_bits();
    logic [31:0] outputs;
    int count;
    outputs = {dut.smp, dut.dp, dut.dn, dout, done};
    count = 0;
    for (int index = 0; index < 32; index++)
      if ($isunknown(outputs[index])) count++;
    return count;
  endfunction

  // Check the outputs after a release
  // Every output bit is checked for x and z at both edges until the next
  // conversion ends, and that conversion must read right, 28 clocks after the
  // release.
  task automatic check_release(input string name, input real level);
    int earlier;
    int unknowns;
    int edges;
    set_level(level);
    earlier  = failures;
    unknowns = 0;
    edges    = 0;
    do begin
      @(posedge clk);
      #2 unknowns += unknown_bits();
      edges++;
      if (done !== 1'b1) begin
        @(negedge clk);
        #1 unknowns += unknown_bits();
      end
    end while (done !== 1'b1 && edges < WAIT_LIMIT);
    reset_unknowns += unknowns;
    if (unknowns != 0)
      $display("FAIL reset %s: %0d unknown output bits after release", name, unknowns);
    conversions++;
    if (done !== 1'b1 || dout !== 10'(ideal_code(level)) || edges != RELEASE_CLOCKS + CONVERSION_CLOCKS)
      fail($sformatf("reset %s: first conversion read %0d in %0d clocks, expected %0d in %0d",
                     name, dout, edges, ideal_code(level), RELEASE_CLOCKS + CONVERSION_CLOCKS));
    $display("reset %s: %0d unknown bits, %0d failures", name, unknowns, failures - earlier);
    since_done = 0;
    done_last  = done;
    dout_last  = dout;
    watching   = 1'b1;
  endtask

  // Assert reset in a given clock of a conversion
  // Reset is asserted 300 ns into clock number stop after the done edge (0 to 3
  // sample, 4 to 9 SAR, 10 to 25 ramp) and released in a low phase three clocks
  // later.
  task automatic reset_in_clock(input string name, input int stop, input real level);
    repeat (stop) @(posedge clk);
    #300;
    watching = 1'b0;
    rst_n    = 1'b0;
    repeat (3) @(posedge clk);
    #(PERIOD * 0.7);
    rst_n = 1'b1;
    check_release(name, level);
  endtask

  real residues [5] = '{0.5, 13.5, 14.5, 15.5, -0.5};
  int  words    [3] = '{0, 32, 63};

  initial begin
    int earlier;

    // Power-on reset
    rst_n = 1'b0;
    set_level(600.5);
    repeat (3) @(posedge clk);
    #(PERIOD * 0.7);
    rst_n = 1'b1;
    check_release("at power-on", 600.5);

    // Residues at the bottom and top of the ramp
    earlier = failures;
    foreach (words[w])
      foreach (residues[r])
        convert($sformatf("B %0d residue %0.1f", words[w], residues[r]),
                16.0 * words[w] + residues[r], CONVERSION_CLOCKS);
    $display("ramp ends: 15 conversions, %0d failures", failures - earlier);

    // Full scale
    earlier = failures;
    convert("at negative full scale", 0.0, CONVERSION_CLOCKS);
    convert("beyond negative full scale", -40.0, CONVERSION_CLOCKS);
    convert("code 0", 0.5, CONVERSION_CLOCKS);
    convert("code 1", 1.5, CONVERSION_CLOCKS);
    convert("code 1022", 1022.5, CONVERSION_CLOCKS);
    convert("code 1023", 1023.5, CONVERSION_CLOCKS);
    convert("at positive full scale", 1024.0, CONVERSION_CLOCKS);
    convert("beyond positive full scale", 1070.0, CONVERSION_CLOCKS);
    $display("full scale: 8 conversions, %0d failures", failures - earlier);

    // Staircase through every code centre
    earlier = failures;
    for (int code = 0; code < 1024; code++)
      convert($sformatf("ramp code %0d", code), code + 0.5, CONVERSION_CLOCKS);
    $display("ramp: 1024 conversions, %0d failures", failures - earlier);

    // Reset in each phase
    reset_in_clock("in sample clock 1", 1, 100.5);
    reset_in_clock("in SAR clock 6", 6, 255.5);
    reset_in_clock("in ramp clock 15", 15, 911.5);
    reset_in_clock("in the last ramp clock", 25, 16.0 * 32 + 14.5);
    convert("after the resets", 383.5, CONVERSION_CLOCKS);

    $display("%0d conversions", conversions);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

  // Stop a hung run
  initial begin
    #(PERIOD * 40000.0);
    $display("FAIL time-out");
    $fatal(1, "tb_logic: time-out");
  end

endmodule
