`timescale 1ns / 1ps

// Start-up from an empty store at one power, the microcontroller switched by power-good. The
// domain is printed every 0.5 us for the plot, the first power-good edges as they happen, and the
// count of all of them at the end.
module isar_model_startup;
  real p_av_dbm;
  real r_load;
  real run_us;
  real vdd;
  real i_shunt;
  real p_port;
  real v_min;
  real v_max;
  real high_us;
  logic pg;
  logic was_pg;
  int rises;
  int falls;
  int ticks;

  localparam int EDGES_SHOWN = 4;

  isar_model #(.STEP_NS(10.0), .V_START(0.0)) dut (
    .p_av_dbm(p_av_dbm), .r_load(r_load), .load_gated(1'b1), .limen(1'b1), .test(1'b0),
    .trim(4'd8), .force_en(1'b0), .v_force(0.0),
    .vdd(vdd), .i_shunt(i_shunt), .p_port(p_port), .pg(pg)
  );

  initial begin
    if (!$value$plusargs("pin=%f", p_av_dbm))
      p_av_dbm = -10.0;
    if (!$value$plusargs("rload=%f", r_load))
      r_load = 100e3;
    if (!$value$plusargs("run_us=%f", run_us))
      run_us = 2000.0;
    $display("model start-up at %.1f dBm into %.0f ohm switched by power-good, %.0f us", p_av_dbm, r_load, run_us);
    v_min = 1e9;
    v_max = -1e9;
    high_us = 0.0;
    rises = 0;
    falls = 0;
    was_pg = 1'b0;
    for (ticks = 0; ticks < $rtoi(run_us * 100.0); ticks = ticks + 1) begin
      #10;
      if (pg && !was_pg) begin
        rises = rises + 1;
        if (rises <= EDGES_SHOWN)
          $display("model pg rises at %.2f us, domain %.4f V", $realtime / 1000.0, vdd);
      end else if (!pg && was_pg) begin
        falls = falls + 1;
        if (falls <= EDGES_SHOWN)
          $display("model pg falls at %.2f us, domain %.4f V", $realtime / 1000.0, vdd);
      end
      if (pg) begin
        high_us = high_us + 0.01;
        if (vdd < v_min)
          v_min = vdd;
        if (vdd > v_max)
          v_max = vdd;
      end
      was_pg = pg;
      if (ticks % 50 == 0)
        $display("model trace %.2f us  vdd %.4f V  pg %0d  ishunt %.3f uA", $realtime / 1000.0, vdd, pg, 1e6 * i_shunt);
    end
    $display("model pg_rises = %0d", rises);
    $display("model pg_falls = %0d", falls);
    $display("model pg_high_pct = %.2f", 100.0 * high_us / run_us);
    if (rises == 0)
      $fatal(1, "model start-up: power-good never rose");
    $display("model vdd_pg_high_min = %.4f", v_min);
    $display("model vdd_pg_high_max = %.4f", v_max);
    $finish(0);
  end
endmodule
