`timescale 1ns / 1ps

// Store equation, with every current a function of the domain voltage v:
//   C dv/dt = i_rect(p_av, v) - i_load(v) - i_q(v) - i_shunt(v) + (v_force - v) / R_force
//   i_shunt = gm (v - v_clamp) above v_clamp while the limiter is enabled, else 0
// The port takes p_port(p_av, v) from the field. Power-good rises after v stays above the rising
// threshold for the rising delay and falls after it stays below the falling one for the falling
// delay. The rising threshold moves by LSB_V a trim code from RISE_V at code 8, and in test mode
// the falling threshold equals it. The microcontroller load draws only while power-good is high,
// unless load_gated is low, as in the sensitivity testbench, where the load is wired across the domain.
module isar_model #(
  parameter real STEP_NS = 10.0,
  parameter real V_START = 0.0,
  parameter real RISE_OFFSET_V = 0.0
) (
  input  real        p_av_dbm,
  input  real        r_load,
  input  logic       load_gated,
  input  logic       limen,
  input  logic       test,
  input  logic [3:0] trim,
  input  logic       force_en,
  input  real        v_force,
  output real        vdd,
  output real        i_shunt,
  output real        p_port,
  output logic       pg
);

`include "isar_model_params.svh"

  localparam real STEP_S = STEP_NS * 1e-9;
  localparam real FORCE_OHM = 10.0;

  real i_rect;
  real i_load;
  real i_q;
  real conductance;
  real driven;
  real v_next;
  real v_rise;
  real v_fall;
  real high_s;
  real low_s;
  logic warned;

  // linear between table levels, carried on along the end segments outside them; port picks
  // the port power table, else the current table
  function automatic real level_at(input logic port, input int row, input real v);
    int j;
    real low;
    real high;
    j = 0;
    while (j < RECT_LEVELS - 2 && v > rect_level_v[j + 1])
      j = j + 1;
    low = port ? port_power_w[row][j] : rect_current_a[row][j];
    high = port ? port_power_w[row][j + 1] : rect_current_a[row][j + 1];
    return low + (v - rect_level_v[j]) * (high - low) / (rect_level_v[j + 1] - rect_level_v[j]);
  endfunction

  // Rows are spaced in dBm but interpolated in watts: port power is nearly proportional to the
  // available power, and a line in dBm overstates the convex current between rows. The power is
  // held to the table's span; port picks the port power table, else the current table.
  function automatic real rect_table(input logic port, input real p_dbm, input real v);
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
    share = (10.0 ** (p / 10.0) - 10.0 ** (rect_power_dbm[i] / 10.0))
            / (10.0 ** (rect_power_dbm[i + 1] / 10.0) - 10.0 ** (rect_power_dbm[i] / 10.0));
    return (1.0 - share) * level_at(port, i, v) + share * level_at(port, i + 1, v);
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
    p_port = 0.0;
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
    i_rect = rect_table(1'b0, p_av_dbm, vdd);
    i_load = (load_gated && !pg) ? 0.0 : vdd / r_load;
    i_q = quiescent_current(vdd);
    p_port = rect_table(1'b1, p_av_dbm, vdd);

    // The shunt and the force line are stepped implicitly (backward Euler), because gm / C and
    // 1 / (R C) are far shorter than the step. The shunt conducts in a step whose end lies above
    // the clamp, which holds with the shunt exactly when it holds without it.
    conductance = force_en ? 1.0 / FORCE_OHM : 0.0;
    driven = i_rect - i_load - i_q + (force_en ? v_force / FORCE_OHM : 0.0);
    v_next = (vdd + STEP_S / STORE_F * driven) / (1.0 + STEP_S / STORE_F * conductance);
    if (limen && v_next > CLAMP_V) begin
      conductance = conductance + SHUNT_GM_S;
      driven = driven + SHUNT_GM_S * CLAMP_V;
      v_next = (vdd + STEP_S / STORE_F * driven) / (1.0 + STEP_S / STORE_F * conductance);
      i_shunt = SHUNT_GM_S * (v_next - CLAMP_V);
    end else
      i_shunt = 0.0;
    vdd = v_next;
    if (vdd < 0.0)
      vdd = 0.0;

    // power-good
    v_rise = RISE_V + ($itor(trim) - 8.0) * LSB_V + RISE_OFFSET_V;
    v_fall = test ? v_rise : v_rise - (RISE_V - FALL_V);
    high_s = (vdd > v_rise) ? high_s + STEP_S : 0.0;
    low_s = (vdd < v_fall) ? low_s + STEP_S : 0.0;
    if (!pg && high_s >= RISE_DELAY_S)
      pg = 1'b1;
    else if (pg && low_s >= FALL_DELAY_S)
      pg = 1'b0;
  end
endmodule
