// Read DFE resolution on rx_clk.
// Each slice delivers a nibble from its high slicers (against VrefH) and one
// from its low slicers (against VrefL), and we take each bit from the high
// slicer when the bit before it was a 1 and from the low one when it was a 0.
// The last bit of a nibble is kept for the next one, and a new burst starts
// from 1, the level DQ holds on the ODT before the burst. With the DFE off the
// high decisions pass unchanged.
module dfe_resolution (
  input  logic        rx_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        new_burst,
  input  logic [63:0] rx_data,
  output logic [31:0] resolved
);

  logic [7:0] previous;

  // The chain lies between rx_data and the window flops and FIFO, inside
  // the setup margin that the lane measured before each rx_clk rise.
  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      logic       preceding;
      logic [3:0] high, low;
      high   = rx_data[8*bit_index +: 4];
      low    = rx_data[8*bit_index + 4 +: 4];
      preceding = previous[bit_index];
      for (int k = 0; k < 4; k++) begin
        resolved[4*bit_index + k] = (preceding || !enable) ? high[k] : low[k];
        preceding = resolved[4*bit_index + k];
      end
    end

  // The first rx_clk rise of a burst holds stale bits, so the pre-burst level
  // is loaded there, ahead of the burst's first nibble.
  always_ff @(posedge rx_clk or negedge rst_n)
    if (!rst_n)
      previous <= '1;
    else if (new_burst)
      previous <= '1;
    else
      for (int bit_index = 0; bit_index < 8; bit_index++)
        previous[bit_index] <= resolved[4*bit_index + 3];

endmodule
