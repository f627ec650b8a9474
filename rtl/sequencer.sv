// Training sequencer.
// After reset it runs ZQ calibration, the gate's open and close sweeps, a
// coarse DQS sweep, the VrefDQ sweep, DQS centering, the bit-slip step and
// the per-slicer deskew step, with every deskew code at mid code until the
// last, and with the DFE on the threshold step. Every step drives trial codes
// while it runs and writes its result into the registers only when it
// succeeds, so a failed or timed-out step leaves the previous codes in force
// (the deskew step's failure leaves mid codes).
// Once trained it runs short ZQ at the programmed interval and commits the
// new driver codes, which reach the legs at the code shadows' next load.
module sequencer
  import nisdq_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic         train,
  input  logic         slip_only,
  input  logic         short_zq_enable,
  input  logic [15:0]  short_zq_interval,
  input  logic [4:0]   read_latency,
  input  logic         dfe_enable,

  // ZQ
  output logic         zq_start_full,
  output logic         zq_start_short,
  input  logic         zq_done,
  input  logic [4:0]   zq_pu_result,
  input  logic [4:0]   zq_pd_result,
  input  logic         zq_range,
  input  logic         zq_spread,
  input  logic         zq_timeout,

  // read tests
  output logic         test_start,
  output logic [1:0]   test_kind,
  output logic [3:0]   test_words,
  input  logic         test_done,
  input  logic         test_timeout,
  input  logic         test_pass,
  input  logic [39:0]  shift_errors,
  input  logic [15:0]  slicer_errors,
  input  logic         after_one_errors,
  input  logic         after_zero_errors,
  input  logic [4:0]   burst_edges,
  input  logic         read_idle,
  input  logic         codes_ready,

  // deskew settings
  input  logic [6:0]   dqs_trained,
  input  logic [6:0]   deskew_ratio,
  input  logic [5:0]   dfe_tap,

  // trial codes while a step runs
  output logic         trial_gate,
  output logic [6:0]   trial_open,
  output logic [6:0]   trial_close,
  output logic         trial_dqs,
  output logic [6:0]   trial_dqs_code,
  output logic         trial_vref,
  output logic [5:0]   trial_vref_code,
  output ladder_codes_t trial_taps,
  output logic         trial_slip,
  output logic [23:0]  trial_slip_code,
  output logic         trial_deskew,
  output logic [95:0]  trial_deskew_code,
  output logic         trial_threshold,
  output logic [5:0]   trial_threshold_code,
  output logic         starting_taps,

  // results
  output logic         commit_zq,
  output logic [4:0]   commit_pu,
  output logic [4:0]   commit_pd,
  output logic         commit_gate,
  output logic         commit_dqs,
  output logic         commit_vref,
  output logic         commit_slip,
  output logic         commit_deskew,
  output logic [95:0]  commit_deskew_code,
  output logic         commit_threshold,
  output logic [5:0]   commit_high_code,
  output logic [5:0]   commit_low_code,

  output logic         busy,
  output logic         trained,
  output logic [3:0]   step,
  output logic [19:0]  status,
  output logic [15:0]  train_cycles,
  output logic [7:0]   short_zq_cycles,
  output logic [7:0]   short_zq_runs
);

  localparam logic [1:0] GATE = 2'd0, SYNC = 2'd1, SHIFT = 2'd2, EXACT = 2'd3;
  localparam logic [3:0] SWEEP_WORDS = 4'd8, SLIP_WORDS = 4'd2, DESKEW_WORDS = 4'd4;
  localparam logic [3:0] OPEN_WORDS = 4'd4;
  localparam logic [6:0] CLOSE_FIRST = 7'd13;

  typedef enum logic [3:0] {
    IDLE, ZQ, OPEN, CLOSE, COARSE, VREF, CENTER, SLIP, VERIFY, DESKEW, THRESHOLD, DONE, SHORT_ZQ
  } state_t;

  // parts of the deskew step
  typedef enum logic [3:0] {
    LEFT_COARSE, LEFT_FINE, RIGHT_COARSE, RIGHT_FINE, SEARCH, EXTREMES, PERIOD, MIDRANGE, PLACE, RAISE, CHECK
  } deskew_stage_t;

  // parts of the threshold step
  typedef enum logic [2:0] {SCAN, HIGH_BELOW, LOW_BELOW, HIGH_ABOVE, LOW_ABOVE} threshold_stage_t;

  typedef enum logic [1:0] {SETUP, ISSUE, WAIT, FINISH} phase_t;

  // status bits
  localparam int ZQ_RANGE = 0, ZQ_SPREAD = 1, GATE_FAIL = 2, GATE_TIMEOUT = 3,
                 COARSE_FAIL = 4, COARSE_TIMEOUT = 5, VREF_FAIL = 6, VREF_TIMEOUT = 7,
                 CENTER_FAIL = 8, CENTER_TIMEOUT = 9, SLIP_FAIL = 10, SLIP_TIMEOUT = 11,
                 SHORT_ZQ_FLAG = 12, SHORT_ZQ_TIMEOUT = 13, ZQ_TIMEOUT = 14,
                 DESKEW_RANGE = 15, DESKEW_FAIL = 16, DESKEW_TIMEOUT = 17,
                 THRESHOLD_FAIL = 18, THRESHOLD_TIMEOUT = 19;
  localparam logic [5:0] MID_CODE = 6'd32;

  state_t      state;
  phase_t      phase;
  logic [6:0]  index;
  logic [12:0] budget;
  logic        counting;
  logic [15:0] interval;

  // run tracking over a sweep
  logic [6:0]  run_start, run_length, best_start, best_length;
  logic [4:0]  run_value;
  logic [6:0]  complete_start, complete_length;
  logic        seen_fail, have_complete;
  logic [1:0]  center_state;
  logic [6:0]  first_pass;
  logic [3:0]  coarse_start;
  logic [2:0]  shift_choice [8];
  logic        slip_found;
  logic        slip_verified, slip_alone;

  // deskew: each slicer's window in delay codes, then its code in last_code
  deskew_stage_t deskew_stage;
  logic        checked_below;
  logic [6:0]  placed_low, raised;
  logic [6:0]  first_code [16];
  logic [6:0]  last_code [16];
  logic [6:0]  first_low, first_high, last_low, last_high;
  logic [6:0]  base;
  logic [7:0]  twice_reference, twice_period, twice_offset;
  logic [6:0]  edge_first;
  logic        deskew_apply, beyond_range, later_eye, lowered, slip_at_zero;
  logic [6:0]  lowered_shift, corrected_first, corrected_last;
  logic signed [9:0]  centre, centre_low, centre_high, byte_centre;
  logic signed [9:0]  placed_move;
  logic [3:0]  placed_slicer;
  logic [15:0] slicer_pass, shifted, measured, measured_pass;
  logic [3:0]  slicer;
  logic signed [9:0]  move;
  logic signed [16:0] scaled;
  logic signed [9:0]  placed;
  logic [9:0]  move_size;
  logic        outside;

  // threshold step: passing coarse points, then the edges of each code
  threshold_stage_t threshold_stage;
  logic [7:0]  coarse_high, coarse_low;
  logic [6:0]  high_run, low_run;
  logic [5:0]  high_first, high_last, low_first, low_last;
  logic [2:0]  fine_steps;
  logic        pass_high, pass_low;

  logic [12:0] step_limit;
  logic        pass;
  logic [6:0]  open_base, close_in_burst;
  logic [6:0]  run_length_next, run_start_next;

  assign busy      = state != IDLE && state != DONE && state != SHORT_ZQ;
  assign starting_taps = busy && !slip_alone;
  assign pass      = test_pass;
  // The open sweep starts two tx_clk counts short of the read latency. That is
  // one count more than while the gate took gate_open on the fall half a period
  // after its decision: it now leaves on that fall and the gate takes it on the
  // next, a full period after its decision.
  assign open_base = (read_latency > 5'd2) ? {read_latency, 2'b00} - 7'd8 : 7'd4;

  // While the open is swept, the gate closes at one place in the middle of a
  // four-word burst, on a data fall and far from the released bus, so the
  // strobe rises counted change only with the open. The place is given from
  // the last read_cmd of the burst, three core cycles after the first.
  assign close_in_burst = (read_latency > 5'd3) ? {read_latency, 2'b00} - 7'd8 : 7'd4;

  // Slicers whose window reaches below code 0 in the trained eye are
  // measured again in the later eye, and only they are tracked there.
  assign slicer_pass   = ~slicer_errors;
  assign measured      = later_eye ? shifted : 16'hFFFF;
  assign measured_pass = slicer_pass & measured;

  always_comb begin
    slip_at_zero = 1'b0;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (trial_slip_code[3*bit_index +: 3] == '0)
        slip_at_zero = 1'b1;
  end
  assign slicer = index[3:0];

  // windows measured with the codes at 0, taken back to the mid code
  assign lowered_shift   = last_low - edge_first;
  assign corrected_first = !(lowered && shifted[slicer]) ? first_code[slicer]
                           : (first_code[slicer] < lowered_shift) ? 7'd0 : first_code[slicer] - lowered_shift;
  assign corrected_last  = !(lowered && shifted[slicer]) ? last_code[slicer]
                           : (last_code[slicer] < lowered_shift) ? 7'd0 : last_code[slicer] - lowered_shift;

  // A slicer's centre less the byte's sampling point, in half delay codes,
  // and its deskew code through the ratio (two integer and five fraction
  // bits). The deskew cell and the delay line's fine stage are the same
  // switched-load kind, so the ratio of their steps stays near constant over
  // corners and one register value serves them all.
  assign centre    = $signed({3'b000, first_code[slicer]} + {3'b000, last_code[slicer]})
                     - $signed({2'b00, shifted[slicer] ? twice_offset : 8'd0});
  assign move      = centre - $signed({2'b00, twice_reference});
  assign byte_centre = (centre_low + centre_high + 10'sd2) >>> 2;
  assign scaled    = placed_move * $signed({1'b0, deskew_ratio}) + 17'sd32;
  assign placed    = $signed({4'd0, MID_CODE}) + 10'(scaled >>> 6);
  assign move_size = placed_move[9] ? 10'(-placed_move) : 10'(placed_move);
  assign outside   = placed < 0 || placed > 10'sd63 || {move_size, 2'b00} > {4'd0, twice_period};

  // Once placed, last_code holds each slicer's code and first_code the code
  // under check, two below it and then two above.
  assign placed_low = (placed < 10'sd2) ? 7'd0 : 7'(placed - 10'sd2);
  assign raised     = (last_code[slicer] > 7'd61) ? 7'd63 : last_code[slicer] + 7'd2;

  // trial codes: mid code during training, each slicer's own during the check
  always_comb
    for (int index_s = 0; index_s < 16; index_s++) begin
      trial_deskew_code[6*index_s +: 6]  = deskew_apply ? first_code[index_s][5:0] : lowered ? 6'd0 : MID_CODE;
      commit_deskew_code[6*index_s +: 6] = deskew_apply ? last_code[index_s][5:0] : MID_CODE;
    end

  assign pass_high = !after_one_errors;
  assign pass_low  = !after_zero_errors;
  assign high_run  = coarse_run(coarse_high);
  assign low_run   = coarse_run(coarse_low);

  assign run_start_next  = (run_length == '0) ? index : run_start;
  assign run_length_next = run_length + 7'd1;

  always_comb
    case (state)
      ZQ:                       step_limit = 13'd255;
      OPEN, CLOSE, COARSE:      step_limit = 13'd1023;
      VREF, CENTER, DESKEW, THRESHOLD: step_limit = 13'd4095;
      default:                  step_limit = 13'd255;
    endcase

  always_comb
    case (state)
      ZQ:              step = 4'd1;
      OPEN, CLOSE:     step = 4'd2;
      COARSE:          step = 4'd3;
      VREF:            step = 4'd4;
      CENTER:          step = 4'd5;
      SLIP, VERIFY:    step = 4'd6;
      DESKEW:          step = 4'd7;
      THRESHOLD:       step = 4'd8;
      default:         step = 4'd0;
    endcase

  // slip of each bit: the smallest delay of the pattern that matched
  always_comb begin
    slip_found = 1'b1;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      shift_choice[bit_index] = 3'd7;
      for (int shift = 4; shift >= 0; shift--)
        if (!shift_errors[5*bit_index + shift])
          shift_choice[bit_index] = shift[2:0];
      if (shift_choice[bit_index] == 3'd7)
        slip_found = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      phase           <= SETUP;
      index           <= '0;
      budget          <= '0;
      counting        <= 1'b1;
      interval        <= '0;
      trained         <= 1'b0;
      status          <= '0;
      train_cycles    <= '0;
      short_zq_cycles <= '0;
      short_zq_runs   <= '0;
      zq_start_full   <= 1'b0;
      zq_start_short  <= 1'b0;
      test_start      <= 1'b0;
      test_kind       <= GATE;
      test_words      <= 4'd1;
      trial_gate      <= 1'b0;
      trial_open      <= '0;
      trial_close     <= '0;
      trial_dqs       <= 1'b0;
      trial_dqs_code  <= '0;
      trial_vref      <= 1'b0;
      trial_vref_code <= '0;
      trial_taps      <= '0;
      trial_slip      <= 1'b0;
      trial_slip_code <= '0;
      commit_zq       <= 1'b0;
      commit_pu       <= '0;
      commit_pd       <= '0;
      commit_gate     <= 1'b0;
      commit_dqs      <= 1'b0;
      commit_vref     <= 1'b0;
      commit_slip     <= 1'b0;
      trial_deskew    <= 1'b0;
      commit_deskew   <= 1'b0;
      trial_threshold <= 1'b0;
      trial_threshold_code <= '0;
      commit_threshold <= 1'b0;
      commit_high_code <= '0;
      commit_low_code <= '0;
      threshold_stage <= SCAN;
      coarse_high     <= '0;
      coarse_low      <= '0;
      high_first      <= '0;
      high_last       <= '0;
      low_first       <= '0;
      low_last        <= '0;
      fine_steps      <= '0;
      deskew_apply    <= 1'b0;
      deskew_stage    <= LEFT_COARSE;
      checked_below   <= 1'b0;
      beyond_range    <= 1'b0;
      slip_verified   <= 1'b0;
      slip_alone      <= 1'b0;
      base            <= '0;
      twice_reference <= '0;
      twice_period    <= '0;
      twice_offset    <= '0;
      centre_low      <= '0;
      centre_high     <= '0;
      placed_move     <= '0;
      placed_slicer   <= '0;
      later_eye       <= 1'b0;
      lowered         <= 1'b0;
      shifted         <= '0;
      edge_first      <= '0;
      first_low       <= '0;
      first_high      <= '0;
      last_low        <= '0;
      last_high       <= '0;
      for (int index_s = 0; index_s < 16; index_s++) begin
        first_code[index_s] <= '0;
        last_code[index_s]  <= '0;
      end
      run_start       <= '0;
      run_length      <= '0;
      run_value       <= '0;
      best_start      <= '0;
      best_length     <= '0;
      complete_start  <= '0;
      complete_length <= '0;
      seen_fail       <= 1'b0;
      have_complete   <= 1'b0;
      center_state    <= '0;
      first_pass      <= '0;
      coarse_start    <= '0;
    end else begin
      zq_start_full  <= 1'b0;
      zq_start_short <= 1'b0;
      test_start     <= 1'b0;
      commit_zq      <= 1'b0;
      commit_gate    <= 1'b0;
      commit_dqs     <= 1'b0;
      commit_vref    <= 1'b0;
      commit_slip    <= 1'b0;
      commit_deskew  <= 1'b0;
      commit_threshold <= 1'b0;

      if (counting && train_cycles != 16'hFFFF)
        train_cycles <= train_cycles + 16'd1;
      budget <= budget + 13'd1;

      // a step that overruns its budget is abandoned with its time-out bit
      if (busy && state != IDLE && budget == step_limit) begin
        case (state)
          ZQ:            status[ZQ_TIMEOUT]      <= 1'b1;
          OPEN, CLOSE:   status[GATE_TIMEOUT]    <= 1'b1;
          COARSE:        status[COARSE_TIMEOUT]  <= 1'b1;
          VREF:          status[VREF_TIMEOUT]    <= 1'b1;
          CENTER:        status[CENTER_TIMEOUT]  <= 1'b1;
          DESKEW:        deskew_end(DESKEW_TIMEOUT);
          THRESHOLD:     status[THRESHOLD_TIMEOUT] <= 1'b1;
          default:       status[SLIP_TIMEOUT]    <= 1'b1;
        endcase
        next_step(state);
      end else if (busy && phase == WAIT && test_done && test_timeout) begin
        case (state)
          OPEN, CLOSE:   status[GATE_TIMEOUT]    <= 1'b1;
          COARSE:        status[COARSE_TIMEOUT]  <= 1'b1;
          VREF:          status[VREF_TIMEOUT]    <= 1'b1;
          CENTER:        status[CENTER_TIMEOUT]  <= 1'b1;
          DESKEW:        deskew_end(DESKEW_TIMEOUT);
          THRESHOLD:     status[THRESHOLD_TIMEOUT] <= 1'b1;
          default:       status[SLIP_TIMEOUT]    <= 1'b1;
        endcase
        next_step(state);
      end else begin
        case (state)
          IDLE: begin
            train_cycles <= 16'd1;
            counting     <= 1'b1;
            status       <= '0;
            trained      <= 1'b0;
            trial_deskew <= 1'b1;
            deskew_apply <= 1'b0;
            slip_alone   <= 1'b0;
            slip_verified <= 1'b0;
            zq_start_full <= 1'b1;
            enter(ZQ);
          end

          ZQ:
            if (zq_done) begin
              status[ZQ_RANGE]  <= zq_range;
              status[ZQ_SPREAD] <= zq_spread;
              if (!zq_range && !zq_spread) begin
                commit_zq <= 1'b1;
                commit_pu <= zq_pu_result;
                commit_pd <= zq_pd_result;
              end
              enter(OPEN);
              trial_gate  <= 1'b1;
              trial_open  <= open_base;
              trial_close <= close_in_burst;
            end

          // gate, then the strobe and VrefDQ sweeps and the slip
          OPEN:
            sweep_test(GATE, OPEN_WORDS);

          CLOSE:
            sweep_test(GATE, 4'd1);

          COARSE:
            sweep_test(SYNC, SWEEP_WORDS);

          VREF:
            sweep_test(SYNC, SWEEP_WORDS);

          CENTER:
            sweep_test(SYNC, SWEEP_WORDS);

          SLIP:
            sweep_test(SHIFT, SLIP_WORDS);

          VERIFY:
            sweep_test(EXACT, SLIP_WORDS);

          // Without a verified slip no error can be charged to its slicer.
          // The window edges are judged on four words, because two leave
          // a slicer only sixteen bits and too few of the pattern's runs.
          DESKEW:
            if (!slip_verified)
              deskew_end(DESKEW_FAIL);
            else if (deskew_stage == EXTREMES || deskew_stage == MIDRANGE || deskew_stage == PLACE
                     || deskew_stage == RAISE)
              deskew_scan();
            else if (deskew_stage == LEFT_COARSE || deskew_stage == RIGHT_COARSE)
              sweep_test(EXACT, SLIP_WORDS);
            else if (deskew_stage == PERIOD)
              sweep_test(SYNC, SLIP_WORDS);
            else
              sweep_test(EXACT, DESKEW_WORDS);

          // Without a verified slip the errors cannot be split by the bit before.
          THRESHOLD:
            if (!slip_verified) begin
              status[THRESHOLD_FAIL] <= 1'b1;
              next_step(THRESHOLD);
            end else
              sweep_test(EXACT, DESKEW_WORDS);

          DONE: begin
            counting <= 1'b0;
            trained  <= 1'b1;
            if (train)
              state <= IDLE;
            else if (slip_only) begin
              slip_alone      <= 1'b1;
              slip_verified   <= 1'b0;
              trial_slip      <= 1'b1;
              trial_slip_code <= '0;
              enter(SLIP);
            end else if (short_zq_enable && short_zq_interval != '0) begin
              interval <= interval + 16'd1;
              if (interval + 16'd1 >= short_zq_interval) begin
                interval        <= '0;
                zq_start_short  <= 1'b1;
                short_zq_cycles <= 8'd1;
                state           <= SHORT_ZQ;
              end
            end
          end

          SHORT_ZQ: begin
            if (short_zq_cycles != 8'hFF)
              short_zq_cycles <= short_zq_cycles + 8'd1;
            if (zq_done) begin
              short_zq_runs <= short_zq_runs + 8'd1;
              status[SHORT_ZQ_FLAG]    <= zq_range || zq_spread;
              status[SHORT_ZQ_TIMEOUT] <= zq_timeout;
              state                    <= DONE;
              if (!(zq_range || zq_spread || zq_timeout)) begin
                commit_zq <= 1'b1;
                commit_pu <= zq_pu_result;
                commit_pd <= zq_pd_result;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end

  // enter a step with fresh sweep bookkeeping
  task automatic enter(input state_t next);
    state           <= next;
    phase           <= SETUP;
    index           <= '0;
    budget          <= '0;
    run_start       <= '0;
    run_length      <= '0;
    best_start      <= '0;
    best_length     <= '0;
    complete_start  <= '0;
    complete_length <= '0;
    seen_fail       <= 1'b0;
    have_complete   <= 1'b0;
    center_state    <= '0;
    deskew_stage    <= LEFT_COARSE;
    threshold_stage <= SCAN;
    checked_below   <= 1'b0;
    beyond_range    <= 1'b0;
  endtask

  // leave a step that failed or timed out, keeping the previous codes
  task automatic next_step(input state_t current);
    trial_gate <= 1'b0;
    trial_dqs  <= 1'b0;
    trial_vref <= 1'b0;
    trial_slip <= 1'b0;
    trial_threshold <= 1'b0;
    case (current)
      ZQ:             begin enter(OPEN); trial_gate <= 1'b1; trial_open <= open_base;
                            trial_close <= close_in_burst; end
      OPEN, CLOSE:    begin enter(COARSE); trial_dqs <= 1'b1; trial_dqs_code <= '0; end
      COARSE:         begin enter(VREF); trial_vref <= 1'b1; trial_vref_code <= '0; trial_taps <= tap_codes(6'd0, dfe_tap); end
      VREF:           begin enter(CENTER); trial_dqs <= 1'b1; trial_dqs_code <= {coarse_start, 3'b000}; end
      CENTER:         begin enter(SLIP); trial_slip <= 1'b1; trial_slip_code <= '0;
                            slip_verified <= 1'b0; end
      SLIP, VERIFY:
        if (slip_alone)
          enter(DONE);
        else begin
          enter(DESKEW);
          base            <= dqs_trained;
          twice_reference <= {dqs_trained, 1'b0};
          later_eye       <= 1'b0;
          lowered         <= 1'b0;
          twice_offset    <= '0;
          shifted         <= '0;
          trial_dqs       <= 1'b1;
          trial_dqs_code  <= (dqs_trained < 7'd8) ? 7'd0 : dqs_trained - 7'd8;
        end
      DESKEW: begin
        trial_deskew <= 1'b0;
        lowered      <= 1'b0;
        if (dfe_enable) begin
          enter(THRESHOLD);
          trial_threshold      <= 1'b1;
          trial_threshold_code <= 6'd4;
          coarse_high          <= '0;
          coarse_low           <= '0;
        end else
          enter(DONE);
      end
      default:        enter(DONE);
    endcase
  endtask

  // leave the deskew step with a flag, every code at mid code
  task automatic deskew_end(input int flag);
    status[flag]  <= 1'b1;
    deskew_apply  <= 1'b0;
    commit_deskew <= 1'b1;
    next_step(DESKEW);
  endtask

  // One setting of a sweep: run the test once the pins hold the trial codes,
  // then judge it. The code shadows also hold every read for 20 ns after a
  // ladder code moves, which the VrefDQ sweep needs.
  task automatic sweep_test(input logic [1:0] kind, input logic [3:0] words);
    case (phase)
      SETUP:
        if (read_idle && codes_ready)
          phase <= ISSUE;
      ISSUE: begin
        test_start <= 1'b1;
        test_kind  <= kind;
        test_words <= words;
        phase      <= WAIT;
      end
      WAIT:
        if (test_done) begin
          phase  <= SETUP;
          judge();
        end
      FINISH:
        finish();
      default: phase <= SETUP;
    endcase
  endtask

  // longest run of passing settings, and the first run with a fail on each side
  task automatic track_runs();
    if (pass) begin
      run_start  <= run_start_next;
      run_length <= run_length_next;
      if (run_length_next > best_length) begin
        best_start  <= run_start_next;
        best_length <= run_length_next;
      end
    end else begin
      run_length <= '0;
      seen_fail  <= 1'b1;
      if (run_length != '0 && !have_complete && seen_fail) begin
        have_complete   <= 1'b1;
        complete_start  <= run_start;
        complete_length <= run_length;
      end
    end
  endtask

  // judge one setting and move to the next, or to FINISH after the last
  task automatic judge();
    case (state)
      // runs of positions that pass the same number of strobe rises
      OPEN: begin
        if (burst_edges != '0 && run_length != '0 && burst_edges == run_value) begin
          run_length <= run_length_next;
          if (run_length_next > best_length) begin
            best_start  <= run_start;
            best_length <= run_length_next;
          end
        end else begin
          run_start  <= index;
          run_value  <= burst_edges;
          run_length <= (burst_edges != '0) ? 7'd1 : 7'd0;
          if (burst_edges != '0 && best_length == '0) begin
            best_start  <= index;
            best_length <= 7'd1;
          end
        end
        if (index == 7'd15)
          phase <= FINISH;
        else begin
          index      <= index + 7'd1;
          trial_open <= open_base + index + 7'd1;
        end
      end

      CLOSE: begin
        track_runs();
        if (index == 7'd15)
          phase <= FINISH;
        else begin
          index       <= index + 7'd1;
          trial_close <= trial_open + CLOSE_FIRST + index + 7'd1;
        end
      end

      COARSE: begin
        track_runs();
        if (index == 7'd15)
          phase <= FINISH;
        else begin
          index          <= index + 7'd1;
          trial_dqs_code <= {index[3:0] + 4'd1, 3'b000};
        end
      end

      VREF: begin
        track_runs();
        if (index == 7'd63)
          phase <= FINISH;
        else begin
          index           <= index + 7'd1;
          trial_vref_code <= index[5:0] + 6'd1;
          trial_taps <= tap_codes(index[5:0] + 6'd1, dfe_tap);
        end
      end

      // The first window with a fail on each side. A window that already
      // passes at code 0 is cut there, and its passing part is taken, since
      // the deskew step measures every slicer again and moves the byte's
      // code to the middle of their centres.
      CENTER:
        case (center_state)
          2'd0: begin
            if (!pass)
              center_state <= 2'd1;
            else if (trial_dqs_code == '0) begin
              center_state <= 2'd2;
              first_pass   <= '0;
            end
            next_center();
          end
          2'd1: begin
            if (pass) begin
              center_state <= 2'd2;
              first_pass   <= trial_dqs_code;
            end
            next_center();
          end
          default:
            if (!pass) begin
              trial_dqs_code <= ({1'b0, first_pass} + {1'b0, trial_dqs_code} - 8'd1) >> 1;
              commit_dqs     <= 1'b1;
              next_step(CENTER);
            end else
              next_center();
        endcase

      SLIP:
        if (slip_found) begin
          slip_verified <= 1'b0;
          for (int bit_index = 0; bit_index < 8; bit_index++)
            trial_slip_code[3*bit_index +: 3] <= shift_choice[bit_index];
          state <= VERIFY;
        end else begin
          status[SLIP_FAIL] <= 1'b1;
          slip_verified     <= 1'b0;
          next_step(SLIP);
        end

      VERIFY: begin
        slip_verified <= pass;
        if (pass)
          commit_slip <= 1'b1;
        else
          status[SLIP_FAIL] <= 1'b1;
        next_step(VERIFY);
      end

      DESKEW:
        deskew_judge();

      THRESHOLD:
        threshold_judge();

      default: ;
    endcase
  endtask

  // The threshold step puts VrefH and VrefL on one trial code, so that each
  // bit is decided against it whichever slicer the bit before selects, and
  // charges an error to VrefH or VrefL by the bit before it in the known
  // sequence. It scans eight coarse codes (4, 12 .. 60), then each code's
  // lower and upper edge one code at a time out from its widest passing run.
  task automatic threshold_judge();
    logic [5:0] code;
    code = trial_threshold_code;
    case (threshold_stage)
      SCAN: begin
        coarse_high[index[2:0]] <= pass_high;
        coarse_low[index[2:0]]  <= pass_low;
        if (index == 7'd7)
          phase <= FINISH;
        else begin
          index                <= index + 7'd1;
          trial_threshold_code <= {index[2:0] + 3'd1, 3'b100};
        end
      end

      HIGH_BELOW: begin
        if (pass_high)
          high_first <= code;
        if (pass_high && code != '0 && fine_steps != 3'd6)
          fine_step(code - 6'd1);
        else begin
          threshold_stage      <= LOW_BELOW;
          fine_steps           <= '0;
          trial_threshold_code <= low_first - 6'd1;
        end
      end

      LOW_BELOW: begin
        if (pass_low)
          low_first <= code;
        if (pass_low && code != '0 && fine_steps != 3'd6)
          fine_step(code - 6'd1);
        else begin
          threshold_stage      <= HIGH_ABOVE;
          fine_steps           <= '0;
          trial_threshold_code <= high_last + 6'd1;
        end
      end

      HIGH_ABOVE: begin
        if (pass_high)
          high_last <= code;
        if (pass_high && code != 6'd63 && fine_steps != 3'd6)
          fine_step(code + 6'd1);
        else begin
          threshold_stage      <= LOW_ABOVE;
          fine_steps           <= '0;
          trial_threshold_code <= low_last + 6'd1;
        end
      end

      LOW_ABOVE: begin
        if (pass_low)
          low_last <= code;
        if (pass_low && code != 6'd63 && fine_steps != 3'd6)
          fine_step(code + 6'd1);
        else
          phase <= FINISH;
      end

      default: begin
        status[THRESHOLD_FAIL] <= 1'b1;
        next_step(THRESHOLD);
      end
    endcase
  endtask

  task automatic fine_step(input logic [5:0] code);
    trial_threshold_code <= code;
    fine_steps           <= fine_steps + 3'd1;
  endtask

  // the first and last coarse point of the longest passing run
  function automatic logic [6:0] coarse_run(input logic [7:0] mask);
    logic [2:0] start, best_start, best_last;
    logic [3:0] length, best_length;
    start       = '0;
    length      = '0;
    best_start  = '0;
    best_last   = '0;
    best_length = '0;
    for (int k = 0; k < 8; k++)
      if (mask[k]) begin
        if (length == '0)
          start = k[2:0];
        length = length + 4'd1;
        if (length > best_length) begin
          best_length = length;
          best_start  = start;
          best_last   = k[2:0];
        end
      end else
        length = '0;
    coarse_run = {best_length != '0, best_start, best_last};
  endfunction

  // The deskew step's sweep, in seed mode so that each error is charged to
  // the slicer that decided it. From the trained code it steps the delay
  // line down by coarse steps until every slicer fails, then up by fine
  // steps until every slicer passes, and likewise above the code. Each fine
  // fail moves that slicer's window edge past it.
  task automatic deskew_judge();
    logic [6:0] code;
    code = trial_dqs_code;
    case (deskew_stage)
      // Some window may reach below the line's first code, as at the fast
      // corner, where the line spans about 2.2 UI. Those slicers are marked
      // and measured again in the next eye, whose bits sit one place earlier
      // in the burst, where their windows lie whole. The earliest right edge
      // of each eye gives the UI between them. A bit at slip 0 has no next
      // eye, because its first bit is then sampled before the first strobe
      // edge that the gate passes, so there every deskew code drops to 0 and
      // the windows are measured where the cells' mid-code delay has moved
      // them up the line. The earliest right edge then gives that move.
      LEFT_COARSE:
        if (measured_pass == '0) begin
          for (int index_s = 0; index_s < 16; index_s++)
            if (measured[index_s])
              first_code[index_s] <= code + 7'd1;
          deskew_stage   <= LEFT_FINE;
          trial_dqs_code <= code + 7'd1;
        end else if (code != '0)
          trial_dqs_code <= (code < 7'd8) ? 7'd0 : code - 7'd8;
        else if (later_eye)
          deskew_end(DESKEW_FAIL);
        else begin
          shifted <= slicer_pass;
          for (int index_s = 0; index_s < 16; index_s++)
            first_code[index_s] <= slicer_pass[index_s] ? 7'd0 : 7'd1;
          deskew_stage   <= LEFT_FINE;
          trial_dqs_code <= 7'd1;
        end

      LEFT_FINE: begin
        for (int index_s = 0; index_s < 16; index_s++)
          if (measured[index_s] && !slicer_pass[index_s])
            first_code[index_s] <= code + 7'd1;
        if (measured_pass == measured) begin
          if (!later_eye)
            first_high   <= code;
          deskew_stage   <= RIGHT_COARSE;
          trial_dqs_code <= (base > 7'd119) ? 7'd127 : base + 7'd8;
        end else if (code >= base)
          deskew_end(DESKEW_FAIL);
        else
          trial_dqs_code <= code + 7'd1;
      end

      RIGHT_COARSE:
        if (measured_pass == '0) begin
          for (int index_s = 0; index_s < 16; index_s++)
            if (measured[index_s])
              last_code[index_s] <= code - 7'd1;
          deskew_stage   <= RIGHT_FINE;
          trial_dqs_code <= code - 7'd1;
        end else if (code == 7'd127)
          deskew_end(DESKEW_FAIL);
        else
          trial_dqs_code <= (code > 7'd119) ? 7'd127 : code + 7'd8;

      // The fine scan runs on until every slicer passes, so that in both
      // eyes it stops at the earliest right edge of the byte.
      RIGHT_FINE: begin
        for (int index_s = 0; index_s < 16; index_s++)
          if (measured[index_s] && !slicer_pass[index_s])
            last_code[index_s] <= code - 7'd1;
        if (&slicer_pass)
          last_low <= code;
        if (&slicer_pass && !later_eye && shifted != '0) begin
          edge_first     <= code;
          later_eye      <= 1'b1;
          deskew_stage   <= SEARCH;
          if (slip_at_zero)
            lowered      <= 1'b1;
          else begin
            trial_slip   <= 1'b1;
            for (int bit_index = 0; bit_index < 8; bit_index++)
              trial_slip_code[3*bit_index +: 3] <= trial_slip_code[3*bit_index +: 3] - 3'd1;
          end
          trial_dqs_code <= (code > 7'd119) ? 7'd127 : code + 7'd8;
        end else if (&slicer_pass)
          extremes();
        else if (code <= base)
          deskew_end(DESKEW_FAIL);
        else
          trial_dqs_code <= code - 7'd1;
      end

      // coarse steps up into the next eye until every slicer passes
      SEARCH:
        if (&slicer_pass) begin
          base           <= code;
          deskew_stage   <= LEFT_COARSE;
          trial_dqs_code <= (code < 7'd8) ? 7'd0 : code - 7'd8;
        end else if (code == 7'd127)
          deskew_end(DESKEW_FAIL);
        else
          trial_dqs_code <= (code > 7'd119) ? 7'd127 : code + 7'd8;

      // The UI in delay codes is the distance to the byte's next (or, high
      // in the line, previous) eye, which the self-synchronising check
      // passes. It sets the limit of a slicer's move, a quarter UI.
      PERIOD:
        if (pass) begin
          twice_period   <= {dqs_trained[6] ? last_low - code : code - first_high, 1'b0};
          midrange();
        end else if (dqs_trained[6] ? code == '0 : code == 7'd127)
          deskew_end(DESKEW_FAIL);
        else
          trial_dqs_code <= dqs_trained[6] ? code - 7'd1 : code + 7'd1;

      // each slicer at two codes below, then two above its own
      CHECK:
        if (slicer_pass != 16'hFFFF)
          deskew_end(DESKEW_FAIL);
        else if (!checked_below) begin
          checked_below <= 1'b1;
          deskew_stage  <= RAISE;
          index         <= '0;
        end else begin
          commit_deskew <= 1'b1;
          commit_dqs    <= 1'b1;
          next_step(DESKEW);
        end

      default: deskew_end(DESKEW_FAIL);
    endcase
  endtask

  // The fine scans stop where every slicer passes, which is the latest first
  // code on the left and the earliest last code on the right, so only the
  // other two extremes take a pass over the slicers.
  task automatic extremes();
    deskew_stage <= EXTREMES;
    index        <= '0;
    first_low    <= 7'd127;
    last_high    <= '0;
  endtask

  task automatic midrange();
    deskew_stage <= MIDRANGE;
    index        <= '0;
    centre_low   <= 10'sd511;
    centre_high  <= -10'sd512;
  endtask

  // steps of the deskew step without a read, one slicer a cycle
  task automatic deskew_scan();
    case (deskew_stage)
      EXTREMES:
        if (!index[4]) begin
          if (corrected_first < first_low)  first_low  <= corrected_first;
          if (corrected_last > last_high)   last_high  <= corrected_last;
          index <= index + 7'd1;
        end else if (later_eye && !lowered) begin
          twice_period    <= {last_low - edge_first, 1'b0};
          twice_offset    <= {last_low - edge_first, 1'b0};
          trial_slip      <= 1'b0;
          midrange();
        end else if (dqs_trained[6] ? first_low == '0 : last_high == 7'd127)
          deskew_end(DESKEW_FAIL);
        else begin
          if (lowered) begin
            twice_offset <= {lowered_shift, 1'b0};
            last_low     <= edge_first;
            lowered      <= 1'b0;
          end
          deskew_stage   <= PERIOD;
          phase          <= SETUP;
          trial_dqs_code <= dqs_trained[6] ? first_low - 7'd1 : last_high + 7'd1;
        end

      // The byte's code moves to the middle of the slicers' centres, so that
      // the earliest and the latest bit need the same move. The common
      // centering leaves up to a code of its own error, which the quarter
      // UI could not spare at ss.
      MIDRANGE:
        if (!index[4]) begin
          if (centre < centre_low)   centre_low  <= centre;
          if (centre > centre_high)  centre_high <= centre;
          index <= index + 7'd1;
        end else begin
          trial_dqs_code  <= (byte_centre < 0) ? 7'd0 : (byte_centre > 10'sd127) ? 7'd127 : 7'(byte_centre);
          twice_reference <= (byte_centre < 0) ? 8'd0 : (byte_centre > 10'sd127) ? 8'd254
                             : {byte_centre[6:0], 1'b0};
          deskew_stage    <= PLACE;
          index           <= '0;
        end

      // The move may not pass 0..63 or a quarter UI either way, and a slicer
      // beyond either sets the range flag and keeps the previous codes.
      // one slicer a cycle, its move registered before the scaling
      PLACE: begin
        placed_move   <= move;
        placed_slicer <= slicer;
        if (index != '0) begin
          beyond_range              <= beyond_range || outside;
          last_code[placed_slicer]  <= {1'b0, placed[5:0]};
          first_code[placed_slicer] <= placed_low;
        end
        index <= index + 7'd1;
        if (index[4]) begin
          if (beyond_range || outside) begin
            status[DESKEW_RANGE] <= 1'b1;
            next_step(DESKEW);
          end else begin
            deskew_apply <= 1'b1;
            deskew_stage <= CHECK;
            phase        <= SETUP;
          end
        end
      end

      RAISE: begin
        first_code[slicer] <= raised;
        index <= index + 7'd1;
        if (slicer == 4'd15) begin
          deskew_stage <= CHECK;
          phase        <= SETUP;
        end
      end

      default: deskew_end(DESKEW_FAIL);
    endcase
  endtask

  task automatic next_center();
    if (trial_dqs_code == 7'd127) begin
      status[CENTER_FAIL] <= 1'b1;
      next_step(CENTER);
    end else
      trial_dqs_code <= trial_dqs_code + 7'd1;
  endtask

  // choose the setting once the sweep's runs are known
  task automatic finish();
    case (state)
      // Too early an open lets released-bus chatter in, too late one loses
      // preamble rises, and the positions in the static preamble all pass
      // the same count, the longest run. Its first position may still have
      // let one released-bus fall through, which no count shows, so it is not
      // trusted and the gate opens in the middle of the rest of the run.
      OPEN:
        if (best_length >= 7'd3) begin
          trial_open  <= open_base + best_start + (best_length >> 1);
          trial_close <= open_base + best_start + (best_length >> 1) + CLOSE_FIRST;
          enter(CLOSE);
        end else begin
          status[GATE_FAIL] <= 1'b1;
          next_step(OPEN);
        end

      // The close may be armed between the last data fall and the
      // postamble fall, two positions. The second is taken, because an arm
      // that is late only risks the released bus while an early one always
      // loses the last nibble.
      CLOSE: begin
        if (best_length != '0) begin
          trial_close <= trial_open + CLOSE_FIRST + best_start + ((best_length > 7'd1) ? 7'd1 : 7'd0);
          commit_gate <= 1'b1;
        end else
          status[GATE_FAIL] <= 1'b1;
        next_step(CLOSE);
      end

      // the first coarse window seen whole, else the longest
      COARSE: begin
        if (have_complete) begin
          trial_dqs_code <= {complete_start[3:0] + ((complete_length[3:0] - 4'd1) >> 1), 3'b000};
          coarse_start   <= complete_start[3:0] - 4'd1;
          commit_dqs     <= 1'b1;
        end else if (best_length != '0) begin
          trial_dqs_code <= {best_start[3:0] + ((best_length[3:0] - 4'd1) >> 1), 3'b000};
          coarse_start   <= (best_start == '0) ? 4'd0 : best_start[3:0] - 4'd1;
          commit_dqs     <= 1'b1;
        end else
          status[COARSE_FAIL] <= 1'b1;
        next_step(COARSE);
      end

      VREF: begin
        if (best_length != '0) begin
          trial_vref_code <= best_start[5:0] + ((best_length[5:0] - 6'd1) >> 1);
          trial_taps <= tap_codes(best_start[5:0] + ((best_length[5:0] - 6'd1) >> 1), dfe_tap);
          commit_vref     <= 1'b1;
        end else
          status[VREF_FAIL] <= 1'b1;
        next_step(VREF);
      end

      // Each code goes to the middle of its passing codes. A code with no
      // passing coarse point fails the step, and the codes before stay.
      THRESHOLD:
        if (threshold_stage == SCAN) begin
          if (!high_run[6] || !low_run[6]) begin
            status[THRESHOLD_FAIL] <= 1'b1;
            next_step(THRESHOLD);
          end else begin
            high_first           <= {high_run[5:3], 3'b100};
            high_last            <= {high_run[2:0], 3'b100};
            low_first            <= {low_run[5:3], 3'b100};
            low_last             <= {low_run[2:0], 3'b100};
            threshold_stage      <= HIGH_BELOW;
            fine_steps           <= '0;
            trial_threshold_code <= {high_run[5:3], 3'b011};
            phase                <= SETUP;
          end
        end else begin
          commit_threshold <= 1'b1;
          commit_high_code <= 6'(({1'b0, high_first} + {1'b0, high_last}) >> 1);
          commit_low_code  <= 6'(({1'b0, low_first} + {1'b0, low_last}) >> 1);
          next_step(THRESHOLD);
        end

      default: next_step(state);
    endcase
  endtask

endmodule
