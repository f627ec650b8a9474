// Testbench top: the clocks, and every logic port as a signal the Python side drives or reads
`timescale 1ps / 1ps
module tb_top;

  logic         clk = 1'b0;
  logic         rst_n;
  logic         tx_clk = 1'b0;
  logic         tx_run = 1'b0;
  logic [1:0]   tx_phase = 2'd0;

  logic [4:0]   reg_address = '0;
  logic         reg_write = 1'b0;
  logic [31:0]  reg_write_data = '0;
  logic [31:0]  reg_read_data;
  logic [127:0] write_data = '0;
  logic         write_valid = 1'b0;
  logic         read_request = 1'b0;
  logic [2:0]   read_words = '0;
  logic         read_ready;
  logic [127:0] read_data;
  logic         read_data_valid;
  logic         trained;
  logic [31:0]  tx_data;
  logic         rx_clk = 1'b0;
  logic [63:0]  rx_data = '0;
  logic [4:0]   pu_code, pd_code;
  logic [7:0]   drive_enable, odt_enable;
  logic [5:0]   vref_high_code, vref_low_code;
  logic         dfe_enable;
  logic [95:0]  deskew_code;
  logic [3:0]   dqs_coarse;
  logic [2:0]   dqs_fine;
  logic         gate_open;
  logic [1:0]   gate_phase, gate_close_phase;
  logic         read_cmd;
  logic [4:0]   zq_pu_code, zq_pd_code;
  logic         zq_select, zq_swap, zq_sample;
  logic         zq_high = 1'b0;

  // Both clocks come from one source: the core clock at 500 MHz, and tx_clk
  // at 2 GHz, started tx_phase periods after a core rise whenever tx_run rises.
  always #1000 clk = ~clk;

  always begin
    tx_clk = 1'b0;
    wait (tx_run);
    @(posedge clk);
    #(500 * tx_phase);
    while (tx_run) begin
      tx_clk = 1'b1;
      #250;
      tx_clk = 1'b0;
      #250;
    end
  end

  nisdq_logic dut (.*);

endmodule
