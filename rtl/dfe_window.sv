// Read DFE resolution of the FIFO's windows in the core domain.
// The deserialiser resolves every nibble of a window but the last, which it
// can reach only on the rise that writes the FIFO. Here that nibble is
// resolved from the bit before it, the window's bit 15, so each bit's 20-bit
// window is whole again. With the DFE off the high decisions pass unchanged.
module dfe_window
  import nisdq_pkg::*;
(
  input  logic         enable,
  input  logic [191:0] raw_window,
  output logic [159:0] window
);

  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      logic [23:0] kept;
      kept = raw_window[24*bit_index +: 24];
      window[20*bit_index +: 20] = {dfe_resolve(kept[19:16], kept[23:20], kept[15], enable), kept[15:0]};
    end

endmodule
