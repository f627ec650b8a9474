// Shadow registers between the wanted codes and the analog byte's pins.
// A code that changes under a strobe edge in flight gives a runt or a moved
// edge, so the pins take new codes only while the strobe side is idle. When
// the wanted codes differ, we hold new reads, request a load once no launch
// is under way, and load when tx_control grants it with its gate shut for
// three tx_clk rises. Reads then wait VREF_SETTLE cycles if a ladder code or
// the DFE enable moved, since enabling the low slicers loads VrefL's spine.
// The user port takes user_hold, which compares the codes a cycle late and
// so also holds for one cycle after anything that can move the wanted codes
// (MOVED: a register write, a commit or a running training). That keeps the
// wide compare off the path to read_ready.
module code_shadow
  import nisdq_pkg::*;
(
  input  logic          clk,
  input  logic          rst_n,
  input  analog_codes_t wanted,
  input  logic          launching,
  input  logic          write_active,
  input  logic          moved,
  output logic          request,
  input  logic          grant,
  output analog_codes_t codes,
  output logic          hold,
  output logic          user_hold
);

  logic       granted, pending, loading, pending_late, moved_late;
  logic [4:0] ladder_wait;

  synchroniser #(.WIDTH(1)) grant_to_core (
    .clk(clk), .rst_n(rst_n), .in(grant), .out(granted)
  );

  // A grant still high from the last load is stale, so a new request waits
  // for it to fall. The driver codes also wait for no write, as the legs
  // follow them.
  assign pending = wanted != codes;
  assign loading = request && granted && !write_active;
  assign hold    = pending || request || ladder_wait != '0;
  assign user_hold = pending_late || moved_late || request || ladder_wait != '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request      <= 1'b0;
      codes        <= CODES_RESET;
      ladder_wait  <= '0;
      pending_late <= 1'b1;
      moved_late   <= 1'b1;
    end else begin
      pending_late <= pending;
      moved_late   <= moved;

      if (pending && !launching && !granted)
        request <= 1'b1;

      if (loading) begin
        request <= 1'b0;
        codes   <= wanted;
      end

      if (loading && (wanted.ladder != codes.ladder || wanted.dfe != codes.dfe))
        ladder_wait <= VREF_SETTLE;
      else if (ladder_wait != '0)
        ladder_wait <= ladder_wait - 5'd1;
    end

endmodule
