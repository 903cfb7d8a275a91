`timescale 1ns / 1ps

// The model swept over available power into 30 kohm with the limiter disabled. Each point starts
// from the last one's domain and is printed once it settles.
module isar_model_pce;
  real p_av_dbm;
  real start_dbm;
  real stop_dbm;
  real step_dbm;
  real vdd;
  real i_shunt;
  real p_port;
  real previous;
  real p_load;
  real p_avail;
  real top_v;
  logic pg;
  int points;
  int index;
  int checks;
  int failures;

  localparam real LOAD_OHM = 30e3;

  isar_model #(.STEP_NS(10.0)) dut (
    .p_av_dbm(p_av_dbm), .r_load(LOAD_OHM), .load_gated(1'b0), .limen(1'b0), .test(1'b0),
    .trim(4'd8), .force_en(1'b0), .v_force(0.0),
    .vdd(vdd), .i_shunt(i_shunt), .p_port(p_port), .pg(pg)
  );

  // settled once the domain moves less than 10 uV in 10 us, at most 5 ms a point
  initial begin
    if (!$value$plusargs("start=%f", start_dbm) || !$value$plusargs("stop=%f", stop_dbm)
        || !$value$plusargs("step=%f", step_dbm))
      $fatal(1, "model pce: +start, +stop and +step (dBm) are needed");
    top_v = dut.rect_level_v[dut.RECT_LEVELS - 1];
    points = $rtoi((stop_dbm - start_dbm) / step_dbm + 1.5);
    failures = 0;
    for (index = 0; index < points; index = index + 1) begin
      p_av_dbm = start_dbm + index * step_dbm;
      previous = -1.0;
      for (checks = 0; checks < 500; checks = checks + 1) begin
        #10000;
        if (vdd - previous < 10e-6 && previous - vdd < 10e-6)
          break;
        previous = vdd;
      end
      p_avail = 1e-3 * 10.0 ** (p_av_dbm / 10.0);
      p_load = vdd * vdd / LOAD_OHM;
      if (checks == 500) begin
        $display("model point %+6.2f dBm  not settled within 5 ms at %.4f V", p_av_dbm, vdd);
        failures = failures + 1;
      end else if (p_port <= 0.0)
        $display("model point %+6.2f dBm  no port power at %.4f V", p_av_dbm, vdd);
      else if (vdd > top_v)
        $display("model point %+6.2f dBm  past the fitted levels at %.4f V", p_av_dbm, vdd);
      else
        $display("model point %+6.2f dBm  vout %.4f V  pce %.2f %%  eff_av %.2f %%  p_port %.3f uW",
                 p_av_dbm, vdd, 100.0 * p_load / p_port, 100.0 * p_load / p_avail, 1e6 * p_port);
    end
    $display("model points = %0d", points);
    $display("model failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "model pce: %0d points did not settle", failures);
    $finish(0);
  end
endmodule
