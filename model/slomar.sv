`timescale 1ns / 1ps

// Compile with -I model, or with the folder of a corner's own slomar_parameters.svh ahead of it.
module slomar (
    input  real  vdd,      // V
    input  real  vdig,     // V
    input  real  vss,      // V
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic ready,
    input  logic rf_in,
    output real  rf_out    // peak amplitude of the 900 MHz fundamental at rf_out, V
);

  `include "slomar_parameters.svh"

  // envelope update step, ns
  parameter real step_ns = 0.1;
  // points of the switch network's solution over one carrier period
  parameter integer points = 512;

  localparam real pi = 3.14159265358979;

  real vcg;     // bias level, V
  real idd;     // current from vdd, A
  real idig;    // current from vdig, A
  real pout_w;  // power of the fundamental into 50 ohm, W

  // steady transmission at the present vdd, from the switch network's solution
  real pout_steady_w;
  real rf_out_steady_v;
  real idd_steady_a;
  real drain_peak_v;
  real drain_efficiency;
  real pae;
  real ring_up_ns;
  real ring_down_ns;
  real solved_vdd;

  // share of the steady fundamental at the load, 0 to 1
  real envelope;

  // sequencer
  logic bias_en, drv_en, rf_en;

  slomar_seq sequencer (
      .clk    (clk),
      .rst_n  (rst_n),
      .wake   (wake),
      .bias_en(bias_en),
      .drv_en (drv_en),
      .rf_en  (rf_en),
      .ready  (ready)
  );

  // enable edges
  realtime bias_rise, bias_fall, drive_rise, drive_fall;

  initial begin
    bias_rise = -1e9;
    bias_fall = -1e9;
    drive_rise = -1e9;
    drive_fall = -1e9;
  end

  always @(posedge bias_en) bias_rise = $realtime;
  always @(negedge bias_en) if (bias_rise > bias_fall) bias_fall = $realtime;
  always @(posedge drv_en) drive_rise = $realtime;
  always @(negedge drv_en) if (drive_rise > drive_fall) drive_fall = $realtime;

  // bias
  // The boost stacks drive vcg with tau_boost until the start-up timer ends,
  // then the reference stack alone settles it with tau_settle. After bias_en
  // falls the stack holds for the turn-off delay and the clamp then clears vcg.
  logic boosting;
  logic bias_on;

  task automatic settle(inout real level, input real target, input real tau_ns);
    level = target + (level - target) * $exp(-step_ns / tau_ns);
  endtask

  // bias good and the driver's supply header
  logic bias_good;
  logic driver_on;

  // carrier synchroniser
  // Two flops clocked by rf_in and a latch open while rf_in is low, so the
  // request reaches the switch two to three carrier periods after rf_en and
  // every pulse is whole. The flops stay clear while the driver is off.
  logic sync1, sync2, gate_en;
  logic request;
  realtime carrier_rise, carrier_period;

  initial begin
    sync1 = 1'b0;
    sync2 = 1'b0;
    gate_en = 1'b0;
    carrier_rise = -1e9;
    carrier_period = 1e9 / carrier_hz;
  end

  always @* request = rf_en && bias_good;

  always @(posedge rf_in) begin
    if ($realtime - carrier_rise < 4e9 / carrier_hz) carrier_period = $realtime - carrier_rise;
    carrier_rise = $realtime;
    if (!driver_on) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= request;
      sync2 <= sync1;
    end
  end

  always_latch
    if (!rf_in) gate_en = sync2 && driver_on;

  // the carrier counts as present while rf_in rose within the last two periods
  logic carrier_present;
  logic switching;

  // switch network over one period
  // States are the feed current, the drain voltage, the series current, the
  // series capacitor voltage and a constant one that carries vdd:
  //   lfeed   d(i_feed)/dt   = vdd - rfeed i_feed - v_drain
  //   cdrain  d(v_drain)/dt  = i_feed - i_series - g(t) v_drain
  //   lseries d(i_series)/dt = v_drain - rseries i_series - v_series
  //   cseries d(v_series)/dt = i_series
  // The switch conductance g(t) follows the gate_cs trapezoid above the
  // switch's threshold, g = (v_gate - vt) / ((vdig - vt) ron). Each step of
  // T/points is exact for its own g (matrix exponential), so the period map
  // is a product of step maps and its fixed point is the steady state.
  localparam integer size = 5;

  real step_map[0:points-1][0:size*size-1];
  real period_map[0:size*size-1];
  real scratch[0:size*size-1];
  real product[0:size*size-1];
  real term[0:size*size-1];
  real next_term[0:size*size-1];
  real matrix[0:3][0:4];
  real state[0:size-1];
  real next_state[0:size-1];
  real wave_series[0:points-1];
  real wave_feed[0:points-1];
  real wave_drain[0:points-1];

  function automatic real gate_share(input real time_s);
    real period, rise, fall, fall_start, level, threshold;
    period = 1.0 / carrier_hz;
    rise = gate_rise_s / 0.8;
    fall = gate_fall_s / 0.8;
    fall_start = 0.5 * rise + duty * period - 0.5 * fall;
    if (time_s < rise) level = time_s / rise;
    else if (time_s < fall_start) level = 1.0;
    else if (time_s < fall_start + fall) level = 1.0 - (time_s - fall_start) / fall;
    else level = 0.0;
    threshold = switch_vt_v / vdig_corner_v;
    gate_share = level > threshold ? (level - threshold) / (1.0 - threshold) : 0.0;
  endfunction

  // scratch = exp(A h) for the augmented system with conductance g
  task automatic step_exponential(input real g, input real supply);
    real h;
    integer i, j, k, n;
    real sum;
    h = 1.0 / (carrier_hz * points);
    for (i = 0; i < size * size; i = i + 1) term[i] = 0.0;
    term[0*size+0] = -rfeed_ohm / lfeed_h * h;
    term[0*size+1] = -1.0 / lfeed_h * h;
    term[0*size+4] = supply / lfeed_h * h;
    term[1*size+0] = 1.0 / cdrain_f * h;
    term[1*size+1] = -g / cdrain_f * h;
    term[1*size+2] = -1.0 / cdrain_f * h;
    term[2*size+1] = 1.0 / lseries_h * h;
    term[2*size+2] = -rseries_ohm / lseries_h * h;
    term[2*size+3] = -1.0 / lseries_h * h;
    term[3*size+2] = 1.0 / cseries_f * h;
    for (i = 0; i < size * size; i = i + 1) begin
      product[i] = term[i];
      scratch[i] = term[i] + ((i % (size + 1)) == 0 ? 1.0 : 0.0);
    end
    // Taylor series of exp(A h); A h stays under one for these steps
    for (n = 2; n <= 14; n = n + 1) begin
      for (i = 0; i < size; i = i + 1)
        for (j = 0; j < size; j = j + 1) begin
          sum = 0.0;
          for (k = 0; k < size; k = k + 1) sum = sum + product[i*size+k] * term[k*size+j];
          next_term[i*size+j] = sum / n;
        end
      for (i = 0; i < size * size; i = i + 1) begin
        product[i] = next_term[i];
        scratch[i] = scratch[i] + product[i];
      end
    end
  endtask

  task automatic apply_step(input integer index);
    integer i, k;
    real sum;
    for (i = 0; i < size; i = i + 1) begin
      sum = 0.0;
      for (k = 0; k < size; k = k + 1) sum = sum + step_map[index][i*size+k] * state[k];
      next_state[i] = sum;
    end
    for (i = 0; i < size; i = i + 1) state[i] = next_state[i];
  endtask

  // one period from state, keeping the waveforms and the fundamental of the series current
  task automatic run_period(input logic closing, output real amplitude);
    integer index;
    real angle, in_phase, quadrature;
    in_phase = 0.0;
    quadrature = 0.0;
    for (index = 0; index < points; index = index + 1) begin
      if (closing) apply_step(index);
      else apply_step(points - 1);
      wave_series[index] = state[2];
      wave_feed[index] = state[0];
      wave_drain[index] = state[1];
      angle = 2.0 * pi * (index + 1) / points;
      in_phase = in_phase + state[2] * $cos(angle);
      quadrature = quadrature + state[2] * $sin(angle);
    end
    amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / points;
  endtask

  task automatic solve_steady(input real supply);
    integer index, i, j, k, pivot, row;
    real g, previous, sum, factor, largest, amplitude, series_amplitude, feed_mean, peak;
    real share, level;

    // step maps, the last one with the switch open
    previous = -1.0;
    for (index = 0; index < points; index = index + 1) begin
      g = gate_share((index + 0.5) / (carrier_hz * points)) / ron_ohm;
      if (index == 0 || g != previous) step_exponential(g, supply);
      for (i = 0; i < size * size; i = i + 1) step_map[index][i] = scratch[i];
      previous = g;
    end
    if (gate_share((points - 0.5) / (carrier_hz * points)) != 0.0)
      $fatal(1, "slomar: the gate must be low at the end of the period");

    // period map
    for (i = 0; i < size * size; i = i + 1) period_map[i] = (i % (size + 1)) == 0 ? 1.0 : 0.0;
    for (index = 0; index < points; index = index + 1) begin
      for (i = 0; i < size; i = i + 1)
        for (j = 0; j < size; j = j + 1) begin
          sum = 0.0;
          for (k = 0; k < size; k = k + 1) sum = sum + step_map[index][i*size+k] * period_map[k*size+j];
          product[i*size+j] = sum;
        end
      for (i = 0; i < size * size; i = i + 1) period_map[i] = product[i];
    end

    // fixed point, (I - M) x = m, by elimination with partial pivoting
    for (i = 0; i < 4; i = i + 1) begin
      for (j = 0; j < 4; j = j + 1) matrix[i][j] = (i == j ? 1.0 : 0.0) - period_map[i*size+j];
      matrix[i][4] = period_map[i*size+4];
    end
    for (k = 0; k < 4; k = k + 1) begin
      pivot = k;
      largest = matrix[k][k] < 0 ? -matrix[k][k] : matrix[k][k];
      for (row = k + 1; row < 4; row = row + 1)
        if ((matrix[row][k] < 0 ? -matrix[row][k] : matrix[row][k]) > largest) begin
          pivot = row;
          largest = matrix[row][k] < 0 ? -matrix[row][k] : matrix[row][k];
        end
      for (j = 0; j < 5; j = j + 1) begin
        factor = matrix[k][j];
        matrix[k][j] = matrix[pivot][j];
        matrix[pivot][j] = factor;
      end
      for (row = k + 1; row < 4; row = row + 1) begin
        factor = matrix[row][k] / matrix[k][k];
        for (j = k; j < 5; j = j + 1) matrix[row][j] = matrix[row][j] - factor * matrix[k][j];
      end
    end
    for (k = 3; k >= 0; k = k - 1) begin
      sum = matrix[k][4];
      for (j = k + 1; j < 4; j = j + 1) sum = sum - matrix[k][j] * state[j];
      state[k] = sum / matrix[k][k];
    end
    state[4] = 1.0;

    // steady period: output from the series current, supply from the feed current
    run_period(1'b1, series_amplitude);
    feed_mean = 0.0;
    peak = 0.0;
    for (index = 0; index < points; index = index + 1) begin
      feed_mean = feed_mean + wave_feed[index] / points;
      if (wave_drain[index] > peak) peak = wave_drain[index];
    end
    rf_out_steady_v = series_amplitude * rf_out_per_ampere;
    pout_steady_w = 0.5 * (series_amplitude * load_per_ampere) ** 2 / load_ohm;
    idd_steady_a = feed_mean;
    drain_peak_v = peak;
    drain_efficiency = pout_steady_w / (supply * feed_mean);
    pae = (pout_steady_w - rf_drive_w) /
          (supply * feed_mean + vdig_corner_v * (driver_current_a + bias_current_a));

    // ring-up from rest: periods until the fundamental passes 1 - 1/e of its steady value
    state[0] = 0.0;
    state[1] = supply;
    state[2] = 0.0;
    state[3] = supply;
    state[4] = 1.0;
    ring_up_ns = 0.0;
    level = 0.0;
    for (index = 1; index <= 400 && ring_up_ns == 0.0; index = index + 1) begin
      previous = level;
      run_period(1'b1, amplitude);
      level = amplitude / series_amplitude;
      if (level >= 1.0 - $exp(-1.0)) begin
        share = (1.0 - $exp(-1.0) - previous) / (level - previous);
        ring_up_ns = (index - 1 + share) * 1e9 / carrier_hz;
      end
    end
    if (ring_up_ns == 0.0) $fatal(1, "slomar: the switch network does not ring up in 400 periods");

    // ring-down from the steady state with the switch open
    for (i = 0; i < 4; i = i + 1) state[i] = 0.0;
    for (k = 3; k >= 0; k = k - 1) begin
      sum = matrix[k][4];
      for (j = k + 1; j < 4; j = j + 1) sum = sum - matrix[k][j] * state[j];
      state[k] = sum / matrix[k][k];
    end
    state[4] = 1.0;
    ring_down_ns = 0.0;
    level = 1.0;
    for (index = 1; index <= 400 && ring_down_ns == 0.0; index = index + 1) begin
      previous = level;
      run_period(1'b0, amplitude);
      level = amplitude / series_amplitude;
      if (level <= $exp(-1.0)) begin
        share = (previous - $exp(-1.0)) / (previous - level);
        ring_down_ns = (index - 1 + share) * 1e9 / carrier_hz;
      end
    end
    if (ring_down_ns == 0.0) $fatal(1, "slomar: the load does not ring down in 400 periods");

    solved_vdd = supply;
  endtask

  initial begin
    boosting = 1'b0;
    bias_on = 1'b0;
    bias_good = 1'b0;
    driver_on = 1'b0;
    carrier_present = 1'b0;
    switching = 1'b0;
    solved_vdd = -1.0;
    vcg = 0.0;
    envelope = 0.0;
    idd = 0.0;
    idig = 0.0;
    pout_w = 0.0;
    rf_out = 0.0;
  end

  // envelope
  // The fundamental rings up and down as a first-order envelope with the time
  // constants found from the same switch network.
  always #(step_ns) begin
    // solved again whenever the supply moves by more than a millivolt
    if (vdd - vss > 0.1 && (solved_vdd - (vdd - vss) > 1e-3 || (vdd - vss) - solved_vdd > 1e-3))
      solve_steady(vdd - vss);

    boosting = bias_en === 1'b1 && $realtime - bias_rise < bias_boost_ns;
    bias_on = bias_en === 1'b1 || $realtime - bias_fall < bias_hold_ns;
    bias_good = vcg > good_trip_v;
    driver_on = drv_en === 1'b1 ? $realtime - drive_rise >= driver_start_ns
                                : $realtime - drive_fall < driver_hold_ns;
    carrier_present = $realtime - carrier_rise < 2 * carrier_period;
    switching = gate_en && driver_on && carrier_present;

    if (bias_on) settle(vcg, vcg_bias_v, boosting ? bias_tau_boost_ns : bias_tau_ns);
    else settle(vcg, 0.0, bias_tau_clear_ns);

    if (solved_vdd > 0) begin
      if (switching) settle(envelope, 1.0, ring_up_ns);
      else settle(envelope, 0.0, ring_down_ns);
    end else envelope = 0.0;

    rf_out = envelope * rf_out_steady_v;
    pout_w = envelope * envelope * pout_steady_w;
    idd = envelope * idd_steady_a;
    idig = (bias_on ? (boosting ? bias_boost_current_a : bias_current_a) : 0.0) +
           (switching ? driver_current_a * vdig / vdig_corner_v : 0.0);
  end

endmodule
