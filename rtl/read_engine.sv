// Read bursts for training and for the user port.
// A burst is one to eight seamless BL16 reads, launched on consecutive core
// cycles, and the next burst waits RECOVERY cycles so that the gate has shut
// and the DRAM has released the bus. A test runs one burst and judges it:
// a gate test by the strobe rises that passed the gate (rx_clk rises and
// falls together), a data test by the PRBS7 checkers (self-synchronising, or
// against the seeds with a delay of 0 to 4 bits). Words that do not all
// arrive within WAIT cycles end a data test with a time-out. While the code
// shadows hold new reads, a test that comes in waits in test_queued.
module read_engine (
  input  logic         clk,
  input  logic         rst_n,

  // tests
  input  logic         test_start,
  input  logic [1:0]   test_kind,
  input  logic [3:0]   test_words,
  output logic         test_done,
  output logic         test_timeout,
  output logic         test_pass,
  output logic [7:0]   bit_errors,
  output logic [39:0]  shift_errors,
  output logic [15:0]  parity_errors,
  output logic         after_one_errors,
  output logic         after_zero_errors,
  output logic [3:0]   burst_rises,
  output logic [3:0]   burst_falls,
  output logic [4:0]   burst_edges,

  // user port, once training is over
  input  logic         user_mode,
  input  logic         user_request,
  input  logic [2:0]   user_words,
  output logic         user_ready,
  output logic [127:0] read_data,
  output logic         read_data_valid,

  // launches into the tx_clk domain
  input  logic         hold,
  input  logic         user_hold,
  output logic         read_launch,
  output logic         launching,
  output logic         idle,

  // FIFO and the deserialiser's counts
  input  logic         fifo_empty,
  input  logic [127:0] fifo_word,
  output logic         fifo_pop,
  input  logic         rx_tag,
  input  logic [3:0]   rx_rises,
  input  logic [3:0]   rx_falls
);

  import nisdq_pkg::*;

  localparam logic [1:0] GATE = 2'd0, SYNC = 2'd1, SHIFT = 2'd2, EXACT = 2'd3;
  localparam logic [3:0] RECOVERY = 4'd5;
  localparam logic [5:0] WAIT = 6'd48;
  localparam logic [5:0] GATE_WAIT = 6'd14;
  localparam logic [4:0] BL16_RISES = 5'd11;  // two preamble, eight data, one postamble

  typedef enum logic [2:0] {READY, DRAIN, LAUNCH, COLLECT, CHECK, SETTLE, JUDGE} state_t;

  state_t     state;
  logic [1:0] kind;
  logic [3:0] words, launched, received;
  logic [3:0] recovery;
  logic [5:0] waited;
  logic       tag;
  logic       testing;
  logic       test_queued;
  logic       checking;
  logic       restart;
  logic [7:0] sync_error;
  logic [4:0] shift_error [8];
  logic [7:0] after_one, after_zero;
  logic       word_valid;
  logic       user_pop;

  assign idle       = state == READY && recovery == '0;
  assign launching  = state == DRAIN || state == LAUNCH;
  assign user_ready = user_mode && idle && !test_start && !test_queued && !user_hold;
  assign word_valid = fifo_pop && !fifo_empty;
  assign checking   = state == COLLECT && kind != GATE;
  assign restart    = state == LAUNCH && launched == '0;
  assign burst_edges = {1'b0, burst_rises} + {1'b0, burst_falls};

  // FIFO: drained before a test, read as words arrive
  assign user_pop = user_mode && (state == READY || (state == LAUNCH && !testing));
  assign fifo_pop = !fifo_empty && (state == DRAIN || state == COLLECT || state == SETTLE || user_pop);

  // checkers
  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : check
    prbs7_checker #(.SEED(SEEDS[7*bit_index +: 7])) prbs_check (
      .clk(clk), .rst_n(rst_n), .restart(restart),
      .valid(checking && word_valid),
      .first(received == '0), .last(received == words - 4'd1),
      .word(fifo_word[16*bit_index +: 16]),
      .sync_error(sync_error[bit_index]), .shift_error(shift_error[bit_index]),
      .parity_error(parity_errors[2*bit_index +: 2]),
      .after_one_error(after_one[bit_index]), .after_zero_error(after_zero[bit_index])
    );
    assign shift_errors[5*bit_index +: 5] = shift_error[bit_index];
    assign bit_errors[bit_index] = (kind == SYNC) ? sync_error[bit_index] : shift_error[bit_index][0];
  end

  assign after_one_errors  = |after_one;
  assign after_zero_errors = |after_zero;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= READY;
      kind            <= GATE;
      words           <= 4'd1;
      launched        <= '0;
      received        <= '0;
      recovery        <= '0;
      waited          <= '0;
      tag             <= 1'b0;
      testing         <= 1'b0;
      test_queued     <= 1'b0;
      read_launch     <= 1'b0;
      test_done       <= 1'b0;
      test_timeout    <= 1'b0;
      test_pass       <= 1'b0;
      burst_rises     <= '0;
      burst_falls     <= '0;
      read_data       <= '0;
      read_data_valid <= 1'b0;
    end else begin
      test_done       <= 1'b0;
      read_launch     <= 1'b0;
      read_data_valid <= 1'b0;
      if (recovery != '0)
        recovery <= recovery - 4'd1;
      if (test_start)
        test_queued <= 1'b1;
      if (user_pop && word_valid) begin
        read_data       <= fifo_word;
        read_data_valid <= 1'b1;
      end

      case (state)
        READY:
          if ((test_start || test_queued) && recovery == '0 && !hold) begin
            test_queued <= 1'b0;
            kind     <= test_kind;
            words    <= test_words;
            testing  <= 1'b1;
            launched <= '0;
            received <= '0;
            state    <= DRAIN;
          end else if (user_ready && user_request) begin
            kind     <= SYNC;
            words    <= {1'b0, user_words} + 4'd1;
            testing  <= 1'b0;
            launched <= '0;
            received <= '0;
            state    <= LAUNCH;
          end

        DRAIN:
          if (fifo_empty)
            state <= LAUNCH;

        LAUNCH: begin
          read_launch <= 1'b1;
          launched    <= launched + 4'd1;
          if (launched == '0)
            tag <= ~tag;
          if (launched + 4'd1 == words) begin
            if (!testing)
              state <= READY;
            else if (kind == GATE)
              state <= SETTLE;
            else
              state <= COLLECT;
            waited   <= '0;
            recovery <= RECOVERY;
          end
        end

        // data words of a test
        COLLECT: begin
          waited <= waited + 6'd1;
          if (word_valid)
            received <= received + 4'd1;
          if (word_valid && received + 4'd1 == words)
            state <= CHECK;
          else if (waited == WAIT) begin
            state        <= READY;
            test_done    <= 1'b1;
            test_pass    <= 1'b0;
            test_timeout <= 1'b1;
          end
        end

        // the checkers hold the last word's result one cycle later
        CHECK: begin
          state        <= READY;
          test_done    <= 1'b1;
          test_pass    <= !(|bit_errors);
          test_timeout <= 1'b0;
        end

        // gate tests wait for the burst, then read its counts
        SETTLE: begin
          waited <= waited + 6'd1;
          if (waited == GATE_WAIT)
            state <= JUDGE;
        end

        JUDGE:
          if (fifo_empty) begin
            state        <= READY;
            test_done    <= 1'b1;
            test_timeout <= 1'b0;
            burst_rises  <= (rx_tag == tag) ? rx_rises : 4'd0;
            burst_falls  <= (rx_tag == tag) ? rx_falls : 4'd0;
            test_pass    <= rx_tag == tag && {1'b0, rx_rises} + {1'b0, rx_falls} == BL16_RISES;
          end

        default: state <= READY;
      endcase
    end

endmodule
