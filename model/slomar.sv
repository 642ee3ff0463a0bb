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
  // vcg rises to half its level with the start-up time constant and settles
  // from there with the slower one. The boost stacks draw their extra current
  // until the start-up timer ends. After bias_en falls the stack holds for the
  // turn-off delay and the clamp then clears vcg.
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
  // The series capacitor joins the drain to the series pad, and an r-l-c output
  // branch stands for the bond wire, lser, the match and the antenna beyond it:
  //   lfeed       d(i_feed)/dt          = vdd - rfeed i_feed - v_drain
  //   c_drain     d(v_drain)/dt         = i_feed - i_series - i_switch
  //   cseries     d(v_drain - v_pad)/dt = i_series
  //   cpad_series d(v_pad)/dt           = i_series - i_output
  //   loutput     d(i_output)/dt        = v_pad - v_output - routput i_output
  //   coutput     d(v_output)/dt        = i_output
  // with c_drain = cdrain + cpad_drain. The series pad and coutput have no path
  // to ground at dc, so their difference v_pad - v_output is the fourth state,
  // after i_feed, v_drain and i_output. Each step of T/points is exact for the
  // linear network with the switch current held (matrix exponential), and the
  // switch current is taken as the mean of its values before and after the step.
  localparam integer size = 6;

  real exponential[0:size*size-1];
  real term[0:size*size-1];
  real power[0:size*size-1];
  real next_power[0:size*size-1];
  real state[0:3];
  real start_state[0:3];
  real steady_state[0:3];
  real end_state[0:3];
  real predicted[0:3];
  real jacobian[0:3][0:4];
  real gate_level[0:points];
  real wave_feed[0:points-1];
  real wave_drain[0:points-1];
  real output_amplitude;
  real drain_top;
  real feed_mean;

  // conductance share of the switch at a gate_cs level, from the common-gate
  // resistance in series with a common-source device of conductance gain (v - vt)
  function automatic real gate_share(input real level);
    real full;
    full = switch_rcg_ohm + 1.0 / (switch_gain_s_per_v * (gate_high_v - switch_vt_v));
    if (level <= switch_vt_v + 1e-3) gate_share = 0.0;
    else gate_share = full / (switch_rcg_ohm + 1.0 / (switch_gain_s_per_v * (level - switch_vt_v)));
  endfunction

  // gate_cs over one period, a trapezoid that crosses the half-conductance level
  // at the start of the period and again after the measured duty
  function automatic real gate_at(input real time_s);
    real period, rise, fall, rise_start, fall_start, level;
    period = 1.0 / carrier_hz;
    rise = gate_rise_s / 0.8;
    fall = gate_fall_s / 0.8;
    rise_start = -gate_half_v / gate_high_v * rise;
    fall_start = duty * period - (1.0 - gate_half_v / gate_high_v) * fall;
    if (time_s < rise_start + rise) level = (time_s - rise_start) / rise;
    else if (time_s < fall_start) level = 1.0;
    else if (time_s < fall_start + fall) level = 1.0 - (time_s - fall_start) / fall;
    else if (time_s > period + rise_start) level = (time_s - period - rise_start) / rise;
    else level = 0.0;
    gate_at = gate_high_v * (level < 0.0 ? 0.0 : level);
  endfunction

  // switch current at full drive, from the drain voltages measured at 10 to 80 mA
  function automatic real full_current(input real volts);
    real magnitude, lower, upper, current;
    integer index;
    magnitude = volts < 0.0 ? -volts : volts;
    current = -1.0;
    lower = 0.0;
    for (index = 1; index <= 8 && current < 0.0; index = index + 1) begin
      case (index)
        1: upper = switch_10ma_v;
        2: upper = switch_20ma_v;
        3: upper = switch_30ma_v;
        4: upper = switch_40ma_v;
        5: upper = switch_50ma_v;
        6: upper = switch_60ma_v;
        7: upper = switch_70ma_v;
        default: upper = switch_80ma_v;
      endcase
      if (magnitude <= upper || index == 8)
        current = 0.01 * (index - 1) + 0.01 * (magnitude - lower) / (upper - lower);
      lower = upper;
    end
    full_current = volts < 0.0 ? -current : current;
  endfunction

  function automatic real switch_current(input real volts, input real level);
    switch_current = gate_share(level) * full_current(volts);
  endfunction

  // exponential = exp(A h) for the states, vdd and the held switch current
  task automatic step_exponential(input real supply);
    real h, sum, drain, determinant;
    integer i, j, k, n;
    h = 1.0 / (carrier_hz * points);
    for (i = 0; i < size * size; i = i + 1) term[i] = 0.0;
    drain = cdrain_f + cpad_drain_f;
    determinant = drain * cseries_f + drain * cpad_series_f + cseries_f * cpad_series_f;
    term[0*size+0] = -rfeed_ohm / lfeed_h * h;
    term[0*size+1] = -1.0 / lfeed_h * h;
    term[0*size+4] = supply / lfeed_h * h;
    term[1*size+0] = (cseries_f + cpad_series_f) / determinant * h;
    term[1*size+2] = -cseries_f / determinant * h;
    term[1*size+5] = -(cseries_f + cpad_series_f) / determinant * h;
    term[2*size+2] = -routput_ohm / loutput_h * h;
    term[2*size+3] = 1.0 / loutput_h * h;
    term[3*size+0] = cseries_f / determinant * h;
    term[3*size+2] = -((drain + cseries_f) / determinant + 1.0 / coutput_f) * h;
    term[3*size+5] = -cseries_f / determinant * h;
    for (i = 0; i < size * size; i = i + 1) begin
      power[i] = term[i];
      exponential[i] = term[i] + ((i % (size + 1)) == 0 ? 1.0 : 0.0);
    end
    // Taylor series; A h stays well under one at these steps
    for (n = 2; n <= 12; n = n + 1) begin
      for (i = 0; i < size; i = i + 1)
        for (j = 0; j < size; j = j + 1) begin
          sum = 0.0;
          for (k = 0; k < size; k = k + 1) sum = sum + power[i*size+k] * term[k*size+j];
          next_power[i*size+j] = sum / n;
        end
      for (i = 0; i < size * size; i = i + 1) begin
        power[i] = next_power[i];
        exponential[i] = exponential[i] + power[i];
      end
    end
  endtask

  // one step of the linear network with the switch current held
  task automatic advance(input real current, inout real a0, inout real a1, inout real a2, inout real a3);
    real b0, b1, b2, b3;
    b0 = exponential[0] * a0 + exponential[1] * a1 + exponential[2] * a2 + exponential[3] * a3
         + exponential[4] + exponential[5] * current;
    b1 = exponential[6] * a0 + exponential[7] * a1 + exponential[8] * a2 + exponential[9] * a3
         + exponential[10] + exponential[11] * current;
    b2 = exponential[12] * a0 + exponential[13] * a1 + exponential[14] * a2 + exponential[15] * a3
         + exponential[16] + exponential[17] * current;
    b3 = exponential[18] * a0 + exponential[19] * a1 + exponential[20] * a2 + exponential[21] * a3
         + exponential[22] + exponential[23] * current;
    a0 = b0;
    a1 = b1;
    a2 = b2;
    a3 = b3;
  endtask

  // one period from state, switching or open, with the fundamental of the output current
  task automatic run_period(input logic closing, output real amplitude);
    integer index;
    real angle, in_phase, quadrature, now, later;
    in_phase = 0.0;
    quadrature = 0.0;
    for (index = 0; index < points; index = index + 1) begin
      now = closing ? switch_current(state[1], gate_level[index]) : 0.0;
      predicted[0] = state[0];
      predicted[1] = state[1];
      predicted[2] = state[2];
      predicted[3] = state[3];
      advance(now, predicted[0], predicted[1], predicted[2], predicted[3]);
      later = closing ? switch_current(predicted[1], gate_level[index+1]) : 0.0;
      advance(0.5 * (now + later), state[0], state[1], state[2], state[3]);
      wave_feed[index] = state[0];
      wave_drain[index] = state[1];
      angle = 2.0 * pi * (index + 1) / points;
      in_phase = in_phase + state[2] * $cos(angle);
      quadrature = quadrature + state[2] * $sin(angle);
    end
    amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / points;
  endtask

  // Newton's method on the period map, with its Jacobian from four perturbed periods
  task automatic shoot(output real residual);
    integer i, j, k, row, pivot;
    real amplitude, perturbation, factor, largest;
    real correction[0:3];
    for (i = 0; i < 4; i = i + 1) start_state[i] = state[i];
    run_period(1'b1, amplitude);
    for (i = 0; i < 4; i = i + 1) end_state[i] = state[i];
    for (j = 0; j < 4; j = j + 1) begin
      perturbation = j == 0 || j == 2 ? 1e-5 : 1e-3;
      for (i = 0; i < 4; i = i + 1) state[i] = start_state[i] + (i == j ? perturbation : 0.0);
      run_period(1'b1, amplitude);
      for (i = 0; i < 4; i = i + 1)
        jacobian[i][j] = (state[i] - end_state[i]) / perturbation - (i == j ? 1.0 : 0.0);
    end
    for (i = 0; i < 4; i = i + 1) jacobian[i][4] = start_state[i] - end_state[i];
    for (k = 0; k < 4; k = k + 1) begin
      pivot = k;
      largest = jacobian[k][k] < 0 ? -jacobian[k][k] : jacobian[k][k];
      for (row = k + 1; row < 4; row = row + 1)
        if ((jacobian[row][k] < 0 ? -jacobian[row][k] : jacobian[row][k]) > largest) begin
          pivot = row;
          largest = jacobian[row][k] < 0 ? -jacobian[row][k] : jacobian[row][k];
        end
      for (j = 0; j < 5; j = j + 1) begin
        factor = jacobian[k][j];
        jacobian[k][j] = jacobian[pivot][j];
        jacobian[pivot][j] = factor;
      end
      for (row = k + 1; row < 4; row = row + 1) begin
        factor = jacobian[row][k] / jacobian[k][k];
        for (j = k; j < 5; j = j + 1) jacobian[row][j] = jacobian[row][j] - factor * jacobian[k][j];
      end
    end
    for (k = 3; k >= 0; k = k - 1) begin
      factor = jacobian[k][4];
      for (j = k + 1; j < 4; j = j + 1) factor = factor - jacobian[k][j] * correction[j];
      correction[k] = factor / jacobian[k][k];
    end
    residual = 0.0;
    for (i = 0; i < 4; i = i + 1) begin
      state[i] = start_state[i] + correction[i];
      residual = residual + (end_state[i] - start_state[i]) ** 2;
    end
    residual = $sqrt(residual);
  endtask

  task automatic solve_steady(input real supply);
    integer index, iteration;
    real amplitude, previous, level, share, residual;
    real ring[0:80];

    step_exponential(supply);
    for (index = 0; index <= points; index = index + 1)
      gate_level[index] = gate_at(1.0 * index / (carrier_hz * points));

    // ring-up from rest, switch open and the series capacitor at vdd
    state[0] = 0.0;
    state[1] = supply;
    state[2] = 0.0;
    state[3] = 0.0;
    for (index = 1; index <= 80; index = index + 1) begin
      run_period(1'b1, amplitude);
      ring[index] = amplitude;
    end
    ring[0] = 0.0;

    // steady state
    residual = 1.0;
    for (iteration = 0; iteration < 12 && residual > 1e-7; iteration = iteration + 1) shoot(residual);
    if (residual > 1e-5) $fatal(1, "slomar: the switch network found no steady state (residual %g)", residual);
    for (index = 0; index < 4; index = index + 1) steady_state[index] = state[index];
    run_period(1'b1, output_amplitude);
    feed_mean = 0.0;
    drain_top = 0.0;
    for (index = 0; index < points; index = index + 1) begin
      feed_mean = feed_mean + wave_feed[index] / points;
      if (wave_drain[index] > drain_top) drain_top = wave_drain[index];
    end

    ring_up_ns = 0.0;
    for (index = 1; index <= 80 && ring_up_ns == 0.0; index = index + 1)
      if (ring[index] >= (1.0 - $exp(-1.0)) * output_amplitude) begin
        share = ((1.0 - $exp(-1.0)) * output_amplitude - ring[index-1]) / (ring[index] - ring[index-1]);
        ring_up_ns = (index - 1 + share) * 1e9 / carrier_hz;
      end
    if (ring_up_ns == 0.0) $fatal(1, "slomar: the switch network does not ring up in 80 periods");

    // ring-down from the steady state with the switch open
    ring_down_ns = 0.0;
    level = 1.0;
    for (index = 1; index <= 80 && ring_down_ns == 0.0; index = index + 1) begin
      previous = level;
      run_period(1'b0, amplitude);
      level = amplitude / output_amplitude;
      if (level <= $exp(-1.0)) begin
        share = (previous - $exp(-1.0)) / (previous - level);
        ring_down_ns = (index - 1 + share) * 1e9 / carrier_hz;
      end
    end
    if (ring_down_ns == 0.0) $fatal(1, "slomar: the load does not ring down in 80 periods");

    // leave the steady period's waveforms in place
    for (index = 0; index < 4; index = index + 1) state[index] = steady_state[index];
    run_period(1'b1, amplitude);

    rf_out_steady_v = output_amplitude * load_per_ampere;
    pout_steady_w = 0.5 * (output_amplitude * load_per_ampere) ** 2 / load_ohm;
    idd_steady_a = feed_mean;
    drain_peak_v = drain_top;
    drain_efficiency = pout_steady_w / (supply * feed_mean);
    pae = (pout_steady_w - rf_drive_w) /
          (supply * feed_mean + vdig_corner_v * (driver_current_a + bias_current_a));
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

    if (bias_on) settle(vcg, vcg_bias_v, vcg < 0.5 * vcg_bias_v ? bias_tau_rise_ns : bias_tau_ns);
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
