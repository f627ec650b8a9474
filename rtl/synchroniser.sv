// Two-flop synchroniser
module synchroniser #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= '0;
      out   <= '0;
    end else begin
      first <= in;
      out   <= first;
    end

endmodule
