`timescale 1ns / 1ps

module slomar_tb;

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

  // 32 MHz clock and the 900 MHz carrier, running throughout
  initial begin
    clk = 1'b0;
    forever #15.625 clk = ~clk;
  end

  initial begin
    rf_in = 1'b0;
    forever #(0.5e9 / 900e6) rf_in = ~rf_in;
  end

  realtime enable_time, settled_time;
  real final_pout;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.0;
    if (!$value$plusargs("vdig=%f", vdig)) vdig = 1.8;
    vss = 0.0;
    rst_n = 1'b0;
    wake = 1'b0;
    #20 rst_n = 1'b1;
    #20 wake = 1'b1;
    @(posedge dut.bias_en) enable_time = $realtime;

    // steady transmission long after wake-up
    #400;
    final_pout = dut.pout_w;
    if (!(final_pout > 0.0)) $fatal(1, "slomar_tb: no output after wake-up");
    $display("pout_dbm = %.6g", 10.0 * $log10(final_pout / 1e-3));
    $display("supply_mw = %.6g", 1e3 * (vdd * dut.idd + vdig * dut.idig));
    $display("drain_peak_v = %.6g", dut.drain_peak_v);
    $display("drain_eff_pct = %.6g", 100.0 * dut.drain_efficiency);
    $display("pae_pct = %.6g", 100.0 * dut.pae);
    $display("ring_up_ns = %.6g", dut.ring_up_ns);
    $display("ring_down_ns = %.6g", dut.ring_down_ns);
    $display("wake_ns = %.6g", settled_time - enable_time);
    $finish;
  end

  // start of the last entry into 1 dB of the final envelope, in amplitude
  initial settled_time = 0.0;
  always #0.1
    if (dut.envelope < $pow(10.0, -1.0 / 20.0)) settled_time = 0.0;
    else if (settled_time == 0.0) settled_time = $realtime;

endmodule
