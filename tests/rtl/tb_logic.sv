// Control around the real-number model
`timescale 1ns/1ps

module tb_logic;

  localparam real PERIOD         = 1000.0;
  localparam real COMMON         = 0.6;
  localparam real LSB            = 2.4 / 1024.0;
  localparam int  SAMPLE_CLOCKS  = 4;
  localparam int  CODE_BITS      = 10;
  localparam int  RELEASE_CLOCKS = 2;
  localparam int  WAIT_LIMIT     = 40;
  localparam int  PRINT_LIMIT    = 50;

  // Latency of a select change
  // A select must be in the second synchroniser flip-flop and in the flip-flop
  // behind it before the edge that starts a sample phase. A change made in clock
  // j of a conversion of N clocks (clock 0 the first sample clock) therefore
  // applies to the next conversion when j <= N - 4, and one conversion later
  // when it falls in the last three clocks. With the pins a little apart, the
  // later pin sets the clock.
  localparam int  SELECT_LATENCY = 4;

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
    if (failures <= PRINT_LIMIT)
      $display("FAIL at %0.0f ns: %s", $realtime, text);
    else if (failures == PRINT_LIMIT + 1)
      $display("FAIL lines after the first %0d are not printed", PRINT_LIMIT);
  endtask

  // Ramp bits of each select value
  function automatic int ramp_bits(input logic [1:0] select);
    case (select)
      2'b01:   return 3;
      2'b10:   return 2;
      default: return 4;
    endcase
  endfunction

  function automatic int ramp_span(input logic [1:0] select);
    return 1 << ramp_bits(select);
  endfunction

  function automatic int ramp_start(input logic [1:0] select);
    return SAMPLE_CLOCKS + CODE_BITS - ramp_bits(select);
  endfunction

  function automatic int length_of(input logic [1:0] select);
    return ramp_start(select) + ramp_span(select);
  endfunction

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
  // done must be high for exactly one clock, and dout may change only on the
  // edge that raises done. Each conversion's length is checked where it is run.
  bit         watching  = 1'b0;
  logic       done_last = 1'b0;
  logic [9:0] dout_last = '0;

  always @(posedge clk) begin
    #1;
    if (watching) begin
      if (done === 1'b1) begin
        if (done_last === 1'b1) fail("done high for a second clock");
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

  // Change the select in one clock of the conversion that runs
  // Called at the done edge that starts the conversion. With a skew, the pin
  // that differs first changes 10 ns before the edge that ends the clock and
  // the other 10 ns after it, so the synchroniser catches a value between them.
  task automatic change_select(input int clock, input logic [1:0] select, input int first_bit);
    repeat (clock) @(posedge clk);
    @(negedge clk);
    if (first_bit < 0) begin
      rsel = select;
    end else begin
      #(PERIOD / 2.0 - 10.0);
      rsel[first_bit] = select[first_bit];
      #20.0;
      rsel = select;
    end
  endtask

  // Convert three levels across a select change
  // The running conversion keeps its mode and length, and the next one takes
  // the new mode if the change, or its later pin, is made by clock N - 4.
  int change_cases = 0;

  task automatic convert_across(input string name, input logic [1:0] select, input int clock,
                                input int first_bit);
    logic [1:0] old_select;
    int         applied;
    real        level;
    old_select = rsel;
    applied    = (first_bit < 0 ? clock : clock + 1) <= length_of(old_select) - SELECT_LATENCY;
    level      = real'((37 + 389 * change_cases) % 1024) + 0.5;
    change_cases++;
    fork
      convert($sformatf("%s, running", name), level, length_of(old_select));
      change_select(clock, select, first_bit);
    join
    convert($sformatf("%s, next", name), 1023.0 - level, length_of(applied ? select : old_select));
    convert($sformatf("%s, after", name), real'((int'(level) + 512) % 1024) + 0.5, length_of(select));
  endtask

  // Count unknown or floating output bits
  function automatic int unknown_bits();
    logic [32:0] outputs;
    int count;
    outputs = {dut.smp, dut.ctrl.pre_smp, dut.dp, dut.dn, dout, done};
    count = 0;
    for (int index = 0; index < 33; index++)
      if ($isunknown(outputs[index])) count++;
    return count;
  endfunction

  // Check the outputs after a release
  // Every output bit is checked for x and z at both edges until the next
  // conversion ends. That conversion uses the 4-bit ramp whatever the select,
  // and must read right 28 clocks after the release.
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
    if (done !== 1'b1 || dout !== 10'(ideal_code(level)) || edges != RELEASE_CLOCKS + length_of(2'b00))
      fail($sformatf("reset %s: first conversion read %0d in %0d clocks, expected %0d in %0d",
                     name, dout, edges, ideal_code(level), RELEASE_CLOCKS + length_of(2'b00)));
    $display("reset %s: %0d unknown bits, %0d failures", name, unknowns, failures - earlier);
    done_last = done;
    dout_last = dout;
    watching  = 1'b1;
  endtask

  // Assert reset in a given clock of a conversion
  // Reset is asserted 300 ns into clock number stop after the done edge (clock 0
  // the first sample clock) and released in a low phase three clocks later.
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

  // Run the cases of one select value
  // The select is set just after a done edge, so the running conversion keeps
  // the old mode and the next one takes the new.
  task automatic run_mode(input logic [1:0] select);
    logic [1:0] old_select;
    int    earlier;
    int    span;
    int    length;
    int    words [3];
    real   residues [5];
    string mode;

    span     = ramp_span(select);
    length   = length_of(select);
    mode     = $sformatf("rsel %b", select);
    words    = '{0, 512 / span, 1024 / span - 1};
    residues = '{0.5, span - 2.5, span - 1.5, span - 0.5, -0.5};

    old_select = rsel;
    rsel       = select;
    convert($sformatf("%s, select set", mode), 301.5, length_of(old_select));

    // Residues at the bottom and top of the ramp
    // Residue span - 1.5 first inverts at the last count, whose decision is
    // registered on the edge that loads dout.
    earlier = failures;
    foreach (words[w])
      foreach (residues[r])
        convert($sformatf("%s, B %0d residue %0.1f", mode, words[w], residues[r]),
                real'(span * words[w]) + residues[r], length);
    $display("%s ramp ends: 15 conversions of %0d clocks, %0d failures", mode, length, failures - earlier);

    // Full scale
    earlier = failures;
    convert($sformatf("%s, at negative full scale", mode), 0.0, length);
    convert($sformatf("%s, beyond negative full scale", mode), -40.0, length);
    convert($sformatf("%s, code 0", mode), 0.5, length);
    convert($sformatf("%s, code 1", mode), 1.5, length);
    convert($sformatf("%s, code 1022", mode), 1022.5, length);
    convert($sformatf("%s, code 1023", mode), 1023.5, length);
    convert($sformatf("%s, at positive full scale", mode), 1024.0, length);
    convert($sformatf("%s, beyond positive full scale", mode), 1070.0, length);
    $display("%s full scale: 8 conversions, %0d failures", mode, failures - earlier);

    // Slow ramp through every code centre
    earlier = failures;
    for (int code = 0; code < 1024; code++)
      convert($sformatf("%s, ramp code %0d", mode, code), code + 0.5, length);
    $display("%s ramp: 1024 conversions of %0d clocks, %0d failures", mode, length, failures - earlier);

    // Reset in each phase
    // The conversion after the first one after release is back in the selected mode.
    earlier = failures;
    reset_in_clock($sformatf("%s in sample clock 1", mode), 1, 100.5);
    convert($sformatf("%s after reset", mode), 101.5, length);
    reset_in_clock($sformatf("%s in SAR clock 6", mode), 6, 255.5);
    convert($sformatf("%s after reset", mode), 256.5, length);
    reset_in_clock($sformatf("%s in ramp clock %0d", mode, ramp_start(select) + span / 4 + 1),
                   ramp_start(select) + span / 4 + 1, 911.5);
    convert($sformatf("%s after reset", mode), 912.5, length);
    reset_in_clock($sformatf("%s in the last ramp clock", mode), length - 1, 16.0 * 32 + 14.5);
    convert($sformatf("%s after reset", mode), 16.0 * 32 + 13.5, length);
    $display("%s resets: 4 resets and 8 conversions, %0d failures", mode, failures - earlier);
  endtask

  // Select values in the order of the change cases
  // Each of the twelve changes between two different values appears once.
  logic [1:0] chain [13] = '{2'b00, 2'b01, 2'b10, 2'b11, 2'b00, 2'b10, 2'b01,
                             2'b11, 2'b10, 2'b00, 2'b11, 2'b01, 2'b00};

  initial begin
    logic [1:0] old_select;
    int         earlier;
    int         clocks [6];

    // Power-on reset
    rst_n = 1'b0;
    set_level(600.5);
    repeat (3) @(posedge clk);
    #(PERIOD * 0.7);
    rst_n = 1'b1;
    check_release("at power-on", 600.5);

    // Every select value
    run_mode(2'b00);
    run_mode(2'b01);
    run_mode(2'b10);
    run_mode(2'b11);

    // Select changes in every phase
    // Clocks 1 (sample), 5 (SAR), a mid-ramp clock, the last clock that still
    // applies to the next conversion, the first that does not, and the last.
    earlier    = failures;
    old_select = rsel;
    rsel       = chain[0];
    convert("change cases, select set", 36.5, length_of(old_select));
    for (int step = 1; step < 13; step++) begin
      logic [1:0] from;
      logic [1:0] to;
      int         length;
      from   = chain[step - 1];
      to     = chain[step];
      length = length_of(from);
      clocks = '{1, 5, ramp_start(from) + ramp_span(from) / 4 + 1,
                 length - SELECT_LATENCY, length - SELECT_LATENCY + 1, length - 1};
      foreach (clocks[c]) begin
        convert_across($sformatf("rsel %b to %b in clock %0d", from, to, clocks[c]), to, clocks[c], -1);
        convert_across($sformatf("rsel %b back to %b", to, from), from, 1, -1);
      end
      convert_across($sformatf("rsel %b to %b", from, to), to, 1, -1);
    end
    $display("select changes: %0d cases, %0d failures", change_cases, failures - earlier);

    // Pins that change on either side of an edge
    // The value between old and new (00 or 11) must never reach the mode register.
    earlier = failures;
    for (int first_bit = 0; first_bit < 2; first_bit++) begin
      for (int clock = length_of(2'b01) - 6; clock < length_of(2'b01); clock++) begin
        convert_across($sformatf("rsel 01 to 10, bit %0d first, in clock %0d", first_bit, clock),
                       2'b10, clock, first_bit);
        convert_across("rsel back to 01", 2'b01, 1, -1);
      end
      for (int clock = length_of(2'b10) - 6; clock < length_of(2'b10); clock++) begin
        convert_across("rsel to 10", 2'b10, 1, -1);
        convert_across($sformatf("rsel 10 to 01, bit %0d first, in clock %0d", first_bit, clock),
                       2'b01, clock, first_bit);
      end
    end
    $display("skewed select changes: 24 cases, %0d failures", failures - earlier);

    // Back to the 4-bit ramp
    old_select = rsel;
    rsel       = 2'b00;
    convert("after the changes", 383.5, length_of(old_select));
    convert("after the changes", 384.5, length_of(2'b00));

    $display("%0d conversions", conversions);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

  // Stop a hung run
  initial begin
    #(PERIOD * 400000.0);
    $display("FAIL time-out");
    $fatal(1, "tb_logic: time-out");
  end

endmodule
