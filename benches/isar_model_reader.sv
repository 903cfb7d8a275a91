`timescale 1ns / 1ps

// A reader's field in steps, the microcontroller switched by power-good and the limiter enabled.
// Each step prints the domain's range and final value, the power-good edges within it and the
// shunt current.
module isar_model_reader;
  real p_av_dbm;
  real hold_us;
  real vdd;
  real i_shunt;
  real p_port;
  real v_min;
  real v_max;
  real shunt_max;
  logic pg;
  logic was_pg;
  int step;
  int rises;
  int falls;
  int ticks;

  localparam int STEPS = 4;
  localparam real LOAD_OHM = 100e3;
  real field_dbm [0:STEPS-1] = '{-20.0, -10.0, 10.0, -10.0};

  isar_model #(.STEP_NS(10.0), .V_START(0.0)) dut (
    .p_av_dbm(p_av_dbm), .r_load(LOAD_OHM), .load_gated(1'b1), .limen(1'b1), .test(1'b0),
    .trim(4'd8), .force_en(1'b0), .v_force(0.0),
    .vdd(vdd), .i_shunt(i_shunt), .p_port(p_port), .pg(pg)
  );

  initial begin
    if (!$value$plusargs("hold_us=%f", hold_us))
      hold_us = 500.0;
    $display("model reader ramp into %.0f ohm switched by power-good, %.0f us a step", LOAD_OHM, hold_us);
    was_pg = 1'b0;
    for (step = 0; step < STEPS; step = step + 1) begin
      p_av_dbm = field_dbm[step];
      v_min = 1e9;
      v_max = -1e9;
      shunt_max = 0.0;
      rises = 0;
      falls = 0;
      for (ticks = 0; ticks < $rtoi(hold_us * 100.0); ticks = ticks + 1) begin
        #10;
        if (pg && !was_pg)
          rises = rises + 1;
        if (!pg && was_pg)
          falls = falls + 1;
        was_pg = pg;
        if (vdd < v_min)
          v_min = vdd;
        if (vdd > v_max)
          v_max = vdd;
        if (i_shunt > shunt_max)
          shunt_max = i_shunt;
        if (ticks % 200 == 0)
          $display("model trace %.2f us  field %+.1f dBm  vdd %.4f V  pg %0d  ishunt %.3f uA",
                   $realtime / 1000.0, p_av_dbm, vdd, pg, 1e6 * i_shunt);
      end
      $display("model step %0d at %+.1f dBm: domain %.4f V (%.4f to %.4f V), pg %0d (%0d rises, %0d falls), shunt %.3f uA (peak %.3f uA)",
               step, p_av_dbm, vdd, v_min, v_max, pg, rises, falls, 1e6 * i_shunt, 1e6 * shunt_max);
    end
    $finish(0);
  end
endmodule
