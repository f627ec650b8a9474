// Read DFE resolution of the FIFO's windows in the core domain.
// The deserialiser resolves the first three nibbles of a window and keeps
// the last two as raw high and low decisions, because it reaches them only
// on the rise that writes the FIFO. Here the fourth is resolved from the
// window's bit 11 and the fifth from the fourth, so each bit's 20-bit window
// is whole again. With the DFE off the high decisions pass unchanged.
module dfe_window
  import nisdq_pkg::*;
(
  input  logic         enable,
  input  logic [223:0] raw_window,
  output logic [159:0] window
);

  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      logic [27:0] kept;
      logic [3:0]  fourth;
      kept   = raw_window[28*bit_index +: 28];
      fourth = dfe_resolve(kept[15:12], kept[19:16], kept[11], enable);
      window[20*bit_index +: 20] = {dfe_resolve(kept[23:20], kept[27:24], fourth[3], enable), fourth,
                                    kept[11:0]};
    end

endmodule
