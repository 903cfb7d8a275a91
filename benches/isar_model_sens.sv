`timescale 1ns / 1ps

// The model at one power and load, run until the domain settles. The load is wired across the
// domain, as in the sensitivity testbench.
module isar_model_sens;
  real p_av_dbm;
  real r_load;
  real vdd;
  real i_shunt;
  real p_port;
  real previous;
  logic pg;
  int checks;

  isar_model #(.STEP_NS(10.0)) dut (
    .p_av_dbm(p_av_dbm), .r_load(r_load), .load_gated(1'b0), .limen(1'b1), .test(1'b0),
    .trim(4'd8), .force_en(1'b0), .v_force(0.0),
    .vdd(vdd), .i_shunt(i_shunt), .p_port(p_port), .pg(pg)
  );

  // settled once the domain moves less than 10 uV in 10 us, at most 5 ms
  initial begin
    if (!$value$plusargs("pin=%f", p_av_dbm))
      p_av_dbm = -10.0;
    if (!$value$plusargs("rload=%f", r_load))
      r_load = 100e3;
    previous = -1.0;
    for (checks = 0; checks < 500; checks = checks + 1) begin
      #10000;
      if (vdd - previous < 10e-6 && previous - vdd < 10e-6) begin
        $display("vout_model = %.6f", vdd);
        $display("ishunt_model_ua = %.4f", 1e6 * i_shunt);
        $display("pg_model = %0d", pg);
        $display("pport_model_uw = %.4f", 1e6 * p_port);
        $display("t_settle_us = %.0f", $realtime / 1000.0);
        $finish;
      end
      previous = vdd;
    end
    $fatal(1, "the model's domain did not settle within 5 ms");
  end
endmodule
