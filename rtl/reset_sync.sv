// Reset for the core domain: asserted at once, released on the clock
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic core_rst_n
);

  logic first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first      <= 1'b0;
      core_rst_n <= 1'b0;
    end else begin
      first      <= 1'b1;
      core_rst_n <= first;
    end

endmodule
