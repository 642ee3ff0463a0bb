`timescale 1ns / 1ps

module burst_tb;

  real vdd, vdig, vss;
  logic clk, rst_n, wake, rf_in;
  logic ready;
  real rf_out;

  slomar dut (
      .vdd   (vdd),
      .vdig  (vdig),
      .vss   (vss),
      .clk   (clk),
      .rst_n (rst_n),
      .wake  (wake),
      .ready (ready),
      .rf_in (rf_in),
      .rf_out(rf_out)
  );

  initial begin
    clk = 1'b0;
    #5 forever #15.625 clk = ~clk;
  end

  initial begin
    rf_in = 1'b0;
    forever #(0.5e9 / 900e6) rf_in = ~rf_in;
  end

  // reset, wake and sleep at the tx testbench's times
  initial begin
    vdd = 1.0;
    vdig = 1.8;
    vss = 0.0;
    rst_n = 1'b0;
    wake = 1'b0;
    #20 rst_n = 1'b1;
    #20 wake = 1'b1;
    #340 wake = 1'b0;
    #200 $finish;
  end

  always @(dut.bias_en) $display("event bias_en %b %.3f", dut.bias_en, $realtime);
  always @(dut.drv_en) $display("event drv_en %b %.3f", dut.drv_en, $realtime);
  always @(dut.rf_en) $display("event rf_en %b %.3f", dut.rf_en, $realtime);
  always @(ready) $display("event ready %b %.3f", ready, $realtime);
  always @(dut.switching) $display("event switching %b %.3f", dut.switching, $realtime);
  always @(dut.bias_good) $display("event bias_good %b %.3f", dut.bias_good, $realtime);

  always #0.5
    $display("row %.1f %b%b%b %.4f %.4f %.5g %.5g %.5g", $realtime, dut.bias_en, dut.drv_en, dut.rf_en,
             dut.vcg, dut.envelope, dut.pout_w, dut.idd, dut.idig);

endmodule
