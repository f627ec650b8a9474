// PRBS7 checker of one bit.
// Self-synchronising mode predicts every bit from the seven received before
// it, so it needs no word alignment and is used by the sweeps. Seed mode
// compares the stream with the pattern from the known seed, delayed by 0 to 4
// bits, and tells the bit-slip step which delay matches. The undelayed
// comparison is also kept for the even and odd word positions apart, which
// the deskew step charges to the rise and fall slicers, and for the positions
// whose predecessor is a 1 or a 0, which the DFE's threshold step charges to
// VrefH and VrefL.
module prbs7_checker #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        valid,
  input  logic        first,
  input  logic        last,
  input  logic [15:0] word,
  output logic        sync_error,
  output logic [4:0]  shift_error,
  output logic [1:0]  parity_error,
  output logic        after_one_error,
  output logic        after_zero_error
);

  import nisdq_pkg::*;

  logic [6:0]  history;
  logic [15:0] expected, previous;
  logic [15:0] predicted, checked;
  logic [31:0] pattern;
  logic [4:0]  mismatch;
  logic [15:0] wrong;
  logic [15:0] preceding;

  prbs7_generator #(.SEED(SEED)) reference (
    .clk(clk), .rst_n(rst_n), .restart(restart), .advance(valid), .word(expected)
  );

  // self-synchronising prediction
  // The first word's lowest nine bits and the last word's top two may hold
  // preamble or postamble bits for any slip and strobe delay the sweeps
  // meet, so they seed the history but are not judged.
  always_comb begin
    logic [6:0] bits;
    bits = history;
    for (int k = 0; k < 16; k++) begin
      predicted[k] = bits[6] ^ bits[5];
      bits = {bits[5:0], word[k]};
      checked[k] = !(first && k < 9) && !(last && k > 13);
    end
  end

  // pattern delayed by 0 to 4 bits
  assign pattern = {expected, previous};

  always_comb
    for (int shift = 0; shift < 5; shift++) begin
      mismatch[shift] = 1'b0;
      for (int k = 0; k < 16; k++)
        if (!(first && k < shift) && word[k] != pattern[16 + k - shift])
          mismatch[shift] = 1'b1;
    end

  assign wrong = word ^ expected;

  // A burst's first bit follows the idle bus, which rests high on the ODT,
  // not the bit before it in the known sequence.
  assign preceding = {expected[14:0], first ? 1'b1 : previous[15]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history      <= '0;
      previous     <= '0;
      sync_error   <= 1'b0;
      shift_error  <= '0;
      parity_error <= '0;
      after_one_error  <= 1'b0;
      after_zero_error <= 1'b0;
    end else if (restart) begin
      sync_error   <= 1'b0;
      shift_error  <= '0;
      parity_error <= '0;
      after_one_error  <= 1'b0;
      after_zero_error <= 1'b0;
    end else if (valid) begin
      history      <= {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
      previous     <= expected;
      sync_error   <= sync_error | |((predicted ^ word) & checked);
      shift_error  <= shift_error | mismatch;
      parity_error <= parity_error | {|(wrong & 16'hAAAA), |(wrong & 16'h5555)};
      after_one_error  <= after_one_error | |(wrong & preceding);
      after_zero_error <= after_zero_error | |(wrong & ~preceding);
    end

endmodule
