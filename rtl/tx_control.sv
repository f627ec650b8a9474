// Read command, gate and driver mode on tx_clk.
// read_cmd is decided on the aligned tx_clk rise, and gate_open rises OPEN_COUNT
// rises after the first read_cmd of a burst and falls CLOSE_COUNT rises after
// the last one. A read_cmd four rises after the one before continues the
// burst seamlessly and keeps the gate open. Every gate opening toggles
// burst_tag, which the deserialiser uses to spot a new burst.
// The gate's counts and phases come from the core domain, where training
// changes them between reads. They are loaded into registers here only while
// no read is pending or open, and not in the three rises after a close, while
// the gate still takes its close on the next fall and steps it by up to three
// 125 ps phases. So the counters compare against tx_clk registers, and the
// core-clock paths end in those registers, one mux from their core flops.
// The same idle grants the core's requests to load its code shadows. A
// request is taken on the load edge with the read_launch of its core cycle,
// so a grant always counts every read that the core launched before it.
// Every output to the analog byte and the DRAM leaves from a flop on the
// tx_clk fall after the rise that decided it, as tx_data does, and is taken
// on the next fall.
module tx_control (
  input  logic       tx_clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       read_launch,
  input  logic       write_active,
  input  logic [4:0] open_count,
  input  logic [4:0] close_count,
  input  logic [1:0] open_phase,
  input  logic [1:0] close_phase,
  input  logic       code_request,
  output logic       code_grant,
  output logic       read_cmd,
  output logic       gate_open,
  output logic [1:0] gate_phase,
  output logic [1:0] gate_close_phase,
  output logic       burst_tag,
  output logic [7:0] drive_enable,
  output logic [7:0] odt_enable
);

  logic [4:0] open_set, close_set;
  logic [5:0] since_first, since_last;
  logic [5:0] open_last, close_last;
  logic       pending, opened, decided;
  logic [2:0] after;
  logic       launch_wanted;
  logic       request_wanted, requested;
  logic       launch, seamless, idle;
  logic [7:0] drive, odt;

  // read_launch comes from a core flop and is taken here on every rise, so
  // that it reaches the counters and the gate from a tx_clk register. load
  // is high only in the second tx_clk period after a core rise, by when the
  // register holds the core's value of that rise.
  assign launch   = load && launch_wanted;
  assign seamless = since_last == 6'd3;
  assign idle     = !launch && !pending && !opened && after == 3'b000;

  always_ff @(posedge tx_clk or negedge rst_n)
    if (!rst_n) begin
      decided     <= 1'b0;
      launch_wanted <= 1'b0;
      request_wanted <= 1'b0;
      requested   <= 1'b0;
      code_grant  <= 1'b0;
      opened      <= 1'b0;
      burst_tag   <= 1'b0;
      pending     <= 1'b0;
      since_first <= 6'h3F;
      since_last  <= 6'h3F;
      after       <= '0;
      open_set    <= '0;
      close_set   <= '0;
      open_last   <= '0;
      close_last  <= '0;
      gate_phase       <= '0;
      gate_close_phase <= '0;
      drive       <= '0;
      odt         <= '0;
    end else begin
      decided <= launch;
      launch_wanted <= read_launch;
      request_wanted <= code_request;
      after   <= {after[1:0], opened};

      // code shadows, loaded by the core while this side is idle
      if (load)
        requested <= request_wanted;
      code_grant <= requested && idle;

      // settings, between reads
      if (idle) begin
        open_set         <= open_count;
        close_set        <= close_count;
        gate_phase       <= open_phase;
        gate_close_phase <= close_phase;
      end
      open_last  <= {1'b0, open_set} - 6'd1;
      close_last <= {1'b0, close_set} - 6'd1;

      // counts of tx_clk rises since the burst's first and last read_cmd
      if (launch && !seamless)
        since_first <= '0;
      else if (since_first != 6'h3F)
        since_first <= since_first + 6'd1;
      if (launch)
        since_last <= '0;
      else if (since_last != 6'h3F)
        since_last <= since_last + 6'd1;

      // gate; an open count of 0 opens on the rise that decides the read
      if (launch && !seamless && open_set == '0) begin
        pending   <= 1'b0;
        opened    <= 1'b1;
        burst_tag <= ~burst_tag;
      end else if (launch && !seamless)
        pending <= 1'b1;
      else if (pending && since_first == open_last) begin
        pending   <= 1'b0;
        opened    <= 1'b1;
        burst_tag <= ~burst_tag;
      end else if (opened && !pending && !launch && since_last == close_last)
        opened <= 1'b0;

      // driver mode, with the word it belongs to
      if (load) begin
        drive <= {8{write_active}};
        odt   <= {8{!write_active}};
      end
    end

  always_ff @(negedge tx_clk or negedge rst_n)
    if (!rst_n) begin
      read_cmd     <= 1'b0;
      gate_open    <= 1'b0;
      drive_enable <= '0;
      odt_enable   <= '0;
    end else begin
      read_cmd     <= decided;
      gate_open    <= opened;
      drive_enable <= drive;
      odt_enable   <= odt;
    end

endmodule
