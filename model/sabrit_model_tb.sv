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
  string      path;

  sabrit_cal search (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .cap(cap),
      .cap_t(cap_t),
      .cal_done(cal_done),
      .rep_chg(rep_chg),
      .rep_dis(rep_dis),
      .cmp_clk(cmp_clk),
      .cal_pd(cal_pd)
  );

  sabrit_model model (
      .gain(3'(NOMINAL_GAIN)),
      .cap_t(cap_t),
      .rep_chg(rep_chg),
      .rep_dis(rep_dis),
      .cmp_clk(cmp_clk),
      .cal_pd(cal_pd),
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
    if ($value$plusargs("draws=%s", draws)) run_draws(draws);
    $finish;
  end

endmodule
