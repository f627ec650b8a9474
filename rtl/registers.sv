// Register block: trained codes (readable, and writable as overrides), status, settings
module registers
  import nisdq_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic [4:0]   address,
  input  logic         write,
  input  logic [31:0]  write_data,
  output logic [31:0]  read_data,

  // results from the sequencer
  input  logic         commit_zq,
  input  logic [4:0]   commit_pu,
  input  logic [4:0]   commit_pd,
  input  logic         commit_gate,
  input  logic [6:0]   commit_open,
  input  logic [6:0]   commit_close,
  input  logic         commit_dqs,
  input  logic [6:0]   commit_dqs_code,
  input  logic         commit_vref,
  input  logic [5:0]   commit_vref_code,
  input  logic         commit_slip,
  input  logic [23:0]  commit_slip_code,
  input  logic         commit_deskew,
  input  logic [95:0]  commit_deskew_code,
  input  logic         commit_threshold,
  input  logic [5:0]   commit_high_code,
  input  logic [5:0]   commit_low_code,

  // read-only
  input  logic         busy,
  input  logic         trained,
  input  logic [3:0]   step,
  input  logic [19:0]  status,
  input  logic         fifo_overflow,
  input  logic [15:0]  train_cycles,
  input  logic [19:0]  zq_results,
  input  logic [3:0]   burst_rises,
  input  logic [3:0]   burst_falls,
  input  logic [7:0]   short_zq_cycles,
  input  logic [7:0]   short_zq_runs,

  // codes and settings
  output logic [4:0]   pu_code,
  output logic [4:0]   pd_code,
  output logic [5:0]   vref_code,
  output logic [5:0]   vref_high_code,
  output logic [5:0]   vref_low_code,
  output logic         dfe_enable,
  output logic [5:0]   dfe_tap,
  output ladder_codes_t start_codes,
  output logic [6:0]   dqs_code,
  output logic [6:0]   gate_open_position,
  output logic [6:0]   gate_close_position,
  output logic [23:0]  slip,
  output logic [95:0]  deskew_code,
  output logic [6:0]   deskew_ratio,
  output logic [4:0]   read_latency,
  output logic [15:0]  short_zq_interval,
  output logic         train,
  output logic         slip_only,
  output logic         prbs_write,
  output logic         short_zq_enable
);

  localparam logic [4:0] CONTROL = 5'd0, STATUS = 5'd1, ZQ = 5'd2, VREF = 5'd3, DQS = 5'd4,
                         GATE = 5'd5, SLIP = 5'd6, LATENCY = 5'd7, INTERVAL = 5'd8,
                         CYCLES = 5'd9, ZQ_RESULTS = 5'd10, BURST = 5'd11, SHORT_ZQ = 5'd12,
                         RATIO = 5'd13, DFE = 5'd14, THRESHOLDS = 5'd15, DESKEW = 5'd16;

  // The deskew codes sit four to a word (addresses 16 to 19), one a byte.
  // The ratio of the delay line's mean step to the deskew cell's, with five
  // fraction bits, resets to 2.0: 4.93 against 2.40 ps at ss and 2.16
  // against 1.10 ps at ff in the schematic sweeps. The two share the
  // switched-load kind, so the ratio holds over the corners.
  localparam logic [6:0] RATIO_RESET = 7'd64;

  logic [1:0] word;
  ladder_codes_t trained_taps;
  logic [5:0]    next_tap;
  assign word = address[1:0];

  // A trained VrefDQ sets VrefH and VrefL to it plus and minus the starting
  // tap, within the ladder, and with the DFE off to VrefDQ itself, as the
  // ladder's pins then carry.
  assign trained_taps = tap_codes(commit_vref_code, dfe_enable ? dfe_tap : 6'd0);

  // start_codes, VrefDQ plus and minus the starting tap, are held with the
  // codes that they come from, so that no adder lies on the path from the
  // wanted codes to read_ready. A tap written beside a commit counts.
  assign next_tap = (write && address == DFE) ? write_data[13:8] : dfe_tap;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pu_code             <= 5'd16;
      pd_code             <= 5'd16;
      vref_code           <= 6'd32;
      vref_high_code      <= 6'd32;
      vref_low_code       <= 6'd32;
      start_codes         <= tap_codes(6'd32, TAP_RESET);
      dfe_enable          <= 1'b0;
      dfe_tap             <= TAP_RESET;
      dqs_code            <= 7'd0;
      gate_open_position  <= 7'd14;
      gate_close_position <= 7'd38;
      slip                <= {8{3'd2}};
      deskew_code         <= {16{6'd32}};
      deskew_ratio        <= RATIO_RESET;
      read_latency        <= 5'd3;
      short_zq_interval   <= 16'd32768;
      train               <= 1'b0;
      slip_only           <= 1'b0;
      prbs_write          <= 1'b0;
      short_zq_enable     <= 1'b1;
      read_data           <= '0;
    end else begin
      train     <= 1'b0;
      slip_only <= 1'b0;

      // bus writes
      if (write)
        case (address)
          CONTROL: begin
            train           <= write_data[0];
            slip_only       <= write_data[1];
            prbs_write      <= write_data[2];
            short_zq_enable <= write_data[3];
          end
          ZQ:       begin pu_code <= write_data[4:0]; pd_code <= write_data[12:8]; end
          VREF:     begin vref_code <= write_data[5:0]; start_codes <= tap_codes(write_data[5:0], dfe_tap); end
          DQS:      dqs_code <= write_data[6:0];
          GATE:     begin gate_open_position <= write_data[6:0]; gate_close_position <= write_data[14:8]; end
          SLIP:     slip <= write_data[23:0];
          LATENCY:  read_latency <= write_data[4:0];
          INTERVAL: short_zq_interval <= write_data[15:0];
          RATIO:    deskew_ratio <= write_data[6:0];
          DFE: begin
            dfe_enable  <= write_data[0];
            dfe_tap     <= write_data[13:8];
            start_codes <= tap_codes(vref_code, write_data[13:8]);
          end
          THRESHOLDS: begin vref_high_code <= write_data[5:0]; vref_low_code <= write_data[13:8]; end
          default:
            if (address[4:2] == DESKEW[4:2])
              for (int lane = 0; lane < 4; lane++)
                deskew_code[6*(4*word + lane) +: 6] <= write_data[8*lane +: 6];
        endcase

      // training results win over a bus write in the same cycle
      if (commit_zq) begin
        pu_code <= commit_pu;
        pd_code <= commit_pd;
      end
      if (commit_gate) begin
        gate_open_position  <= commit_open;
        gate_close_position <= commit_close;
      end
      if (commit_dqs)
        dqs_code <= commit_dqs_code;
      if (commit_vref) begin
        vref_code      <= commit_vref_code;
        vref_high_code <= trained_taps.high;
        vref_low_code  <= trained_taps.low;
        start_codes    <= tap_codes(commit_vref_code, next_tap);
      end
      if (commit_threshold) begin
        vref_high_code <= commit_high_code;
        vref_low_code  <= commit_low_code;
      end
      if (commit_slip)
        slip <= commit_slip_code;
      if (commit_deskew)
        deskew_code <= commit_deskew_code;

      case (address)
        CONTROL:    read_data <= {28'd0, short_zq_enable, prbs_write, 2'b00};
        STATUS:     read_data <= {4'd0, status[19:16], step, fifo_overflow, trained, busy, 1'b0,
                                  status[15:0]};
        ZQ:         read_data <= {19'd0, pd_code, 3'd0, pu_code};
        VREF:       read_data <= {26'd0, vref_code};
        DQS:        read_data <= {25'd0, dqs_code};
        GATE:       read_data <= {17'd0, gate_close_position, 1'b0, gate_open_position};
        SLIP:       read_data <= {8'd0, slip};
        LATENCY:    read_data <= {27'd0, read_latency};
        INTERVAL:   read_data <= {16'd0, short_zq_interval};
        CYCLES:     read_data <= {16'd0, train_cycles};
        ZQ_RESULTS: read_data <= {12'd0, zq_results};
        BURST:      read_data <= {24'd0, burst_falls, burst_rises};
        SHORT_ZQ:   read_data <= {16'd0, short_zq_runs, short_zq_cycles};
        RATIO:      read_data <= {25'd0, deskew_ratio};
        DFE:        read_data <= {18'd0, dfe_tap, 7'd0, dfe_enable};
        THRESHOLDS: read_data <= {18'd0, vref_low_code, 2'd0, vref_high_code};
        default:
          if (address[4:2] == DESKEW[4:2])
            for (int lane = 0; lane < 4; lane++)
              read_data[8*lane +: 8] <= {2'b00, deskew_code[6*(4*word + lane) +: 6]};
          else
            read_data <= '0;
      endcase
    end

endmodule
