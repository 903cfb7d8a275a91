`timescale 1ns / 1ps

// Available power at which the model holds 1.0 V across the load, found by bisection in dBm.
// The load is wired across the domain, as in isar_model_sens.
module isar_model_sensitivity;
  real p_av_dbm;
  real r_load;
  real v_target;
  real low_dbm;
  real high_dbm;
  real vdd;
  real i_shunt;
  real p_port;
  real previous;
  logic pg;
  int step;
  int checks;

  isar_model #(.STEP_NS(10.0)) dut (
    .p_av_dbm(p_av_dbm), .r_load(r_load), .load_gated(1'b0), .limen(1'b1), .test(1'b0),
    .trim(4'd8), .force_en(1'b0), .v_force(0.0),
    .vdd(vdd), .i_shunt(i_shunt), .p_port(p_port), .pg(pg)
  );

  // settled once the domain moves less than 10 uV in 10 us, at most 5 ms a power
  task automatic settle;
    previous = -1.0;
    for (checks = 0; checks < 500; checks = checks + 1) begin
      #10000;
      if (vdd - previous < 10e-6 && previous - vdd < 10e-6)
        return;
      previous = vdd;
    end
    $fatal(1, "the model's domain did not settle within 5 ms at %.3f dBm", p_av_dbm);
  endtask

  initial begin
    if (!$value$plusargs("rload=%f", r_load))
      r_load = 100e3;
    if (!$value$plusargs("vout=%f", v_target))
      v_target = 1.0;
    low_dbm = -20.0;
    high_dbm = -5.0;

    // the two ends must bracket the target
    p_av_dbm = low_dbm;
    settle();
    if (vdd >= v_target)
      $fatal(1, "the model already gives %.4f V at %.1f dBm", vdd, low_dbm);
    p_av_dbm = high_dbm;
    settle();
    if (vdd < v_target)
      $fatal(1, "the model gives only %.4f V at %.1f dBm", vdd, high_dbm);

    // 0.005 dB after 12 halvings of 15 dB
    for (step = 0; step < 12; step = step + 1) begin
      p_av_dbm = (low_dbm + high_dbm) / 2.0;
      settle();
      $display("model sensitivity step %0d: %.4f dBm gives %.5f V", step, p_av_dbm, vdd);
      if (vdd < v_target)
        low_dbm = p_av_dbm;
      else
        high_dbm = p_av_dbm;
    end
    $display("sensitivity_dbm = %.3f", (low_dbm + high_dbm) / 2.0);
    $display("rload_ohm = %.0f", r_load);
    $finish;
  end
endmodule
