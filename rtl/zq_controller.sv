// ZQ calibration against the 240 ohm pin.
// A full calibration runs a 5-step successive approximation for the pull-up
// against the pin and then for the pull-down against a pull-up replica held
// at the pull-up result, each in both swap states. Short ZQ tracks the four
// swap results from where they are, one code per compare, and stops each
// one as soon as its code sits on the kept side of the threshold again.
// Every compare takes two core cycles: the codes settle in the first, and
// zq_sample clocks the comparator in the second.
module zq_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_full,
  input  logic        start_short,
  input  logic        zq_high,
  output logic [4:0]  zq_pu_code,
  output logic [4:0]  zq_pd_code,
  output logic        zq_select,
  output logic        zq_swap,
  output logic        zq_sample,
  output logic        done,
  output logic [4:0]  pu_code,
  output logic [4:0]  pd_code,
  output logic [19:0] results,
  output logic        range_flag,
  output logic        spread_flag,
  output logic        timeout
);

  localparam logic [6:0] COMPARE_LIMIT = 7'd64;
  // The two swap results of a comparator at its 3 LSB offset target lie up
  // to 2 x (3 + 1) codes apart with a code of quantisation at each end, and
  // the legs' uneven steps add one more, so only a wider spread is flagged.
  localparam int SPREAD_LIMIT = 9;

  typedef enum logic [1:0] {IDLE, SETTLE, SAMPLE, WRAP} phase_t;

  phase_t      phase;
  logic        tracking;
  logic        search;           // 0 pull-up against the pin, 1 pull-down against the replica
  logic [2:0]  step;
  logic [19:0] code;             // one result for each search and swap state
  logic [4:0]  slot;
  logic [1:0]  up, moved, turned, finished;
  logic [6:0]  search_compares;
  logic [4:0]  trial;
  logic        kept;
  logic        last_bit;
  logic [4:0]  average;

  // rounding of the swap average
  // Each search ends on the weak side of its threshold, so the crossing lies
  // between sum/2 and sum/2 + 1. The pull-up takes the half rounded up, which
  // leaves it between 0.5 LSB strong and 1 LSB weak. The pull-down is matched
  // to that replica and takes the half rounded down plus one, between 1 LSB
  // strong and 0.5 LSB weak of it, so the two errors together stay inside
  // 1.5 LSB of 240 ohm either way.
  function automatic logic [4:0] pull_up_average(input logic [4:0] first, input logic [4:0] second);
    logic [5:0] sum;
    sum = {1'b0, first} + {1'b0, second} + 6'd1;
    return sum[5:1];
  endfunction

  function automatic logic [4:0] pull_down_average(input logic [4:0] first, input logic [4:0] second);
    logic [5:0] sum;
    sum = ({1'b0, first} + {1'b0, second}) / 2 + 6'd1;
    return (sum > 6'd31) ? 5'd31 : sum[4:0];
  endfunction

  function automatic logic [4:0] distance(input logic [4:0] first, input logic [4:0] second);
    return (first > second) ? first - second : second - first;
  endfunction

  // trial code of the compare in progress
  always_comb begin
    if (!tracking)
      trial = code[slot +: 5] | (5'd16 >> step);
    else if (up[zq_swap])
      trial = (code[slot +: 5] == 5'd31) ? 5'd31 : code[slot +: 5] + 5'd1;
    else
      trial = code[slot +: 5];
  end

  assign zq_select  = search;
  assign zq_pu_code = search ? pu_code : trial;
  assign zq_pd_code = search ? trial : pd_code;
  assign slot       = {search, zq_swap} * 5'd5;
  assign results    = code;

  // The pull-up keeps a trial while the pin node is not above VDDQ/2, the
  // pull-down while the internal node still is.
  assign kept = (search ? zq_high : !zq_high)
                && !(tracking && up[zq_swap] && code[slot +: 5] == 5'd31);
  assign last_bit = step == 3'd4;
  assign average = search ? pull_down_average(code[10 +: 5], code[15 +: 5])
                          : pull_up_average(code[0 +: 5], code[5 +: 5]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= IDLE;
      tracking        <= 1'b0;
      search          <= 1'b0;
      step            <= '0;
      zq_swap         <= 1'b0;
      zq_sample       <= 1'b0;
      done            <= 1'b0;
      pu_code         <= 5'd16;
      pd_code         <= 5'd16;
      code            <= {4{5'd16}};
      up              <= '0;
      moved           <= '0;
      turned          <= '0;
      finished        <= '0;
      search_compares <= '0;
      range_flag      <= 1'b0;
      spread_flag     <= 1'b0;
      timeout         <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start_full || start_short) begin
            phase           <= SETTLE;
            tracking        <= start_short;
            search          <= 1'b0;
            step            <= '0;
            zq_swap         <= 1'b0;
            up              <= 2'b11;
            moved           <= '0;
            turned          <= '0;
            finished        <= '0;
            search_compares <= '0;
            timeout         <= 1'b0;
                  if (start_full)
              code <= '0;
          end

        SETTLE: begin
          phase     <= SAMPLE;
          zq_sample <= 1'b1;
        end

        SAMPLE: begin
          logic [1:0] finished_now;
          logic       search_over;
          zq_sample <= 1'b0;
          phase     <= SETTLE;
          search_compares <= search_compares + 7'd1;
          finished_now = finished;

          if (!tracking) begin
            // successive approximation, MSB first, swap 0 then swap 1
            if (kept)
              code[slot +: 5] <= trial;
            step <= last_bit ? 3'd0 : step + 3'd1;
            if (last_bit)
              zq_swap <= ~zq_swap;
            search_over = last_bit && zq_swap;
          end else begin
            // one step of the tracker of this swap state
            if (up[zq_swap]) begin
              if (kept && code[slot +: 5] != 5'd31) begin
                code[slot +: 5] <= code[slot +: 5] + 5'd1;
                moved[zq_swap] <= 1'b1;
              end else if (moved[zq_swap] || turned[zq_swap])
                finished_now[zq_swap] = 1'b1;
              else begin
                up[zq_swap]     <= 1'b0;
                turned[zq_swap] <= 1'b1;
              end
            end else begin
              if (!kept && code[slot +: 5] != 5'd0) begin
                code[slot +: 5] <= code[slot +: 5] - 5'd1;
                moved[zq_swap] <= 1'b1;
              end else if (kept && !(moved[zq_swap] || turned[zq_swap])) begin
                up[zq_swap]     <= 1'b1;
                turned[zq_swap] <= 1'b1;
              end else
                finished_now[zq_swap] = 1'b1;
            end
            finished <= finished_now;
            if (!finished_now[~zq_swap])
              zq_swap <= ~zq_swap;
            search_over = &finished_now || search_compares + 7'd1 == COMPARE_LIMIT;
            if (search_compares + 7'd1 == COMPARE_LIMIT && !(&finished_now))
              timeout <= 1'b1;
          end

          if (search_over)
            phase <= WRAP;
        end

        // average the finished search, then go on to the pull-down or stop
        WRAP: begin
          search_compares <= '0;
          up       <= 2'b11;
          moved    <= '0;
          turned   <= '0;
          finished <= '0;
          zq_swap  <= 1'b0;
          step     <= '0;
          if (!search) begin
            pu_code <= average;
            search  <= 1'b1;
            phase   <= SETTLE;
          end else begin
            pd_code     <= average;
            range_flag  <= code[0 +: 5] == 5'd0 || code[0 +: 5] == 5'd31 || code[5 +: 5] == 5'd0
                           || code[5 +: 5] == 5'd31 || code[10 +: 5] == 5'd0 || code[10 +: 5] == 5'd31
                           || code[15 +: 5] == 5'd0 || code[15 +: 5] == 5'd31;
            spread_flag <= distance(code[0 +: 5], code[5 +: 5]) > SPREAD_LIMIT
                           || distance(code[10 +: 5], code[15 +: 5]) > SPREAD_LIMIT;
            phase <= IDLE;
            done  <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
