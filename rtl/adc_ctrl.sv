// Conversion control
`timescale 1ns/1ps

module adc_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  output logic       smp,
  output logic [9:0] dp,
  output logic [9:0] dn,
  output logic [9:0] dout,
  output logic       done
);

  // Split between SAR and ramp
  // Keep this split in one place, because a shorter ramp moves bits to the SAR.
  localparam int CODE_BITS     = 10;
  localparam int RAMP_BITS     = 4;
  localparam int SAR_BITS      = CODE_BITS - RAMP_BITS;
  localparam int SAMPLE_CLOCKS = 4;
  localparam int TIMER_BITS    = $clog2(SAMPLE_CLOCKS);

  localparam logic [SAR_BITS-1:0]   SAR_RESET  = {1'b1, {(SAR_BITS-1){1'b0}}};
  localparam logic [RAMP_BITS-1:0]  RAMP_FULL  = {RAMP_BITS{1'b1}};
  localparam logic [TIMER_BITS-1:0] TIMER_LAST = TIMER_BITS'(SAMPLE_CLOCKS - 1);

  typedef enum logic [1:0] {
    SAMPLE = 2'd0,
    SEARCH = 2'd1,
    RAMP   = 2'd2
  } phase_t;

  phase_t                phase;
  logic [TIMER_BITS-1:0] timer;
  logic [SAR_BITS-1:0]   sar;
  logic [SAR_BITS-1:0]   trial;
  logic [RAMP_BITS-1:0]  count;
  logic                  found;
  logic [RAMP_BITS-1:0]  capture;

  logic                  found_next;
  logic [RAMP_BITS-1:0]  capture_next;
  logic [RAMP_BITS-1:0]  lsb_next;
  logic                  ramp_done;
  logic [SAR_BITS-1:0]   sar_next;
  logic [RAMP_BITS-1:0]  count_next;

  // Synchronise reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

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
      lsb_next = RAMP_FULL;
    else if (capture_next == '0)
      lsb_next = '0;
    else
      lsb_next = capture_next - 1'b1;
  end

  assign ramp_done = &count;

  // Form the DAC code's next state
  // Keep or clear the bit under test, then set the next one.
  always_comb begin
    sar_next   = sar;
    count_next = count;
    case (phase)
      SEARCH: sar_next = (sar & ~trial) | (comp ? trial : '0) | (trial >> 1);
      RAMP: begin
        count_next = count + 1'b1;
        if (ramp_done) sar_next = SAR_RESET;
      end
      default: ;
    endcase
  end

  // Step the sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase   <= SAMPLE;
      smp     <= 1'b1;
      timer   <= '0;
      sar     <= SAR_RESET;
      trial   <= SAR_RESET;
      count   <= '0;
      dn      <= ~{SAR_RESET, {RAMP_BITS{1'b0}}};
      found   <= 1'b0;
      capture <= '0;
      dout    <= '0;
      done    <= 1'b0;
    end else begin
      sar   <= sar_next;
      count <= count_next;
      dn    <= ~{sar_next, count_next};
      done  <= 1'b0;
      case (phase)
        SAMPLE: begin
          timer <= timer + 1'b1;
          if (timer == TIMER_LAST) begin
            phase <= SEARCH;
            smp   <= 1'b0;
          end
        end

        SEARCH: begin
          trial <= trial >> 1;
          if (trial[0]) phase <= RAMP;
        end

        RAMP: begin
          found   <= found_next;
          capture <= capture_next;
          if (ramp_done) begin
            dout    <= {sar, lsb_next};
            done    <= 1'b1;
            phase   <= SAMPLE;
            smp     <= 1'b1;
            timer   <= '0;
            trial   <= SAR_RESET;
            found   <= 1'b0;
            capture <= '0;
          end
        end

        default: begin
          phase <= SAMPLE;
          smp   <= 1'b1;
        end
      endcase
    end
  end

  // Drive the DAC
  // smp and dn are flip-flops loaded with their next state above, and dp is the
  // SAR and count registers themselves. None is decoded or inverted after a
  // flip-flop, so no skew between register bits can glitch the sampler or a plate.
  assign dp = {sar, count};

endmodule
