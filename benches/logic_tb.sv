// SABRIT search logic testbench
`timescale 1ns / 1ps

module logic_tb;

  localparam real CLOCK_PERIOD_NS = 100.0;
  localparam int GAIN_CODE = 4;
  localparam int CHARGE_CYCLES = 8;
  localparam int RESET_CODE = 3;

  // Two synchroniser stages, the start cycle, then twelve cycles for each bit
  localparam int CYCLES_TO_DONE = 2 + 1 + 3 * 12;
  localparam int TIMEOUT_CYCLES = 60;
  localparam int IDLE_CYCLES = 20;

  // Relative step of the replica's time constant off each decision threshold
  localparam real THRESHOLD_STEP = 0.005;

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

  sabrit_cal dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .cap(cap), .cap_t(cap_t), .cal_done(cal_done),
      .rep_chg(rep_chg), .rep_dis(rep_dis), .cmp_clk(cmp_clk), .cal_pd(cal_pd)
  );

  sabrit_model model (
      .gain(3'(GAIN_CODE)), .cap_t(cap_t), .rep_chg(rep_chg), .rep_dis(rep_dis),
      .cmp_clk(cmp_clk), .cal_pd(cal_pd), .cmp(cmp)
  );

  always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

  // Count checks and failures
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Watch the search between release and cal_done
  int  gated_edges = 0;
  int  strobes = 0;
  int  charge_pulses = 0;
  int  short_or_long_charges = 0;
  int  thermometer_slips = 0;
  real charge_start_ns;

  always @(posedge dut.gated_clk) gated_edges++;
  always @(posedge cmp_clk) strobes++;
  always @(posedge rep_chg) charge_start_ns = $realtime;

  always @(negedge rep_chg) begin
    real width_error_ns;
    width_error_ns = $realtime - charge_start_ns - CHARGE_CYCLES * CLOCK_PERIOD_NS;
    charge_pulses++;
    if (width_error_ns > 0.001 || width_error_ns < -0.001) short_or_long_charges++;
  end

  always @(negedge clk)
    if (rst_n === 1'b1 && cap_t !== thermometer(cap)) thermometer_slips++;

  // Decode a code into its thermometer
  function automatic logic [6:0] thermometer(input logic [2:0] code);
    for (int k = 0; k < 7; k++) thermometer[k] = (code > 3'(k));
  endfunction

  // Find the time constant that puts the replica on half supply at the strobe
  // The model's divider and comparator errors stay at their defaults of zero.
  function automatic real threshold_tau_s();
    return CHARGE_CYCLES * CLOCK_PERIOD_NS * 1.0e-9 / $ln(2.0);
  endfunction

  // Read the model's time constant at a scale of 1
  function automatic real nominal_tau_s(input int code);
    real saved = model.replica_scale;
    real tau;
    model.replica_scale = 1.0;
    tau = model.replica_tau_s(code);
    model.replica_scale = saved;
    return tau;
  endfunction

  // Find the scale at which the trial of a code flips
  function automatic real boundary_scale(input int code);
    return threshold_tau_s() / nominal_tau_s(code);
  endfunction

  // Check the outputs that reset sets
  task automatic check_reset_state(input string name);
    check({name, ": reset code"}, cap === 3'(RESET_CODE), $sformatf("cap %b", cap));
    check({name, ": reset thermometer"}, cap_t === thermometer(3'(RESET_CODE)),
          $sformatf("cap_t %b", cap_t));
    check({name, ": reset cal_done"}, cal_done === 1'b0, $sformatf("cal_done %b", cal_done));
    check({name, ": reset power-down"},
          {cal_pd, rep_chg, rep_dis, cmp_clk} === 4'b1010,
          $sformatf("cal_pd %b rep_chg %b rep_dis %b cmp_clk %b", cal_pd, rep_chg, rep_dis,
                    cmp_clk));
  endtask

  // Clear the watch counters
  task automatic clear_watch();
    gated_edges = 0;
    strobes = 0;
    charge_pulses = 0;
    short_or_long_charges = 0;
    thermometer_slips = 0;
  endtask

  // Assert reset and check that it acts at once
  task automatic assert_reset(input string name);
    rst_n = 1'b0;
    #0.001 check_reset_state(name);
  endtask

  // Release reset at an offset after the second rising clock edge
  task automatic release_after(input real offset_ns);
    repeat (2) @(posedge clk);
    #(offset_ns) rst_n = 1'b1;
    clear_watch();
  endtask

  // Count clock edges from release to cal_done, then check the held state
  task automatic finish_search(input string name, input int expected_code, input int earliest,
                               input int latest);
    int  edges = 0;
    int  edges_at_done;

    while (cal_done !== 1'b1 && edges < TIMEOUT_CYCLES) begin
      @(posedge clk);
      edges++;
      #1;
    end
    check({name, ": cal_done"}, cal_done === 1'b1,
          $sformatf("cal_done %b after %0d cycles", cal_done, edges));
    check({name, ": cycles to cal_done"}, edges >= earliest && edges <= latest,
          $sformatf("%0d cycles, expected %0d to %0d", edges, earliest, latest));
    check({name, ": held code"}, cap === 3'(expected_code),
          $sformatf("code %0d, expected %0d", cap, expected_code));
    check({name, ": thermometer"}, cap_t === thermometer(cap) && thermometer_slips == 0,
          $sformatf("cap_t %b at code %0d, %0d cycles off the code", cap_t, cap,
                    thermometer_slips));
    check({name, ": three strobes"}, strobes == 3, $sformatf("%0d strobes", strobes));
    check({name, ": charge time"}, charge_pulses == 3 && short_or_long_charges == 0,
          $sformatf("%0d charges, %0d not %0d cycles long", charge_pulses,
                    short_or_long_charges, CHARGE_CYCLES));

    // Hold the code with the clock stopped
    edges_at_done = gated_edges;
    repeat (IDLE_CYCLES) @(posedge clk);
    #1;
    check({name, ": clock stopped"}, gated_edges == edges_at_done,
          $sformatf("%0d gated edges after cal_done", gated_edges - edges_at_done));
    check({name, ": code held"}, cap === 3'(expected_code) && cal_done === 1'b1,
          $sformatf("code %0d, cal_done %b after %0d idle cycles", cap, cal_done, IDLE_CYCLES));
    check({name, ": power-down"}, {cal_pd, rep_chg, rep_dis, cmp_clk} === 4'b1010,
          $sformatf("cal_pd %b rep_chg %b rep_dis %b cmp_clk %b", cal_pd, rep_chg, rep_dis,
                    cmp_clk));
  endtask

  // Run one search at a replica scale
  task automatic search(input string name, input real scale, input int expected_code);
    $display("logic_tb: %s, replica scale %0.4f, expecting code %0d", name, scale,
             expected_code);
    model.replica_scale = scale;
    #1 assert_reset(name);
    release_after(0.3 * CLOCK_PERIOD_NS);
    finish_search(name, expected_code, CYCLES_TO_DONE, CYCLES_TO_DONE);
  endtask

  // Release near a clock edge
  // A release in the same time step as an edge may be taken by that edge, which
  // this count does not include, or by the next one.
  task automatic release_near_edge(input string name, input real offset_ns, input int earliest);
    $display("logic_tb: %s", name);
    model.replica_scale = 1.0;
    #1 assert_reset(name);
    release_after(offset_ns);
    finish_search(name, expected_code_at(1.0), earliest, CYCLES_TO_DONE);
  endtask

  // Predict the held code from the thresholds alone
  function automatic int expected_code_at(input real scale);
    int code = 0;
    for (int k = 1; k < 8; k++) if (scale * nominal_tau_s(k) < threshold_tau_s()) code = k;
    return code;
  endfunction

  initial begin
    real scale;

    $display("logic_tb: threshold time constant %0.1f ns", threshold_tau_s() * 1.0e9);
    repeat (3) @(posedge clk);

    // Search inside every code
    search("inside code 0", boundary_scale(1) * 1.1, 0);
    for (int code = 1; code < 7; code++) begin
      scale = $sqrt(boundary_scale(code) * boundary_scale(code + 1));
      search($sformatf("inside code %0d", code), scale, code);
    end
    search("inside code 7", boundary_scale(7) * 0.9, 7);

    // Search at both sides of every decision threshold
    for (int code = 1; code < 8; code++) begin
      search($sformatf("below threshold %0d", code), boundary_scale(code) * (1.0 - THRESHOLD_STEP),
             code);
      search($sformatf("above threshold %0d", code), boundary_scale(code) * (1.0 + THRESHOLD_STEP),
             code - 1);
    end

    // Search far outside the range
    search("replica far too fast", 0.5, 7);
    search("replica far too slow", 2.0, 0);

    // Reset in the middle of a search, during the second trial's charge
    $display("logic_tb: reset in the middle of a search");
    model.replica_scale = boundary_scale(6) * 1.05;
    #1 assert_reset("search before a reset");
    release_after(0.3 * CLOCK_PERIOD_NS);
    repeat (20) @(posedge clk);
    #(0.4 * CLOCK_PERIOD_NS);
    check("reset lands in a charge", rep_chg === 1'b1 && cap === 3'b110,
          $sformatf("rep_chg %b, cap %b", rep_chg, cap));
    assert_reset("reset in a search");
    model.replica_scale = boundary_scale(2) * 1.05;
    release_after(0.3 * CLOCK_PERIOD_NS);
    finish_search("restart after a reset in a search", 1, CYCLES_TO_DONE, CYCLES_TO_DONE);

    // Release near a clock edge
    release_near_edge("release 10 ps before an edge", CLOCK_PERIOD_NS - 0.01, CYCLES_TO_DONE);
    release_near_edge("release 10 ps after an edge", 0.01, CYCLES_TO_DONE);
    release_near_edge("release at an edge", 0.0, CYCLES_TO_DONE - 1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
