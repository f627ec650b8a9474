// PRBS7 source of one bit, one 16-bit word a core cycle
module prbs7_generator #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        advance,
  output logic [15:0] word
);

  import nisdq_pkg::*;

  logic [6:0] state;

  assign word = prbs7_word(state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= SEED;
    else if (restart)
      state <= SEED;
    else if (advance)
      state <= prbs7_next(state);

endmodule
