// Reset test: every output of the logic must be 0 or 1 in reset, with the
// 2 GHz clocks stopped, and after reset with the core clock and tx_clk running
`timescale 1ps / 1ps
module reset_tb;

  logic         clk = 1'b0;
  logic         rst_n;
  logic         tx_clk = 1'b0;
  logic         rx_clk = 1'b0;
  logic [4:0]   reg_address = '0;
  logic         reg_write = 1'b0;
  logic [31:0]  reg_write_data = '0;
  logic [127:0] write_data = '0;
  logic         write_valid = 1'b0;
  logic         read_request = 1'b0;
  logic [2:0]   read_words = '0;
  logic [63:0]  rx_data = '0;
  logic         zq_high = 1'b0;
  logic         tx_run = 1'b0;

  logic [31:0]  reg_read_data;
  logic         read_ready;
  logic [127:0] read_data;
  logic         read_data_valid;
  logic         trained;
  logic [31:0]  tx_data;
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

  nisdq_logic dut (.*);

  always #1000 clk = ~clk;
  always #250 if (tx_run) tx_clk = ~tx_clk;

  // all outputs in one vector, so that one reduction finds any X or Z
  wire [354:0] outputs = {reg_read_data, read_ready, read_data, read_data_valid, trained, tx_data,
                          pu_code, pd_code, drive_enable, odt_enable, vref_high_code, vref_low_code,
                          dfe_enable, deskew_code, dqs_coarse,
                          dqs_fine, gate_open, gate_phase, gate_close_phase, read_cmd,
                          zq_pu_code, zq_pd_code, zq_select, zq_swap, zq_sample};

  integer unknown = 0;
  integer checks = 0;

  task automatic inspect();
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (unknown < 20)
          $display("unknown output bit %0d at %0t", index, $time);
        unknown++;
      end
    checks++;
  endtask

  initial begin
    // power up unknown, then reset with the clocks of the 2 GHz domains stopped
    #10 rst_n = 1'b0;
    #10 inspect();
    repeat (5) @(negedge clk) inspect();

    // out of reset, tx_clk running, rx_clk still stopped
    rst_n = 1'b1;
    tx_run = 1'b1;
    repeat (200) @(negedge clk) inspect();

    // and back into reset with the clocks running
    rst_n = 1'b0;
    repeat (3) @(negedge clk) inspect();
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
