// 16:4 serialiser of the byte on tx_clk.
// The core clock and tx_clk come from one 4 GHz source, so the core word is
// taken straight into the tx_clk domain. A core-clock toggle, sampled on
// tx_clk, marks the first tx_clk rise after each core rise, and the word is
// loaded one rise later, in the middle of its 2 ns, whatever the phase in
// which tx_clk started after reset.
module serialiser (
  input  logic         tx_clk,
  input  logic         rst_n,
  input  logic         core_toggle,
  input  logic [127:0] word,
  output logic         load,
  output logic [31:0]  tx_data
);

  logic        seen, seen_before;
  logic [95:0] rest;

  assign load = seen ^ seen_before;

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n) begin
      seen        <= 1'b0;
      seen_before <= 1'b0;
      rest        <= '0;
      tx_data     <= '0;
    end else begin
      seen        <= core_toggle;
      seen_before <= seen;
      for (int bit_index = 0; bit_index < 8; bit_index++) begin
        if (load) begin
          tx_data[4*bit_index +: 4] <= word[16*bit_index +: 4];
          rest[12*bit_index +: 12]  <= word[16*bit_index + 4 +: 12];
        end else begin
          tx_data[4*bit_index +: 4] <= rest[12*bit_index +: 4];
          rest[12*bit_index +: 12]  <= {4'b0, rest[12*bit_index + 4 +: 8]};
        end
      end
    end

endmodule
