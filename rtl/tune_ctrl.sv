// Chooses the filter's code by a 4-bit successive approximation against clk_ref, most
// significant bit first. A search switches the replica on and waits for it to start, then each
// trial puts a code on the DAC, holds Ct in reset while the DAC lines settle, and integrates on
// the replica for the target's count in two halves, with a hold between them in which the
// chopper turns over. The bit is kept if the comparator found the replica under its threshold.
// The clock is gated off at its pin whenever no search runs, and tune falling, rst_n low or pd
// high abort a search at once without it.
module tune_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       tune,
    input  logic       pd,
    input  logic [3:0] code_pin,
    input  logic       comp_out,
    output logic [3:0] code_dac,
    output logic       done,
    output logic       replica_en,
    output logic       int_reset,
    output logic       chop,
    output logic       hold,
    output logic       comp_clk
);

  // vb1 comes within 0.5% of its current 93 us after a step from code 8 to 1 at ss_cold, so
  // 250 us leave it more than twice that.
  localparam int SETTLE_PERIODS = 256;

  // The replica starts from its rails when replica_en rises and needs 0.8 ms at ss_cold, so the
  // first trial settles for 1.5 ms.
  localparam int START_PERIODS = 1536;

  // The replica settles within 240 us at ss_cold after its input chopper turns over
  localparam int HOLD_PERIODS = 256;

  `include "tune_counts.svh"

  localparam int COUNT_WIDTH =
      HALF_COUNT_WIDTH > $clog2(START_PERIODS) ? HALF_COUNT_WIDTH : $clog2(START_PERIODS);

  // Search request
  // Only a rising edge of tune sets it, so releasing pd or rst_n with tune high starts nothing.
  logic release_n;
  logic requested;
  logic active;

  assign release_n = rst_n & ~pd;

  always_ff @(posedge tune or negedge release_n)
    if (!release_n) requested <= 1'b0;
    else requested <= 1'b1;

  assign active = requested & tune & release_n;

  // Clock gate
  logic clock_enable;
  logic clk_search;

  assign clock_enable = active & ~done;

`ifdef SYNTHESIS
  // The platform lists this cell as don't-use, so it is placed by name
  sg13g2_lgcp_1 clock_gate (
      .CLK (clk_ref),
      .GATE(clock_enable),
      .GCLK(clk_search)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk_ref) enable_latched = clock_enable;

  assign clk_search = clk_ref & enable_latched;
`endif

  // Start synchroniser
  // tune rises at any moment of clk_ref, so the sequencer leaves reset two edges later.
  logic [1:0] start_sync;
  logic running;

  always_ff @(posedge clk_search or negedge active)
    if (!active) start_sync <= 2'b00;
    else start_sync <= {start_sync[0], 1'b1};

  assign running = start_sync[1];

  // Sequencer
  // Each output is a state bit of its own (select, replica_en, integrating, hold, comp_clk,
  // done), so that none can glitch when the state changes.
  typedef enum logic [5:0] {
    IDLE      = 6'b000000,
    SETTLE    = 6'b110000,
    INTEGRATE = 6'b111000,
    HOLD      = 6'b111100,
    COMPARE   = 6'b111010,
    FINISHED  = 6'b100001
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic [1:0] bit_index;
  logic [3:0] trial;
  logic [3:0] target;

  assign replica_en = state[4];
  assign int_reset = ~state[3];
  assign hold = state[2];
  assign comp_clk = state[1];
  assign done = state[0];

  // Each half of the integration is counted on its own and the hold between them is not
  // counted, so the integration lasts exactly N periods.
  always_ff @(posedge clk_search or negedge running)
    if (!running) begin
      state     <= IDLE;
      count     <= '0;
      chop      <= 1'b0;
      bit_index <= 2'd0;
      trial     <= 4'd0;
      target    <= 4'd0;
    end else begin
      count <= count - 1'b1;

      case (state)
        IDLE: begin
          target    <= code_pin;
          trial     <= 4'b1000;
          bit_index <= 2'd3;
          count     <= COUNT_WIDTH'(START_PERIODS - 1);
          state     <= SETTLE;
        end

        // The chopper goes back one period after Ct is shorted, not on the same edge
        SETTLE: begin
          chop <= 1'b0;
          if (count == '0) begin
            count <= COUNT_WIDTH'(last_half_count(target));
            state <= INTEGRATE;
          end
        end

        INTEGRATE:
          if (count == '0) begin
            count <= COUNT_WIDTH'(HOLD_PERIODS - 1);
            if (chop) state <= COMPARE;
            else state <= HOLD;
          end

        // The chopper turns over one period after hold rises, and hold falls 255 periods later
        HOLD: begin
          chop <= 1'b1;
          if (count == '0) begin
            count <= COUNT_WIDTH'(last_half_count(target));
            state <= INTEGRATE;
          end
        end

        // A replica past its threshold means a cutoff above the target's
        COMPARE: begin
          count <= COUNT_WIDTH'(SETTLE_PERIODS - 1);
          if (comp_out) trial[bit_index] <= 1'b0;
          if (bit_index == 2'd0) begin
            chop  <= 1'b0;
            state <= FINISHED;
          end else begin
            trial[bit_index-1'b1] <= 1'b1;
            bit_index <= bit_index - 1'b1;
            state <= SETTLE;
          end
        end

        default: count <= count;
      endcase
    end

  // Code selection
  assign code_dac = state[5] ? trial : code_pin;

endmodule
