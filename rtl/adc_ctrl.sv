// Conversion control
`timescale 1ns/1ps

module adc_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  input  logic [1:0] rsel,
  output logic       smp,
  output logic       pre_smp,
  output logic [9:0] dp,
  output logic [9:0] dn,
  output logic [9:0] dout,
  output logic       done
);

  localparam int CODE_BITS     = 10;
  localparam int COUNT_BITS    = 4;
  localparam int SAMPLE_CLOCKS = 4;
  localparam int TIMER_BITS    = $clog2(SAMPLE_CLOCKS);

  localparam logic [CODE_BITS-1:0]  RESET_CODE = {1'b1, {(CODE_BITS-1){1'b0}}};
  localparam logic [TIMER_BITS-1:0] TIMER_LAST = TIMER_BITS'(SAMPLE_CLOCKS - 1);

  typedef enum logic [1:0] {
    SAMPLE = 2'd0,
    SEARCH = 2'd1,
    RAMP   = 2'd2
  } phase_t;

  // Ramp lengths of the select
  // 00 and 11 give the 4-bit ramp, 01 the 3-bit and 10 the 2-bit one. The
  // mask marks the code bits that the counter drives; the SAR resolves the rest.
  function automatic logic [COUNT_BITS-1:0] ramp_mask_of(input logic [1:0] select);
    case (select)
      2'b01:   return 4'b0111;
      2'b10:   return 4'b0011;
      default: return 4'b1111;
    endcase
  endfunction

  phase_t                  phase;
  logic [TIMER_BITS-1:0]   timer;
  logic [CODE_BITS-1:0]    code;
  logic [CODE_BITS-1:0]    trial;
  logic [COUNT_BITS-1:0]   count;
  logic [COUNT_BITS-1:0]   ramp_mask;
  logic                    found;
  logic [COUNT_BITS-1:0]   capture;

  logic                    found_next;
  logic [COUNT_BITS-1:0]   capture_next;
  logic [COUNT_BITS-1:0]   lsb_next;
  logic                    ramp_done;
  logic                    last_trial;
  logic [CODE_BITS-1:0]    code_next;
  logic [CODE_BITS-COUNT_BITS-1:0] code_high;
  logic [COUNT_BITS-1:0]   code_low;
  logic [COUNT_BITS-1:0]   count_next;

  // Synchronise reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Synchronise the ramp select
  // rsel comes from another clock domain, so it passes two flip-flops and is
  // taken only on the edge that starts a sample phase. The conversion that runs
  // keeps its length, and the first conversion after reset uses the 4-bit ramp.
  // Pins changed within one clock can pass a value never selected (01 to 10
  // through 11 or 00), so a new select is taken only once a third flip-flop
  // agrees with the synchronised value, and the old mode holds until then. Pins
  // changed two or more clocks apart hold that value long enough to be taken.
  logic [1:0] rsel_meta;
  logic [1:0] rsel_sync;
  logic [1:0] rsel_last;
  logic       rsel_steady;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rsel_meta <= 2'b00;
      rsel_sync <= 2'b00;
      rsel_last <= 2'b00;
    end else begin
      rsel_meta <= rsel;
      rsel_sync <= rsel_meta;
      rsel_last <= rsel_sync;
    end
  end

  assign rsel_steady = rsel_sync == rsel_last;

  // Form capture next state
  // comp feeds the SAR and capture logic without a synchroniser, because the SR
  // latch behind it settles in the low phase of clk, long before the rising edge.
  always_comb begin
    found_next   = found;
    capture_next = capture;
    if (phase == RAMP && !found && !comp) begin
      found_next   = 1'b1;
      capture_next = count;
    end
  end

  // Take the ramp code from the next state
  // The decision at the last count is registered on the edge that loads dout,
  // so the capture register itself is one clock too old there.
  always_comb begin
    if (!found_next)
      lsb_next = ramp_mask;
    else if (capture_next == '0)
      lsb_next = '0;
    else
      lsb_next = capture_next - 1'b1;
  end

  assign ramp_done  = &(count | ~ramp_mask);
  assign code_high  = code[CODE_BITS-1:COUNT_BITS];
  assign code_low   = code[COUNT_BITS-1:0];
  assign last_trial = trial[COUNT_BITS:0] == {1'b0, ramp_mask} + 1'b1;

  // Form the DAC code's next state
  // Keep or clear the bit under test, then set the next one. The counter steps
  // only the active low bits, and the DAC returns to its reset code on the edge
  // that ends the ramp, the same edge on which smp rises. The drivers of bits 9
  // and 8 are wide enough to hold their plates against the rest of the array on
  // that step, so the top plates stay within their limits while the sampler turns on.
  always_comb begin
    code_next  = code;
    count_next = count;
    case (phase)
      SEARCH: code_next = (code & ~trial) | (comp ? trial : '0) | (last_trial ? '0 : trial >> 1);
      RAMP: begin
        count_next = (count + 1'b1) & ramp_mask;
        if (ramp_done) begin
          count_next = '0;
          code_next  = RESET_CODE;
        end else begin
          code_next = {code_high, (code_low & ~ramp_mask) | count_next};
        end
      end
      default: ;
    endcase
  end

  // Step the sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase     <= SAMPLE;
      smp       <= 1'b1;
      pre_smp   <= 1'b0;
      timer     <= '0;
      code      <= RESET_CODE;
      trial     <= RESET_CODE;
      count     <= '0;
      ramp_mask <= ramp_mask_of(2'b00);
      dn        <= ~RESET_CODE;
      found     <= 1'b0;
      capture   <= '0;
      dout      <= '0;
      done      <= 1'b0;
    end else begin
      code  <= code_next;
      count <= count_next;
      dn    <= ~code_next;
      done  <= 1'b0;
      case (phase)
        SAMPLE: begin
          timer   <= timer + 1'b1;
          pre_smp <= 1'b1;
          if (timer == TIMER_LAST) begin
            phase   <= SEARCH;
            smp     <= 1'b0;
            pre_smp <= 1'b0;
          end
        end

        SEARCH: begin
          trial <= trial >> 1;
          if (last_trial) phase <= RAMP;
        end

        RAMP: begin
          found   <= found_next;
          capture <= capture_next;
          if (ramp_done) begin
            dout      <= {code_high, (code_low & ~ramp_mask) | lsb_next};
            done      <= 1'b1;
            phase     <= SAMPLE;
            smp       <= 1'b1;
            pre_smp   <= 1'b1;
            timer     <= '0;
            trial     <= RESET_CODE;
            if (rsel_steady) ramp_mask <= ramp_mask_of(rsel_sync);
            found     <= 1'b0;
            capture   <= '0;
          end
        end

        default: begin
          phase   <= SAMPLE;
          smp     <= 1'b1;
          pre_smp <= 1'b1;
        end
      endcase
    end
  end

  // Drive the DAC
  // pre_smp puts the preamp in its sampling state and falls with smp. It stays
  // low in reset, where the sampler tracks the input, so a converter held in
  // reset still decides on its plates (the converter's offset is searched there).
  // smp, pre_smp, dp and dn are flip-flops loaded with their next state above. None is
  // decoded or inverted after a flip-flop, so no skew between register bits can
  // glitch the sampler or a plate.
  assign dp = code;

endmodule
