`timescale 1ns / 1ps

module slomar_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic bias_en,
    output logic drv_en,
    output logic rf_en,
    output logic ready
);

  logic wake_meta;
  logic wake_sync;
  logic reset_meta;
  logic reset_sync_n;
  logic bias_settled;
  logic rf_step;
  logic rf_clear_n;
  logic rf_arm_meta;
  logic rf_armed;
  logic clock_enable;
  logic gated_clk;

  // free-running synchroniser stage
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) wake_meta <= 1'b0;
    else        wake_meta <= wake;

  // clock gate
  // The gate opens for the reset synchroniser only once rst_n is released, so
  // nothing but wake_meta is clocked in sleep or while rst_n is held low. A cut
  // pulse as rst_n changes reaches only flops held in reset or holding their value.
  assign clock_enable = wake_meta | wake_sync | bias_en | (rst_n & !reset_sync_n);

  slomar_seq_clock_gate clock_gate (
      .clk      (clk),
      .enable   (clock_enable),
      .gated_clk(gated_clk)
  );

  // reset synchroniser
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
    else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // second synchroniser stage
  always_ff @(posedge gated_clk or negedge reset_sync_n)
    if (!reset_sync_n) wake_sync <= 1'b0;
    else               wake_sync <= wake_meta;

  // step register
  // Waking shifts a one up the chain and sleeping shifts it back down, so a
  // change of wake in mid-sequence turns around at the step reached.
  always_ff @(posedge gated_clk or negedge reset_sync_n)
    if (!reset_sync_n)
      {bias_en, bias_settled, drv_en, rf_step} <= 4'b0000;
    else if (wake_sync)
      {bias_en, bias_settled, drv_en, rf_step} <= {1'b1, bias_en, bias_settled, drv_en};
    else
      {bias_en, bias_settled, drv_en, rf_step} <= {drv_en, drv_en, rf_step, 1'b0};

  // rf enable
  // wake clears rf_en and ready without the clock, so a clock that stops after
  // wake falls cannot leave the amplifier transmitting. The clear is released
  // like a reset, through rf_arm_meta and rf_armed, so rf_en and ready never
  // leave it with D high, and even a low of wake that no clock edge saw keeps
  // rf_en low until the third edge after wake returns.
  assign rf_clear_n = reset_sync_n & wake;

  always_ff @(posedge gated_clk or negedge rf_clear_n)
    if (!rf_clear_n) {rf_armed, rf_arm_meta} <= 2'b00;
    else             {rf_armed, rf_arm_meta} <= {rf_arm_meta, 1'b1};

  // rf_en also waits for wake in both synchroniser flops, so it is not set while
  // a low of wake is still on its way to the step register, even when the two
  // synchronisers resolve the same change of wake apart.
  always_ff @(posedge gated_clk or negedge rf_clear_n)
    if (!rf_clear_n) rf_en <= 1'b0;
    else             rf_en <= rf_armed & wake_meta & wake_sync & drv_en;

  // ready
  // The load rings up within about 15 ns of rf_en, so ready follows one cycle
  // later and falls together with rf_en.
  always_ff @(posedge gated_clk or negedge rf_clear_n)
    if (!rf_clear_n) ready <= 1'b0;
    else             ready <= wake_sync & rf_en;

endmodule

module slomar_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

  // Synthesis keeps the kit cell, so its Liberty must be read before this file.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 latch_gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
