// 4:16 deserialiser of the byte on rx_clk.
// rx_clk runs only while the gate is open, and the read dividers restart at
// every gate opening, so each burst starts a fresh count. The first rx_clk
// rise of a burst holds stale demultiplexer bits, and the next five nibbles
// of each bit form a 20-bit window, which goes to the read FIFO on the rise
// that captures the fifth nibble (the postamble rise). The word is taken from
// the window at the bit's trained slip after the FIFO, in the core domain,
// because rx_data reaches the FIFO only about 87 ps before that rise. A
// seamless burst gives one more window every four rises.
//
// Each slice delivers its high slicers' nibble (against VrefH) and its low
// slicers' (against VrefL). The read DFE takes each bit from the high slicer
// when the bit before it was a 1 and from the low one when it was a 0. No
// resolution fits between rx_data and the FIFO in those 87 ps, and a chain
// of four selections from registers into the FIFO's 1,792 flops still missed
// the slow corner, so the resolution runs one rise behind the capture on
// registers of its own. A window goes to the FIFO with its first three
// nibbles resolved and its last two as both raw nibbles, which the core side
// resolves (dfe_window). The stale nibble of a burst's first rise resolves
// to ones, the level DQ holds on the ODT before the burst, so it is the bit
// before the burst's first bit.
module deserialiser
  import nisdq_pkg::*;
(
  input  logic         rx_clk,
  input  logic         rst_n,
  input  logic [63:0]  rx_data,
  input  logic         dfe_enable,
  input  logic         burst_tag,
  output logic         arming,
  output logic         new_burst,
  output logic [223:0] window_out,
  output logic         tag_seen,
  output logic [3:0]   rises,
  output logic [3:0]   falls
);

  // per bit: the last nibble's raw decisions and the four nibbles before it
  // resolved, the newest at the top
  logic [7:0]  raw [8];
  logic [15:0] resolved [8];
  logic [3:0]  newest [8];
  logic        first, enable;
  logic [2:0]  count;
  logic [1:0]  nibble;
  logic        fall_tag;

  assign new_burst = burst_tag != tag_seen;

  // A bit's 28 window bits: the resolved nibbles 1 to 3 in [11:0], then the
  // fourth nibble's high decisions in [15:12] and low ones in [19:16], and
  // the fifth's in [23:20] and [27:24].
  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      if (first)
        newest[bit_index] = 4'hF;
      else if (enable)
        newest[bit_index] = dfe_resolve(raw[bit_index][3:0], raw[bit_index][7:4], resolved[bit_index][15], 1'b1);
      else
        newest[bit_index] = raw[bit_index][3:0];
      window_out[28*bit_index +: 28] = {rx_data[8*bit_index +: 8], raw[bit_index], resolved[bit_index][15:4]};
    end

  // the next rise captures a fifth nibble, unless it starts a new burst
  assign arming = !new_burst && (count == 3'd3 || (count == 3'd5 && nibble == 2'd2));

  always_ff @(posedge rx_clk or negedge rst_n)
    if (!rst_n) begin
      for (int bit_index = 0; bit_index < 8; bit_index++) begin
        raw[bit_index]      <= '0;
        resolved[bit_index] <= '1;
      end
      first    <= 1'b1;
      enable   <= 1'b0;
      count    <= '0;
      nibble   <= '0;
      tag_seen <= 1'b0;
      rises    <= '0;
    end else begin
      for (int bit_index = 0; bit_index < 8; bit_index++) begin
        raw[bit_index]      <= rx_data[8*bit_index +: 8];
        resolved[bit_index] <= {newest[bit_index], resolved[bit_index][15:4]};
      end
      first <= new_burst;

      // The enable leaves its shadow only while rx_clk is stopped, so the
      // burst's first rise takes it, ahead of the first nibble it resolves.
      // A flop here keeps the shadow's fanout off the resolution.
      enable <= dfe_enable;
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
