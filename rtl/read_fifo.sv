// Read FIFO of 224-bit windows (a bit's 20-bit window with its last two
// nibbles kept as both raw DFE decisions, 28 bits), written on rx_clk and read in the core domain.
// Both pointers cross in Gray code. rx_clk stops between bursts, so the read
// pointer seen on the write side can be stale, which only makes the full
// test cautious; a word that finds the FIFO full is dropped and flagged.
module read_fifo (
  input  logic         rx_clk,
  input  logic         clk,
  input  logic         rst_n,
  input  logic         core_rst_n,
  input  logic         arming,
  input  logic         new_burst,
  input  logic [223:0] write_word,
  input  logic         pop,
  output logic         empty,
  output logic [223:0] read_word,
  output logic         overflow
);

  logic [223:0] memory [8];
  logic [3:0]   write_bin, write_gray, read_bin, read_gray;
  logic [3:0]   read_gray_rx, write_gray_core;
  logic [7:0]   slot;
  logic         armed, blocked, write, full, dropped;

  function automatic logic [3:0] to_gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  // write side
  // The entry that the next rise writes is chosen one rise ahead, so that the
  // enables of the 1792 memory flops come straight from registers. The full
  // test then sees the read pointer one rise older, which only makes it more
  // cautious. Writes are four rises apart, so no rise both writes and arms,
  // and the write pointer already holds the entry. A rise that starts a new
  // burst still writes the chosen entry, which is harmless because the entry
  // is free and the pointer stays.
  assign write = armed && !new_burst;
  assign full = write_gray == {~read_gray_rx[3:2], read_gray_rx[1:0]};

  synchroniser #(.WIDTH(4)) read_to_rx (
    .clk(rx_clk), .rst_n(rst_n), .in(read_gray), .out(read_gray_rx)
  );

  always_ff @(posedge rx_clk)
    for (int entry = 0; entry < 8; entry++)
      if (slot[entry])
        memory[entry] <= write_word;

  always_ff @(posedge rx_clk or negedge rst_n)
    if (!rst_n) begin
      armed      <= 1'b0;
      blocked    <= 1'b0;
      slot       <= '0;
      write_bin  <= '0;
      write_gray <= '0;
      dropped    <= 1'b0;
    end else begin
      armed   <= arming;
      blocked <= arming && full;
      slot    <= arming && !full ? 8'b1 << write_bin[2:0] : '0;
      if (write) begin
        if (blocked)
          dropped <= 1'b1;
        else begin
          write_bin  <= write_bin + 4'd1;
          write_gray <= to_gray(write_bin + 4'd1);
        end
      end
    end

  // read side
  synchroniser #(.WIDTH(4)) write_to_core (
    .clk(clk), .rst_n(core_rst_n), .in(write_gray), .out(write_gray_core)
  );

  synchroniser #(.WIDTH(1)) dropped_to_core (
    .clk(clk), .rst_n(core_rst_n), .in(dropped), .out(overflow)
  );

  assign empty = write_gray_core == read_gray;
  assign read_word = memory[read_bin[2:0]];

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      read_bin  <= '0;
      read_gray <= '0;
    end else if (pop && !empty) begin
      read_bin  <= read_bin + 4'd1;
      read_gray <= to_gray(read_bin + 4'd1);
    end

endmodule
