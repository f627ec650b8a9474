// 4:16 deserialiser of the byte on rx_clk.
// rx_clk runs only while the gate is open, and the read dividers restart at
// every gate opening, so each burst starts a fresh count. The first rx_clk
// rise of a burst holds stale demultiplexer bits, and the next five nibbles
// of each bit form a 20-bit window, which goes to the read FIFO on the rise
// that captures the fifth nibble (the postamble rise). The word is taken from
// the window at the bit's trained slip after the FIFO, in the core domain,
// because rx_data reaches the FIFO only about 87 ps before that rise. A
// seamless burst gives one more window every four rises.
module deserialiser (
  input  logic         rx_clk,
  input  logic         rst_n,
  input  logic [31:0]  rx_data,
  input  logic         burst_tag,
  output logic         arming,
  output logic         new_burst,
  output logic [159:0] window_out,
  output logic         tag_seen,
  output logic [3:0]   rises,
  output logic [3:0]   falls
);

  logic [19:0] window [8];
  logic [19:0] next_window [8];
  logic [2:0]  count;
  logic [1:0]  nibble;
  logic        fall_tag;

  assign new_burst = burst_tag != tag_seen;

  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      next_window[bit_index] = {rx_data[4*bit_index +: 4], window[bit_index][19:4]};
      window_out[20*bit_index +: 20] = next_window[bit_index];
    end

  // the next rise captures a fifth nibble, unless it starts a new burst
  assign arming = !new_burst && (count == 3'd3 || (count == 3'd5 && nibble == 2'd2));

  always_ff @(posedge rx_clk or negedge rst_n)
    if (!rst_n) begin
      for (int bit_index = 0; bit_index < 8; bit_index++)
        window[bit_index] <= '0;
      count    <= '0;
      nibble   <= '0;
      tag_seen <= 1'b0;
      rises    <= '0;
    end else begin
      for (int bit_index = 0; bit_index < 8; bit_index++)
        window[bit_index] <= next_window[bit_index];
      if (new_burst) begin
        tag_seen <= burst_tag;
        count    <= '0;
        rises    <= 4'd1;
      end else begin
        if (rises != 4'hF)
          rises <= rises + 4'd1;
        if (count != 3'd5) begin
          count  <= count + 3'd1;
          nibble <= '0;
        end else
          nibble <= nibble + 2'd1;
      end
    end

  // rx_clk falls since the burst's first rise
  // With the rises these give the number of strobe rises that passed the
  // gate, which gate training needs: one rise too many or too few leaves the
  // count of rx_clk rises unchanged half of the time.
  always_ff @(negedge rx_clk or negedge rst_n)
    if (!rst_n) begin
      fall_tag <= 1'b0;
      falls    <= '0;
    end else if (tag_seen != fall_tag) begin
      fall_tag <= tag_seen;
      falls    <= 4'd1;
    end else if (falls != 4'hF)
      falls <= falls + 4'd1;

endmodule
