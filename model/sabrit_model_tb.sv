// SABRIT model calibration testbench
`timescale 1ns / 1ps

module sabrit_model_tb;

  localparam real CLOCK_PERIOD_NS = 100.0;
  localparam int NOMINAL_GAIN = 4;
  localparam real TIMEOUT_NS = 20000.0;
  localparam real REFERENCE_HZ = 10.0e3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [2:0] cap;
  logic [6:0] cap_t;
  logic       cal_done;
  logic       rep_chg;
  logic       rep_dis;
  logic       cmp_clk;
  logic       cal_pd;
  logic [7:0] alc_code;
  logic       alc_bypass;
  string      path;

  sabrit_cal search (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .alc(8'd0),
      .alc_load(1'b0),
      .cap(cap),
      .cap_t(cap_t),
      .cal_done(cal_done),
      .rep_chg(rep_chg),
      .rep_dis(rep_dis),
      .cmp_clk(cmp_clk),
      .cal_pd(cal_pd),
      .alc_code(alc_code),
      .alc_bypass(alc_bypass)
  );

  sabrit_model model (
      .gain(3'(NOMINAL_GAIN)),
      .cap_t(cap_t),
      .rep_chg(rep_chg),
      .rep_dis(rep_dis),
      .cmp_clk(cmp_clk),
      .cal_pd(cal_pd),
      .alc_code(alc_code),
      .cmp(cmp)
  );

  always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

  // Run one search from reset to cal_done
  task automatic calibrate();
    rst_n = 1'b0;
    #(2.5 * CLOCK_PERIOD_NS) rst_n = 1'b1;
    fork
      wait (cal_done === 1'b1);
      #(TIMEOUT_NS) $fatal(1, "model_tb: cal_done never rose");
    join_any
    disable fork;
    #(CLOCK_PERIOD_NS);
    if ($isunknown(cap)) $fatal(1, "model_tb: the held code is unknown");
  endtask

  // Calibrate once for each line of offset, divider and replica errors
  task automatic run_draws(input string draws);
    int    handle;
    int    number;
    string line;
    real   offset_v, divider, replica;

    handle = $fopen(draws, "r");
    if (handle == 0) $fatal(1, "model_tb: cannot open %s", draws);
    number = 0;
    while ($fgets(line, handle) > 0) begin
      if ($sscanf(line, "%f %f %f", offset_v, divider, replica) != 3)
        $fatal(1, "model_tb: %s:%0d: not three numbers", draws, number + 1);
      model.cmp_offset_v  = offset_v;
      model.divider_error = divider;
      model.replica_error = replica;
      calibrate();
      $display("draw %0d code %0d bw_mhz %0.6f", number, cap,
               model.bandwidth_hz(int'(cap), NOMINAL_GAIN) / 1.0e6);
      number++;
    end
    $fclose(handle);
    $display("model_tb: %0d draws", number);
  endtask

  // Print the response at every gain code at the held code
  task automatic print_gains();
    for (int gain_code = 0; gain_code < 8; gain_code++)
      $display("gain %0d zt_db %0.4f bw_mhz %0.5f peaking_db %0.4f", gain_code,
               20.0 * $log10(model.zt_ohm(REFERENCE_HZ, int'(cap), gain_code)),
               model.bandwidth_hz(int'(cap), gain_code) / 1.0e6,
               model.peaking_db(int'(cap), gain_code));
  endtask

  // Print the worst residual over the ambient range at every gain code
  // The host picks the code nearest each ambient, which runs from 0 to the
  // DAC's full scale in 10 nA steps.
  task automatic print_ambient();
    real full_scale_a, ambient_a, residual_a, worst_a, worst_v;
    int  code, worst_code;

    full_scale_a = model.alc_cancelled_a(255);
    $display("ambient full_scale_ua %0.4f sink_step_ua %0.5f source_step_ua %0.5f", full_scale_a * 1.0e6,
             model.alc_sink_step_a * 1.0e6, model.alc_source_step_a * 1.0e6);
    for (int gain_code = 0; gain_code < 8; gain_code++) begin
      worst_a = 0.0;
      worst_code = 0;
      for (int step = 0; step * 10.0e-9 <= full_scale_a; step++) begin
        ambient_a = step * 10.0e-9;
        code = model.host_code(ambient_a);
        residual_a = model.residual_a(ambient_a, code);
        if ($abs(residual_a) > $abs(worst_a)) begin
          worst_a = residual_a;
          worst_code = code;
        end
      end
      worst_v = model.zt_ohm(0.0, int'(cap), gain_code) * worst_a;
      $display("ambient gain %0d worst_ua %0.5f worst_mv %0.4f code %0d", gain_code, worst_a * 1.0e6,
               worst_v * 1.0e3, worst_code);
    end
  endtask

  initial begin
    string draws;

    if ($value$plusargs("parameters=%s", path)) model.load(path);
    else $display("model_tb: no +parameters, running on the typical defaults");

    // Calibrate without errors
    calibrate();
    $display("model_tb: cal_done at %0.1f ns", $realtime);
    $display("model_code = %0d", cap);
    $display("model_bw_mhz = %0.5f", model.bandwidth_hz(int'(cap), NOMINAL_GAIN) / 1.0e6);
    $display("model_idd_ma = %0.5f", model.idd_a() * 1.0e3);
    for (int code = 0; code < 8; code++)
      $display("model_bw_code%0d_mhz = %0.5f", code,
               model.bandwidth_hz(code, NOMINAL_GAIN) / 1.0e6);

    if ($test$plusargs("gains")) print_gains();
    if ($test$plusargs("ambient")) print_ambient();
    if ($value$plusargs("draws=%s", draws)) run_draws(draws);
    $finish;
  end

endmodule
