`timescale 1ns / 1ps

module tb_reset;

  localparam realtime Period = 31.25;

  logic clk;
  logic rst_n;
  logic wake;
  logic bias_en;
  logic drv_en;
  logic rf_en;
  logic ready;
  int   unknown = 0;
  int   checked = 0;

  slomar_seq dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .wake   (wake),
      .bias_en(bias_en),
      .drv_en (drv_en),
      .rf_en  (rf_en),
      .ready  (ready)
  );

  task automatic check_outputs(input string phase);
    logic [3:0] outputs;
    outputs = {bias_en, drv_en, rf_en, ready};
    foreach (outputs[index]) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown++;
        $display("unknown output %s (%b) at %0.3f ns, %s", output_name(index), outputs[index], $realtime, phase);
      end
    end
    checked += 4;
  endtask

  function automatic string output_name(input int index);
    case (index)
      3: return "bias_en";
      2: return "drv_en";
      1: return "rf_en";
      default: return "ready";
    endcase
  endfunction

  initial begin
    // reset with clk and wake unknown
    clk   = 1'bx;
    wake  = 1'bx;
    rst_n = 1'b0;
    repeat (8) begin
      #(Period / 2);
      check_outputs("reset held, clk and wake unknown");
    end

    // clock running and wake low, reset still held
    wake = 1'b0;
    clk  = 1'b0;
    repeat (8) begin
      #(Period / 4) check_outputs("reset held, clk running");
      #(Period / 4) clk = !clk;
    end

    // release between clock edges
    #(Period / 4) rst_n = 1'b1;
    #(Period / 8) check_outputs("just after release");
    #(Period / 8) clk = !clk;
    repeat (24) begin
      #(Period / 4) check_outputs("after release, wake low");
      #(Period / 4) clk = !clk;
    end

    $display("reset test: %0d unknown of %0d output checks", unknown, checked);
    $finish;
  end

endmodule
