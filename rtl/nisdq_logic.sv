// Training logic of the nisdq byte: eight DQ slices, one strobe, one VrefDQ ladder and ZQ
module nisdq_logic (
  // core
  input  logic         clk,
  input  logic         rst_n,

  // register bus
  input  logic [4:0]   reg_address,
  input  logic         reg_write,
  input  logic [31:0]  reg_write_data,
  output logic [31:0]  reg_read_data,

  // user data
  input  logic [127:0] write_data,
  input  logic         write_valid,
  input  logic         read_request,
  input  logic [2:0]   read_words,
  output logic         read_ready,
  output logic [127:0] read_data,
  output logic         read_data_valid,
  output logic         trained,

  // slices
  // rx_data holds eight bits a slice: the high slicers' nibble in [3:0] and
  // the low slicers' in [7:4], each rise, fall, rise, fall in time order.
  input  logic         tx_clk,
  output logic [31:0]  tx_data,
  input  logic         rx_clk,
  input  logic [63:0]  rx_data,
  output logic [4:0]   pu_code,
  output logic [4:0]   pd_code,
  output logic [7:0]   drive_enable,
  output logic [7:0]   odt_enable,
  output logic [5:0]   vref_high_code,
  output logic [5:0]   vref_low_code,
  output logic         dfe_enable,
  output logic [95:0]  deskew_code,

  // strobe path and the DRAM
  output logic [3:0]   dqs_coarse,
  output logic [2:0]   dqs_fine,
  output logic         gate_open,
  output logic [1:0]   gate_phase,
  output logic [1:0]   gate_close_phase,
  output logic         read_cmd,

  // ZQ
  output logic [4:0]   zq_pu_code,
  output logic [4:0]   zq_pd_code,
  output logic         zq_select,
  output logic         zq_swap,
  output logic         zq_sample,
  input  logic         zq_high
);

  import nisdq_pkg::*;

  logic         core_rst_n;
  logic         core_toggle;
  logic         load;
  logic [127:0] tx_word;
  logic         write_active;
  logic         read_launch;
  logic         burst_tag;

  // registers and sequencer
  logic [4:0]   reg_pu, reg_pd;
  logic [5:0]   reg_vref, reg_vref_high, reg_vref_low, dfe_tap;
  logic         reg_dfe;
  logic [6:0]   reg_dqs, reg_open, reg_close;
  logic [23:0]  reg_slip;
  logic [95:0]  reg_deskew;
  logic [6:0]   deskew_ratio;
  logic [4:0]   read_latency;
  logic [15:0]  short_zq_interval;
  logic         train, slip_only, prbs_write, short_zq_enable;
  logic         trial_gate, trial_dqs, trial_vref, trial_slip, trial_deskew;
  logic [6:0]   trial_open, trial_close, trial_dqs_code;
  logic [5:0]   trial_vref_code;
  logic [23:0]  trial_slip_code;
  logic [95:0]  trial_deskew_code, commit_deskew_code;
  logic         trial_threshold, commit_threshold, starting_taps;
  logic [5:0]   trial_threshold_code, commit_high_code, commit_low_code;
  logic         commit_zq, commit_gate, commit_dqs, commit_vref, commit_slip, commit_deskew;
  logic [4:0]   commit_pu, commit_pd;
  logic         busy;
  logic [3:0]   step;
  logic [19:0]  status;
  logic [15:0]  train_cycles;
  logic [7:0]   short_zq_cycles, short_zq_runs;
  logic [23:0]  slip;

  // code shadows
  analog_codes_t wanted_codes, pin_codes;
  logic [5:0]   wanted_vref;
  ladder_codes_t trial_taps, start_codes;
  logic         code_request, code_grant, code_hold, user_hold, codes_moved;

  // ZQ
  logic         zq_start_full, zq_start_short, zq_done;
  logic [4:0]   zq_pu_result, zq_pd_result;
  logic [19:0]  zq_results;
  logic         zq_range, zq_spread, zq_timeout;

  // reads
  logic         test_start, test_done, test_timeout, test_pass;
  logic [1:0]   test_kind;
  logic [3:0]   test_words;
  logic [7:0]   bit_errors;
  logic [39:0]  shift_errors;
  logic [15:0]  parity_errors, slicer_errors;
  logic         after_one_errors, after_zero_errors;
  logic [3:0]   burst_rises, burst_falls;
  logic [4:0]   burst_edges;
  logic         read_idle, read_launching;
  logic         fifo_arming, rx_new_burst, fifo_empty, fifo_pop, fifo_overflow;
  logic [223:0] fifo_write_window, fifo_raw_window;
  logic [159:0] fifo_read_window;
  logic [127:0] fifo_read_word;
  logic         rx_tag_seen, rx_tag_core;
  logic [3:0]   rx_rises, rx_falls, rx_rises_core, rx_falls_core;
  logic [127:0] prbs_word;

  reset_sync core_reset (.clk(clk), .rst_n(rst_n), .core_rst_n(core_rst_n));

  // core side of the transmit path
  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      core_toggle  <= 1'b0;
      tx_word      <= '0;
      write_active <= 1'b0;
    end else begin
      core_toggle  <= ~core_toggle;
      tx_word      <= prbs_write ? prbs_word : write_data;
      write_active <= prbs_write || write_valid;
    end

  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : source
    prbs7_generator #(.SEED(SEEDS[7*bit_index +: 7])) generator (
      .clk(clk), .rst_n(core_rst_n), .restart(!prbs_write), .advance(prbs_write),
      .word(prbs_word[16*bit_index +: 16])
    );
  end

  // tx_clk domain
  serialiser serialise (
    .tx_clk(tx_clk), .rst_n(rst_n), .core_toggle(core_toggle), .word(tx_word),
    .load(load), .tx_data(tx_data)
  );

  tx_control command (
    .tx_clk(tx_clk), .rst_n(rst_n), .load(load), .read_launch(read_launch),
    .write_active(write_active), .open_count(pin_codes.gate_open[6:2]),
    .close_count(pin_codes.gate_close[6:2]), .open_phase(pin_codes.gate_open[1:0]),
    .close_phase(pin_codes.gate_close[1:0]), .code_request(code_request),
    .code_grant(code_grant), .read_cmd(read_cmd), .gate_open(gate_open),
    .gate_phase(gate_phase), .gate_close_phase(gate_close_phase),
    .burst_tag(burst_tag), .drive_enable(drive_enable), .odt_enable(odt_enable)
  );

  // rx_clk domain
  deserialiser deserialise (
    .rx_clk(rx_clk), .rst_n(rst_n), .rx_data(rx_data), .dfe_enable(pin_codes.dfe), .burst_tag(burst_tag),
    .arming(fifo_arming), .new_burst(rx_new_burst), .window_out(fifo_write_window), .tag_seen(rx_tag_seen),
    .rises(rx_rises), .falls(rx_falls)
  );

  read_fifo fifo (
    .rx_clk(rx_clk), .clk(clk), .rst_n(rst_n), .core_rst_n(core_rst_n),
    .arming(fifo_arming), .new_burst(rx_new_burst), .write_word(fifo_write_window), .pop(fifo_pop),
    .empty(fifo_empty),
    .read_word(fifo_raw_window), .overflow(fifo_overflow)
  );

  // the last nibble of each window resolved in the core domain
  dfe_window resolve (
    .enable(pin_codes.dfe), .raw_window(fifo_raw_window), .window(fifo_read_window)
  );

  // each bit's word from its window at the trained slip
  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++)
      fifo_read_word[16*bit_index +: 16] =
        fifo_read_window[20*bit_index +: 20] >> slip[3*bit_index +: 3];

  // The counts are static once the burst has passed, and the read engine
  // reads them only after a fixed wait.
  synchroniser #(.WIDTH(9)) counts (
    .clk(clk), .rst_n(core_rst_n), .in({rx_tag_seen, rx_rises, rx_falls}),
    .out({rx_tag_core, rx_rises_core, rx_falls_core})
  );

  read_engine reads (
    .clk(clk), .rst_n(core_rst_n),
    .test_start(test_start), .test_kind(test_kind), .test_words(test_words),
    .test_done(test_done), .test_timeout(test_timeout), .test_pass(test_pass),
    .bit_errors(bit_errors), .shift_errors(shift_errors), .parity_errors(parity_errors),
    .after_one_errors(after_one_errors), .after_zero_errors(after_zero_errors),
    .burst_rises(burst_rises), .burst_falls(burst_falls), .burst_edges(burst_edges),
    .user_mode(trained && !busy), .user_request(read_request), .user_words(read_words),
    .user_ready(read_ready), .read_data(read_data), .read_data_valid(read_data_valid),
    .hold(code_hold), .user_hold(user_hold), .read_launch(read_launch), .launching(read_launching),
    .idle(read_idle),
    .fifo_empty(fifo_empty), .fifo_word(fifo_read_word), .fifo_pop(fifo_pop),
    .rx_tag(rx_tag_core), .rx_rises(rx_rises_core), .rx_falls(rx_falls_core)
  );

  // Word position k of a bit is window position k + slip, and even window
  // positions come from the rise slicer.
  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++)
      for (int group = 0; group < 2; group++)
        slicer_errors[2*bit_index + group] = parity_errors[2*bit_index + (group ^ slip[3*bit_index])];

  zq_controller zq (
    .clk(clk), .rst_n(core_rst_n), .start_full(zq_start_full), .start_short(zq_start_short),
    .zq_high(zq_high), .zq_pu_code(zq_pu_code), .zq_pd_code(zq_pd_code),
    .zq_select(zq_select), .zq_swap(zq_swap), .zq_sample(zq_sample),
    .done(zq_done), .pu_code(zq_pu_result), .pd_code(zq_pd_result),
    .results(zq_results), .range_flag(zq_range), .spread_flag(zq_spread),
    .timeout(zq_timeout)
  );

  sequencer training (
    .clk(clk), .rst_n(core_rst_n), .train(train), .slip_only(slip_only),
    .short_zq_enable(short_zq_enable), .short_zq_interval(short_zq_interval),
    .read_latency(read_latency), .dfe_enable(reg_dfe),
    .zq_start_full(zq_start_full), .zq_start_short(zq_start_short), .zq_done(zq_done),
    .zq_pu_result(zq_pu_result), .zq_pd_result(zq_pd_result), .zq_range(zq_range),
    .zq_spread(zq_spread), .zq_timeout(zq_timeout),
    .test_start(test_start), .test_kind(test_kind), .test_words(test_words),
    .test_done(test_done), .test_timeout(test_timeout), .test_pass(test_pass),
    .shift_errors(shift_errors), .slicer_errors(slicer_errors), .burst_edges(burst_edges),
    .after_one_errors(after_one_errors), .after_zero_errors(after_zero_errors),
    .read_idle(read_idle), .codes_ready(!code_hold), .dqs_trained(reg_dqs), .deskew_ratio(deskew_ratio),
    .dfe_tap(dfe_tap),
    .trial_gate(trial_gate), .trial_open(trial_open), .trial_close(trial_close),
    .trial_dqs(trial_dqs), .trial_dqs_code(trial_dqs_code),
    .trial_vref(trial_vref), .trial_vref_code(trial_vref_code), .trial_taps(trial_taps),
    .trial_slip(trial_slip), .trial_slip_code(trial_slip_code),
    .trial_deskew(trial_deskew), .trial_deskew_code(trial_deskew_code),
    .trial_threshold(trial_threshold), .trial_threshold_code(trial_threshold_code),
    .starting_taps(starting_taps),
    .commit_zq(commit_zq), .commit_pu(commit_pu), .commit_pd(commit_pd),
    .commit_gate(commit_gate), .commit_dqs(commit_dqs), .commit_vref(commit_vref),
    .commit_slip(commit_slip), .commit_deskew(commit_deskew), .commit_deskew_code(commit_deskew_code),
    .commit_threshold(commit_threshold), .commit_high_code(commit_high_code),
    .commit_low_code(commit_low_code),
    .busy(busy), .trained(trained), .step(step), .status(status),
    .train_cycles(train_cycles), .short_zq_cycles(short_zq_cycles),
    .short_zq_runs(short_zq_runs)
  );

  registers register_block (
    .clk(clk), .rst_n(core_rst_n), .address(reg_address), .write(reg_write),
    .write_data(reg_write_data), .read_data(reg_read_data),
    .commit_zq(commit_zq), .commit_pu(commit_pu), .commit_pd(commit_pd),
    .commit_gate(commit_gate), .commit_open(trial_open), .commit_close(trial_close),
    .commit_dqs(commit_dqs), .commit_dqs_code(trial_dqs_code),
    .commit_vref(commit_vref), .commit_vref_code(trial_vref_code),
    .commit_slip(commit_slip), .commit_slip_code(trial_slip_code),
    .commit_deskew(commit_deskew), .commit_deskew_code(commit_deskew_code),
    .commit_threshold(commit_threshold), .commit_high_code(commit_high_code),
    .commit_low_code(commit_low_code),
    .busy(busy), .trained(trained), .step(step), .status(status),
    .fifo_overflow(fifo_overflow), .train_cycles(train_cycles), .zq_results(zq_results),
    .burst_rises(burst_rises), .burst_falls(burst_falls),
    .short_zq_cycles(short_zq_cycles), .short_zq_runs(short_zq_runs),
    .pu_code(reg_pu), .pd_code(reg_pd), .vref_code(reg_vref), .vref_high_code(reg_vref_high),
    .vref_low_code(reg_vref_low), .dfe_enable(reg_dfe), .dfe_tap(dfe_tap), .start_codes(start_codes),
    .dqs_code(reg_dqs),
    .gate_open_position(reg_open), .gate_close_position(reg_close), .slip(reg_slip),
    .deskew_code(reg_deskew), .deskew_ratio(deskew_ratio),
    .read_latency(read_latency), .short_zq_interval(short_zq_interval),
    .train(train), .slip_only(slip_only), .prbs_write(prbs_write),
    .short_zq_enable(short_zq_enable)
  );

  // slip of the read words, in the core domain
  assign slip = trial_slip ? trial_slip_code : reg_slip;

  // codes wanted: a running step's trial, else the registers
  // With the DFE on, a training runs VrefH and VrefL at VrefDQ plus and minus
  // the starting tap until the threshold step, which moves both together. A
  // slip-only retrain keeps the trained thresholds. The tap codes come from
  // registers held beside the codes they follow, since read_ready depends on
  // these through the shadows' compare.
  assign wanted_vref = trial_vref ? trial_vref_code : reg_vref;

  always_comb begin
    wanted_codes.dfe = reg_dfe;
    if (!reg_dfe) begin
      wanted_codes.ladder.high = wanted_vref;
      wanted_codes.ladder.low  = wanted_vref;
    end else if (trial_threshold) begin
      wanted_codes.ladder.high = trial_threshold_code;
      wanted_codes.ladder.low  = trial_threshold_code;
    end else if (starting_taps)
      wanted_codes.ladder = trial_vref ? trial_taps : start_codes;
    else begin
      wanted_codes.ladder.high = reg_vref_high;
      wanted_codes.ladder.low  = reg_vref_low;
    end
    wanted_codes.deskew      = trial_deskew ? trial_deskew_code : reg_deskew;
    wanted_codes.dqs         = trial_dqs ? trial_dqs_code : reg_dqs;
    wanted_codes.gate_open   = trial_gate ? trial_open : reg_open;
    wanted_codes.gate_close  = trial_gate ? trial_close : reg_close;
    wanted_codes.pu          = reg_pu;
    wanted_codes.pd          = reg_pd;
  end

  code_shadow shadow (
    .clk(clk), .rst_n(core_rst_n), .wanted(wanted_codes), .launching(read_launching),
    .write_active(write_active), .moved(codes_moved), .request(code_request), .grant(code_grant),
    .codes(pin_codes), .hold(code_hold), .user_hold(user_hold)
  );

  // anything that can move the wanted codes on the next edge
  assign codes_moved = reg_write || busy || commit_zq || commit_gate || commit_dqs || commit_vref
                       || commit_deskew || commit_threshold;

  // codes at the pins
  assign vref_high_code   = pin_codes.ladder.high;
  assign vref_low_code    = pin_codes.ladder.low;
  assign dfe_enable       = pin_codes.dfe;
  assign deskew_code      = pin_codes.deskew;
  assign pu_code          = pin_codes.pu;
  assign pd_code          = pin_codes.pd;
  assign dqs_coarse       = pin_codes.dqs[6:3];
  assign dqs_fine         = pin_codes.dqs[2:0];

endmodule
