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
  localparam int BYPASS_CYCLES = 32;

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
  logic [7:0] alc = 8'd0;
  logic       alc_load = 1'b0;
  logic [7:0] alc_code;
  logic       alc_bypass;

  sabrit_cal dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .alc(alc), .alc_load(alc_load), .cap(cap),
      .cap_t(cap_t), .cal_done(cal_done), .rep_chg(rep_chg), .rep_dis(rep_dis),
      .cmp_clk(cmp_clk), .cal_pd(cal_pd), .alc_code(alc_code), .alc_bypass(alc_bypass)
  );

  sabrit_model model (
      .gain(3'(GAIN_CODE)), .cap_t(cap_t), .rep_chg(rep_chg), .rep_dis(rep_dis),
      .cmp_clk(cmp_clk), .cal_pd(cal_pd), .alc_code(alc_code), .cmp(cmp)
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
  real gated_edge_ns = -1.0;

  always @(posedge dut.gated_clk) begin
    gated_edges++;
    gated_edge_ns = $realtime;
  end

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

  // Watch every bit of alc_code and the bypass
  // A reset clears alc_code at once, so changes under the synchronised reset
  // are left out here and checked by check_reset_state.
  logic [7:0] watched_code = 'x;
  int         code_bit_changes = 0;
  int         all_code_bit_changes = 0;
  int         code_changes_off_edge = 0;
  real        first_code_change_ns;
  real        last_code_change_ns;
  int         bypass_falls = 0;
  real        bypass_fall_ns;
  real        release_ns;

  always @(alc_code) begin
    for (int k = 0; k < 8; k++)
      if (alc_code[k] !== watched_code[k] && dut.search_rst_n === 1'b1) begin
        if (code_bit_changes == 0) first_code_change_ns = $realtime;
        last_code_change_ns = $realtime;
        code_bit_changes++;
        all_code_bit_changes++;
        if ($realtime != gated_edge_ns) code_changes_off_edge++;
      end
    watched_code = alc_code;
  end

  always @(negedge alc_bypass) begin
    bypass_falls++;
    bypass_fall_ns = $realtime;
  end

  always @(posedge dut.search_rst_n) release_ns = $realtime;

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
    check({name, ": reset DAC code"}, alc_code === 8'd0, $sformatf("alc_code %b", alc_code));
    check({name, ": reset bypass"}, alc_bypass === 1'b1, $sformatf("alc_bypass %b", alc_bypass));
  endtask

  // Clear the watch counters
  task automatic clear_watch();
    gated_edges = 0;
    strobes = 0;
    charge_pulses = 0;
    short_or_long_charges = 0;
    thermometer_slips = 0;
    bypass_falls = 0;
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

  // Count clock edges from release to cal_done and check the search
  task automatic reach_done(input string name, input int expected_code, input int earliest,
                            input int latest);
    int edges = 0;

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
  endtask

  // Hold the code with the clock stopped
  task automatic hold_code(input string name, input int expected_code);
    int edges_at_done = gated_edges;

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

  // Run a search to cal_done, then hold its code
  task automatic finish_search(input string name, input int expected_code, input int earliest,
                               input int latest);
    reach_done(name, expected_code, earliest, latest);
    hold_code(name, expected_code);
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

  // Present a code with alc_load high and check that the next rising edge takes it
  // Every bit that changes must change once, on that edge, and the edge must
  // be a gated one. With gated set, the clock must have been stopped before.
  task automatic load_code(input string name, input logic [7:0] code, input bit gated,
                           output real load_edge_ns);
    logic [7:0] previous;
    int         bits_to_change;

    $display("logic_tb: %s", name);
    previous = alc_code;
    bits_to_change = 0;
    for (int k = 0; k < 8; k++) if (previous[k] !== code[k]) bits_to_change++;
    if (gated)
      check({name, ": clock stopped before the load"}, cal_done === 1'b1 && !$isunknown(
            previous) && gated_edge_ns < $realtime - CLOCK_PERIOD_NS,
            $sformatf("cal_done %b, alc_code %b, last gated edge at %0.1f ns, now %0.1f ns",
                      cal_done, previous, gated_edge_ns, $realtime));
    alc = code;
    alc_load = 1'b1;
    code_bit_changes = 0;
    bypass_falls = 0;
    @(posedge clk);
    load_edge_ns = $realtime;
    #1;

    check({name, ": code loaded"}, alc_code === code,
          $sformatf("alc_code %0d, expected %0d", alc_code, code));
    check({name, ": one edge"},
          code_bit_changes == bits_to_change && (bits_to_change == 0 ||
          (first_code_change_ns == load_edge_ns && last_code_change_ns == load_edge_ns &&
           gated_edge_ns == load_edge_ns)),
          $sformatf("%0d bit changes from %0.3f to %0.3f ns, expected %0d at the edge at %0.3f ns",
                    code_bit_changes, first_code_change_ns, last_code_change_ns, bits_to_change,
                    load_edge_ns));
    check({name, ": bypass on"}, alc_bypass === 1'b1, $sformatf("alc_bypass %b", alc_bypass));
  endtask

  // Drop alc_load and move alc away from the loaded code
  task automatic end_load();
    alc_load = 1'b0;
    alc = ~alc;
  endtask

  // Wait for the bypass to end and check its width from a start time
  task automatic check_bypass(input string name, input real start_ns);
    int  waited = 0;
    real periods;

    while (alc_bypass === 1'b1 && waited < TIMEOUT_CYCLES) begin
      @(posedge clk);
      waited++;
      #1;
    end
    periods = (bypass_fall_ns - start_ns) / CLOCK_PERIOD_NS;
    check({name, ": bypass width"},
          alc_bypass === 1'b0 && bypass_falls == 1 && periods > BYPASS_CYCLES - 1.0e-5 &&
          periods < BYPASS_CYCLES + 1.0e-5,
          $sformatf("alc_bypass %b, %0d falls, %0.4f clock periods, expected %0d", alc_bypass,
                    bypass_falls, periods, BYPASS_CYCLES));
  endtask

  // Check that the DAC code is kept
  task automatic check_code_kept(input string name, input logic [7:0] code);
    check({name, ": DAC code kept"}, alc_code === code && alc_bypass === 1'b0,
          $sformatf("alc_code %0d, expected %0d, alc_bypass %b", alc_code, code, alc_bypass));
  endtask

  // Predict the held code from the thresholds alone
  function automatic int expected_code_at(input real scale);
    int code = 0;
    for (int k = 1; k < 8; k++) if (scale * nominal_tau_s(k) < threshold_tau_s()) code = k;
    return code;
  endfunction

  initial begin
    real scale;
    real load_edge_ns;

    $display("logic_tb: threshold time constant %0.1f ns", threshold_tau_s() * 1.0e9);
    repeat (3) @(posedge clk);

    // Search inside every code
    search("inside code 0", boundary_scale(1) * 1.1, 0);
    check_bypass("power-up", release_ns);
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

    // Load with the clock gated, raising alc_load after an edge or in the low half
    scale = 1.0;
    @(posedge clk);
    #1 load_code("load 0 to 200 after cal_done", 8'd200, 1, load_edge_ns);
    end_load();
    check_bypass("load 0 to 200 after cal_done", load_edge_ns);
    hold_code("load 0 to 200 after cal_done", expected_code_at(scale));
    check_code_kept("load 0 to 200 after cal_done", 8'd200);

    @(posedge clk);
    #(0.7 * CLOCK_PERIOD_NS) load_code("load 200 to 127 in the low half", 8'd127, 1, load_edge_ns);
    end_load();
    check_bypass("load 200 to 127 in the low half", load_edge_ns);
    hold_code("load 200 to 127 in the low half", expected_code_at(scale));
    check_code_kept("load 200 to 127 in the low half", 8'd127);

    // Restart the bypass with a second load
    @(posedge clk);
    #1 load_code("load 127 to 128", 8'd128, 1, load_edge_ns);
    end_load();
    repeat (10) @(posedge clk);
    #1 check("bypass on before a second load", alc_bypass === 1'b1 && bypass_falls == 0,
             $sformatf("alc_bypass %b, %0d falls", alc_bypass, bypass_falls));
    load_code("load 128 to 127 in the bypass", 8'd127, 0, load_edge_ns);
    end_load();
    check_bypass("load 128 to 127 in the bypass", load_edge_ns);
    hold_code("load 128 to 127 in the bypass", expected_code_at(scale));
    check_code_kept("load 128 to 127 in the bypass", 8'd127);

    // Hold alc_load high for four edges
    @(posedge clk);
    #1 load_code("held load 127 to 255", 8'd255, 1, load_edge_ns);
    load_code("held load 255 to 0", 8'd0, 0, load_edge_ns);
    load_code("held load 0 to 200", 8'd200, 0, load_edge_ns);
    load_code("held load 200 again", 8'd200, 0, load_edge_ns);
    end_load();
    check_bypass("held load", load_edge_ns);
    hold_code("held load", expected_code_at(scale));
    check_code_kept("held load", 8'd200);

    // Reset after cal_done with a code loaded
    $display("logic_tb: reset after a load");
    #1 assert_reset("reset after a load");
    release_after(0.3 * CLOCK_PERIOD_NS);
    finish_search("reset after a load", expected_code_at(scale), CYCLES_TO_DONE, CYCLES_TO_DONE);
    check_bypass("reset after a load", release_ns);
    check_code_kept("reset after a load", 8'd0);

    // Load in the middle of a search, during the second trial's charge
    scale = $sqrt(boundary_scale(5) * boundary_scale(6));
    $display("logic_tb: load in a search, replica scale %0.4f", scale);
    model.replica_scale = scale;
    #1 assert_reset("load in a search");
    release_after(0.3 * CLOCK_PERIOD_NS);
    fork
      reach_done("load in a search", 5, CYCLES_TO_DONE, CYCLES_TO_DONE);
      begin
        repeat (20) @(posedge clk);
        #1 check("load lands in a charge", rep_chg === 1'b1 && cap === 3'b110,
                 $sformatf("rep_chg %b, cap %b", rep_chg, cap));
        load_code("load 0 to 200 in a search", 8'd200, 0, load_edge_ns);

        // Hold alc_load through the last two strobes and cal_done
        repeat (19) @(posedge clk);
        load_edge_ns = $realtime;
        #1 end_load();
      end
    join
    check_bypass("load in a search", load_edge_ns);
    hold_code("load in a search", 5);
    check_code_kept("load in a search", 8'd200);

    // Every change of alc_code out of reset on a gated edge
    check("alc_code changes on gated edges",
          all_code_bit_changes > 0 && code_changes_off_edge == 0,
          $sformatf("%0d of %0d bit changes off a rising gated_clk edge", code_changes_off_edge,
                    all_code_bit_changes));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
