// Test bench of rtl/rx_pi_ctl.sv for tests/test_pi_controls.py: the reset word, then each code
// 0..63 applied for one clock and the flops' word printed one clock later, as "code word".
`timescale 1ns / 1ps
module pi_ctl_tb;
  logic        clk = 1'b0, rst_n = 1'b1;
  logic [5:0]  code = '0;
  logic [17:0] ctl;
  rx_pi_ctl dut (.clk_i(clk), .rst_ni(rst_n), .code_i(code), .ctl_o(ctl));
  always #4 clk = ~clk;
  initial begin
    #1 rst_n = 1'b0;  // the asynchronous reset's falling edge
    #1 $display("reset %0d", ctl);
    @(negedge clk) rst_n = 1'b1;
    for (int c = 0; c < 64; c++) begin
      code = 6'(c);
      @(posedge clk) #1 $display("%0d %0d", c, ctl);
      @(negedge clk);
    end
    $display("done");
    $finish;
  end
endmodule
