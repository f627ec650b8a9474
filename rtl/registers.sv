// Register block: trained codes (readable, and writable as overrides), status, settings
module registers (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [3:0]   address,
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

  // read-only
  input  logic         busy,
  input  logic         trained,
  input  logic [2:0]   step,
  input  logic [15:0]  status,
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
  output logic [6:0]   dqs_code,
  output logic [6:0]   gate_open_position,
  output logic [6:0]   gate_close_position,
  output logic [23:0]  slip,
  output logic [4:0]   read_latency,
  output logic [15:0]  short_zq_interval,
  output logic         train,
  output logic         slip_only,
  output logic         prbs_write,
  output logic         short_zq_enable
);

  localparam logic [3:0] CONTROL = 4'd0, STATUS = 4'd1, ZQ = 4'd2, VREF = 4'd3, DQS = 4'd4,
                         GATE = 4'd5, SLIP = 4'd6, LATENCY = 4'd7, INTERVAL = 4'd8,
                         CYCLES = 4'd9, ZQ_RESULTS = 4'd10, BURST = 4'd11, SHORT_ZQ = 4'd12;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pu_code             <= 5'd16;
      pd_code             <= 5'd16;
      vref_code           <= 6'd32;
      dqs_code            <= 7'd0;
      gate_open_position  <= 7'd14;
      gate_close_position <= 7'd38;
      slip                <= {8{3'd2}};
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
          VREF:     vref_code <= write_data[5:0];
          DQS:      dqs_code <= write_data[6:0];
          GATE:     begin gate_open_position <= write_data[6:0]; gate_close_position <= write_data[14:8]; end
          SLIP:     slip <= write_data[23:0];
          LATENCY:  read_latency <= write_data[4:0];
          INTERVAL: short_zq_interval <= write_data[15:0];
          default: ;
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
      if (commit_vref)
        vref_code <= commit_vref_code;
      if (commit_slip)
        slip <= commit_slip_code;

      case (address)
        CONTROL:    read_data <= {28'd0, short_zq_enable, prbs_write, 2'b00};
        STATUS:     read_data <= {8'd0, 1'b0, step, fifo_overflow, trained, busy, 1'b0, status};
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
        default:    read_data <= '0;
      endcase
    end

endmodule
