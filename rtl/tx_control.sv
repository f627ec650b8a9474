// Read command, gate and driver mode on tx_clk.
// read_cmd goes out on the aligned tx_clk rise, and gate_open rises OPEN_COUNT
// rises after the first read_cmd of a burst and falls CLOSE_COUNT rises after
// the last one. A read_cmd four rises after the one before continues the
// burst seamlessly and keeps the gate open. Every gate opening toggles
// burst_tag, which the deserialiser uses to spot a new burst.
module tx_control (
  input  logic       tx_clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       read_launch,
  input  logic       write_active,
  input  logic [4:0] open_count,
  input  logic [4:0] close_count,
  output logic       read_cmd,
  output logic       gate_open,
  output logic       burst_tag,
  output logic [7:0] drive_enable,
  output logic [7:0] odt_enable
);

  logic [5:0] since_first, since_last;
  logic [5:0] open_last, close_last;
  logic       pending;
  logic       launch, seamless;

  assign launch   = load && read_launch;
  assign seamless = since_last == 6'd3;

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n) begin
      read_cmd     <= 1'b0;
      gate_open    <= 1'b0;
      burst_tag    <= 1'b0;
      pending      <= 1'b0;
      since_first  <= 6'h3F;
      since_last   <= 6'h3F;
      open_last    <= '0;
      close_last   <= '0;
      drive_enable <= '0;
      odt_enable   <= '0;
    end else begin
      read_cmd <= launch;

      // The counts come from the core domain through the trial mux, and
      // change only between bursts, so they are registered here first to keep
      // the subtraction out of the compare's tx_clk cycle.
      open_last  <= {1'b0, open_count} - 6'd1;
      close_last <= {1'b0, close_count} - 6'd1;

      // counts of tx_clk rises since the burst's first and last read_cmd
      if (launch && !seamless)
        since_first <= '0;
      else if (since_first != 6'h3F)
        since_first <= since_first + 6'd1;
      if (launch)
        since_last <= '0;
      else if (since_last != 6'h3F)
        since_last <= since_last + 6'd1;

      // gate
      if (launch && !seamless)
        pending <= 1'b1;
      else if (pending && since_first == open_last) begin
        pending   <= 1'b0;
        gate_open <= 1'b1;
        burst_tag <= ~burst_tag;
      end else if (gate_open && !pending && !launch && since_last == close_last)
        gate_open <= 1'b0;

      // driver mode, with the word it belongs to
      if (load) begin
        drive_enable <= {8{write_active}};
        odt_enable   <= {8{!write_active}};
      end
    end

endmodule
