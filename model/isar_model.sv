`timescale 1ns / 1ps

// Store equation, with every current a function of the domain voltage v:
//   C dv/dt = i_rect(p_av, v) - i_load(v) - i_q(v) - i_shunt(v)
//   i_shunt = gm (v - v_clamp) above v_clamp while the limiter is enabled, else 0
// Power-good rises after v stays above v_rise for the rising delay and falls after it stays below
// v_fall for the falling delay. The microcontroller load draws only while power-good is high,
// unless load_gated is low, as in the sensitivity testbench, where the load is wired across the domain.
module isar_model #(
  parameter real STEP_NS = 10.0,
  parameter real V_START = 0.0
) (
  input  real  p_av_dbm,
  input  real  r_load,
  input  logic load_gated,
  input  logic limen,
  output real  vdd,
  output real  i_shunt,
  output logic pg
);

`include "isar_model_params.svh"

  localparam real STEP_S = STEP_NS * 1e-9;

  real i_rect;
  real i_load;
  real i_q;
  real high_s;
  real low_s;
  logic warned;

  // linear between table levels, carried on along the end segments outside them
  function automatic real rect_at_row(input int row, input real v);
    int j;
    j = 0;
    while (j < RECT_LEVELS - 2 && v > rect_level_v[j + 1])
      j = j + 1;
    return rect_current_a[row][j] + (v - rect_level_v[j])
           * (rect_current_a[row][j + 1] - rect_current_a[row][j])
           / (rect_level_v[j + 1] - rect_level_v[j]);
  endfunction

  // bilinear in power (dBm) and domain voltage; power is held to the table's span
  function automatic real rect_current(input real p_dbm, input real v);
    int i;
    real p;
    real share;
    p = p_dbm;
    if (p < rect_power_dbm[0])
      p = rect_power_dbm[0];
    if (p > rect_power_dbm[RECT_POWERS - 1])
      p = rect_power_dbm[RECT_POWERS - 1];
    i = 0;
    while (i < RECT_POWERS - 2 && p > rect_power_dbm[i + 1])
      i = i + 1;
    share = (p - rect_power_dbm[i]) / (rect_power_dbm[i + 1] - rect_power_dbm[i]);
    return (1.0 - share) * rect_at_row(i, v) + share * rect_at_row(i + 1, v);
  endfunction

  // linear between table levels, falling to zero at 0 V below the first one
  function automatic real quiescent_current(input real v);
    int j;
    if (v <= 0.0)
      return 0.0;
    if (v < iq_level_v[0])
      return iq_current_a[0] * v / iq_level_v[0];
    j = 0;
    while (j < IQ_LEVELS - 2 && v > iq_level_v[j + 1])
      j = j + 1;
    return iq_current_a[j] + (v - iq_level_v[j])
           * (iq_current_a[j + 1] - iq_current_a[j]) / (iq_level_v[j + 1] - iq_level_v[j]);
  endfunction

  initial begin
    vdd = V_START;
    i_shunt = 0.0;
    pg = 1'b0;
    high_s = 0.0;
    low_s = 0.0;
    warned = 1'b0;
  end

  always #(STEP_NS) begin
    if (!warned && (p_av_dbm < rect_power_dbm[0] || p_av_dbm > rect_power_dbm[RECT_POWERS - 1])) begin
      $display("isar_model: %g dBm lies outside the fitted powers, held at the nearest", p_av_dbm);
      warned = 1'b1;
    end

    // store
    i_rect = rect_current(p_av_dbm, vdd);
    i_load = (load_gated && !pg) ? 0.0 : vdd / r_load;
    i_q = quiescent_current(vdd);

    // The shunt is stepped implicitly (backward Euler), because gm / C is far shorter than the step.
    if (limen && vdd > CLAMP_V) begin
      vdd = (vdd + STEP_S / STORE_F * (i_rect - i_load - i_q + SHUNT_GM_S * CLAMP_V))
            / (1.0 + STEP_S / STORE_F * SHUNT_GM_S);
      i_shunt = (vdd > CLAMP_V) ? SHUNT_GM_S * (vdd - CLAMP_V) : 0.0;
    end else begin
      vdd = vdd + STEP_S / STORE_F * (i_rect - i_load - i_q);
      i_shunt = 0.0;
    end
    if (vdd < 0.0)
      vdd = 0.0;

    // power-good
    high_s = (vdd > RISE_V) ? high_s + STEP_S : 0.0;
    low_s = (vdd < FALL_V) ? low_s + STEP_S : 0.0;
    if (!pg && high_s >= RISE_DELAY_S)
      pg = 1'b1;
    else if (pg && low_s >= FALL_DELAY_S)
      pg = 1'b0;
  end
endmodule
