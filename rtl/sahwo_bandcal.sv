// Band calibration of the Sahwo VCO by counting LO_DIV against CLK_REF.

module sahwo_bandcal #(
  parameter int SETTLE_CYCLES   = 18000,  // 450 us
  parameter int GATE_CYCLES     = 544,    // 13.6 us at 40 MHz
  parameter int COUNT_THRESHOLD = 5098,   // f_threshold over the gate, from sahwo/bandsearch.py
  parameter int COUNT_LOW       = 2550,   // half the expected count
  parameter int RECOUNT_MARGIN  = 1,      // two counts of one frequency differ by one count
  parameter int DRAIN_CYCLES    = 16,
  parameter logic [4:0] BAND_RESET = 5'd16
) (
  input  logic       CLK_REF,
  input  logic       RST_N,
  input  logic       CAL_START,
  input  logic       EN_IN,
  input  logic       RNG_IN,
  input  logic       LO_DIV,
  output logic [4:0] BAND,
  output logic       EN,
  output logic       RNG,
  output logic       CAL_DONE,
  output logic       CAL_ERROR,
  output logic       TUNE_HOLD
);

  localparam int COUNT_BITS = 13;
  localparam int WAIT_BITS  = $clog2(SETTLE_CYCLES + 1);

  // RESET SYNCHRONISERS
  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge CLK_REF or negedge RST_N)
    if (!RST_N) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  // Released only once LO_DIV runs, which the search forces by raising EN.
  logic [1:0] div_reset_sync;
  logic       div_rst_n;

  always_ff @(posedge LO_DIV or negedge RST_N)
    if (!RST_N) div_reset_sync <= 2'b00;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign div_rst_n = div_reset_sync[1];

  // LO_DIV DOMAIN: GATE SYNCHRONISER AND COUNTER
  logic                  gate;             // CLK_REF domain
  logic                  gate_meta, gate_sync, gate_seen;
  logic [COUNT_BITS-1:0] count;
  logic                  count_over;       // the count wrapped during this gate
  logic [COUNT_BITS:0]   count_next;

  assign count_next = count + 1'b1;

  always_ff @(posedge LO_DIV or negedge div_rst_n)
    if (!div_rst_n) begin
      gate_meta  <= 1'b0;
      gate_sync  <= 1'b0;
      gate_seen  <= 1'b0;
      count      <= '0;
      count_over <= 1'b0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      gate_seen <= gate_sync;
      if (gate_sync) begin
        count      <= gate_seen ? count_next[COUNT_BITS-1:0] : COUNT_BITS'(1);
        count_over <= gate_seen && (count_over || count_next[COUNT_BITS]);
      end
    end

  // CLK_REF DOMAIN: START AND ACKNOWLEDGE SYNCHRONISERS
  logic [2:0] start_sync;
  logic [1:0] ack_sync;
  logic       start_pulse, ack;

  always_ff @(posedge CLK_REF or negedge ref_rst_n)
    if (!ref_rst_n) begin
      start_sync <= 3'b000;
      ack_sync   <= 2'b00;
    end else begin
      start_sync <= {start_sync[1:0], CAL_START};
      ack_sync   <= {ack_sync[0], gate_seen};
    end

  assign start_pulse = start_sync[1] & ~start_sync[2];
  assign ack         = ack_sync[1];

  // SEARCH
  typedef enum logic [2:0] {IDLE, SETTLE, GATE, DRAIN, DECIDE} state_t;

  state_t                state;
  logic [WAIT_BITS-1:0]  timer;
  logic [4:0]            code, probe, result, step;
  logic                  recount, ack_seen, count_valid, below_seen;
  logic [COUNT_BITS-1:0] count_ref;
  logic                  over_ref;
  logic                  above, above_margin, too_low;

  assign above        = count_ref > COUNT_BITS'(COUNT_THRESHOLD);
  assign above_margin = count_ref > COUNT_BITS'(COUNT_THRESHOLD + RECOUNT_MARGIN);
  assign too_low = !count_valid || count_ref < COUNT_BITS'(COUNT_LOW);

  always_ff @(posedge CLK_REF or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      code        <= 5'd0;
      probe       <= 5'd0;
      result      <= BAND_RESET;
      step        <= 5'd0;
      recount     <= 1'b0;
      below_seen  <= 1'b0;
      gate        <= 1'b0;
      ack_seen    <= 1'b0;
      count_valid <= 1'b0;
      count_ref   <= '0;
      over_ref    <= 1'b0;
      TUNE_HOLD   <= 1'b0;
      CAL_DONE    <= 1'b0;
      CAL_ERROR   <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start_pulse) begin
            code      <= 5'd0;
            probe     <= 5'd15;
            step      <= 5'd16;
            recount   <= 1'b0;
            below_seen <= 1'b0;
            timer     <= WAIT_BITS'(SETTLE_CYCLES - 1);
            TUNE_HOLD <= 1'b1;
            CAL_DONE  <= 1'b0;
            CAL_ERROR <= 1'b0;
            state     <= SETTLE;
          end

        SETTLE:
          if (timer == '0) begin
            timer    <= WAIT_BITS'(GATE_CYCLES - 1);
            gate     <= 1'b1;
            ack_seen <= 1'b0;
            state    <= GATE;
          end else
            timer <= timer - 1'b1;

        GATE: begin
          if (ack) ack_seen <= 1'b1;
          if (timer == '0) begin
            gate  <= 1'b0;
            timer <= WAIT_BITS'(DRAIN_CYCLES - 1);
            state <= DRAIN;
          end else
            timer <= timer - 1'b1;
        end

        // The count is taken only once the acknowledge has fallen, when the LO_DIV counter has stopped.
        // A gate that never reached the LO_DIV domain, or an acknowledge that never falls, reads as no count.
        DRAIN:
          if (!ack) begin
            count_ref   <= count;
            over_ref    <= count_over;
            count_valid <= ack_seen;
            state       <= DECIDE;
          end else if (timer == '0) begin
            count_valid <= 1'b0;
            state       <= DECIDE;
          end else
            timer <= timer - 1'b1;

        DECIDE: begin
          timer <= WAIT_BITS'(SETTLE_CYCLES - 1);
          state <= SETTLE;

          if (too_low || over_ref) begin
            CAL_ERROR <= 1'b1;
            TUNE_HOLD <= 1'b0;
            state     <= IDLE;
          // The final code's probe already read at or below the threshold unless the search ran up to
          // code 31, so its recount may read one count above it. Only code 31 is held to the threshold itself.
          end else if (recount) begin
            if (code == 5'd0 || (below_seen ? above_margin : above)) CAL_ERROR <= 1'b1;
            else begin
              CAL_DONE <= 1'b1;
              result   <= code;
            end
            TUNE_HOLD <= 1'b0;
            state     <= IDLE;
          end else begin
            if (above) code <= code | step;
            else below_seen <= 1'b1;
            if (step == 5'd1) begin
              recount <= 1'b1;
              probe   <= above ? (code | step) : code;
            end else
              probe <= (above ? (code | step) : code) | ((step >> 1) - 1'b1);
            step <= step >> 1;
          end
        end

        default: state <= IDLE;
      endcase
    end

  // OUTPUTS
  assign BAND = TUNE_HOLD ? probe : result;
  assign EN   = TUNE_HOLD | EN_IN;
  assign RNG  = ~TUNE_HOLD & RNG_IN;

endmodule
