// Shared constants and PRBS7 helpers of the training logic
package nisdq_pkg;

  localparam int BITS = 8;
  localparam int WORD = 16;

  // DRAM read-training seeds, one per bit of the byte
  localparam logic [7*BITS-1:0] SEEDS = {7'h52, 7'h47, 7'h33, 7'h21, 7'h0B, 7'h5A, 7'h15, 7'h7F};

  // codes to the strobe path, the slicer clocks, the ladder and the legs
  // With the DFE off both spines carry the trained VrefDQ code.
  typedef struct packed {
    logic [5:0] high;
    logic [5:0] low;
  } ladder_codes_t;

  typedef struct packed {
    ladder_codes_t ladder;
    logic          dfe;
    logic [95:0]   deskew;
    logic [6:0]    dqs;
    logic [6:0]    gate_open;
    logic [6:0]    gate_close;
    logic [4:0]    pu;
    logic [4:0]    pd;
  } analog_codes_t;

  // the registers' reset values, in the order of the fields above
  localparam analog_codes_t CODES_RESET = {6'd32, 6'd32, 1'b0, {16{6'd32}}, 7'd0, 7'd14, 7'd38, 5'd16, 5'd16};

  localparam logic [4:0] VREF_SETTLE = 5'd10;  // 20 ns of ladder settling

  // Starting tap of the DFE in ladder codes, either side of VrefDQ. The
  // model of the long channel gives 6 codes (30 to 33 mV) at tt, ss and ff.
  localparam logic [5:0] TAP_RESET = 6'd6;

  // VrefH and VrefL at a VrefDQ code plus and minus a tap, within the ladder
  function automatic ladder_codes_t tap_codes(input logic [5:0] vref, input logic [5:0] tap);
    logic [6:0] high, low;
    high = {1'b0, vref} + {1'b0, tap};
    low  = {1'b0, vref} - {1'b0, tap};
    tap_codes.high = high[6] ? 6'd63 : high[5:0];
    tap_codes.low  = low[6] ? 6'd0 : low[5:0];
  endfunction

  // One-tap DFE resolution of a nibble in time order, bit 0 first: each bit
  // from the high slicer after a 1 and from the low slicer after a 0, the
  // first from the bit before the nibble. With the DFE off the high
  // decisions pass unchanged.
  function automatic logic [3:0] dfe_resolve(input logic [3:0] high, input logic [3:0] low,
                                             input logic previous, input logic enable);
    logic preceding;
    preceding = previous;
    for (int k = 0; k < 4; k++) begin
      dfe_resolve[k] = (preceding || !enable) ? high[k] : low[k];
      preceding = dfe_resolve[k];
    end
  endfunction

  // x^7 + x^6 + 1: each bit is the XOR of the bits 7 and 6 places before it,
  // and the state holds the last seven bits with the newest in bit 0.
  function automatic logic [WORD-1:0] prbs7_word(input logic [6:0] state);
    logic [6:0] history;
    history = state;
    for (int k = 0; k < WORD; k++) begin
      prbs7_word[k] = history[6] ^ history[5];
      history = {history[5:0], prbs7_word[k]};
    end
  endfunction

  function automatic logic [6:0] prbs7_next(input logic [6:0] state);
    logic [WORD-1:0] word;
    word = prbs7_word(state);
    for (int k = 0; k < 7; k++)
      prbs7_next[k] = word[WORD-1-k];
  endfunction

endpackage
