// Test bench of rtl/rx_pi_ctl.sv for tests/test_pi_controls.py: the reset word, then the code
// register stepped up through all 64 codes and round to 0 (the step taken as step_a_i, sel_i
// high), then down through all 64 (as step_b_i, sel_i low, step_a_i the other way), each code's
// word printed one clock after the step, as "code word". The module's own rules ($error) check
// every cycle that its word is its code's decoding.
`timescale 1ns / 1ps
module pi_ctl_tb;
  logic              clk = 1'b0, rst_n = 1'b1, sel = 1'b0;
  logic [5:0]        code = '0;
  logic signed [1:0] step_a = 2'sd0, step_b = 2'sd0;
  logic [17:0]       ctl;
  rx_pi_ctl dut (.clk_i(clk), .rst_ni(rst_n), .code_i(code), .step_a_i(step_a), .step_b_i(step_b),
                 .sel_i(sel), .ctl_o(ctl));
  always #4 clk = ~clk;
  initial begin
    #1 rst_n = 1'b0;  // the asynchronous reset's falling edge
    #1 $display("reset %0d", ctl);
    @(negedge clk) rst_n = 1'b1;
    for (int n = 0; n < 64; n++) begin
      sel = 1'b1;
      step_a = 2'sd1;
      step_b = -2'sd1;
      @(posedge clk) code <= code + 6'd1;
      #1 $display("%0d %0d", code, ctl);
      @(negedge clk);
    end
    for (int n = 0; n < 64; n++) begin
      sel = 1'b0;
      step_a = 2'sd1;
      step_b = -2'sd1;
      @(posedge clk) code <= code - 6'd1;
      #1 $display("%0d %0d", code, ctl);
      @(negedge clk);
    end
    sel = 1'b1;
    step_a = 2'sd0;
    @(posedge clk) #1 $display("%0d %0d", code, ctl);
    $display("done");
    $finish;
  end
endmodule
