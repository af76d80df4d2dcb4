// SABRIT search logic reset test
`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_PERIOD_NS = 100.0;
  localparam int OUTPUT_BITS = 24;
  localparam int LOAD_CYCLES = 45;
  localparam int RUN_CYCLES = 90;
  localparam logic [7:0] LOAD_CODE = 8'd200;

  logic                   clk = 1'bx;
  logic                   rst_n = 1'bx;
  logic                   cmp = 1'bx;
  logic [7:0]             alc = 'x;
  logic                   alc_load = 1'bx;
  logic                   clock_running = 1'b0;
  wire  [OUTPUT_BITS-1:0] outputs;

  // Gather every output into one vector, cap[2] first and alc_bypass last
  sabrit_cal dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .alc(alc), .alc_load(alc_load),
      .cap(outputs[23:21]), .cap_t(outputs[20:14]), .cal_done(outputs[13]),
      .rep_chg(outputs[12]), .rep_dis(outputs[11]), .cmp_clk(outputs[10]), .cal_pd(outputs[9]),
      .alc_code(outputs[8:1]), .alc_bypass(outputs[0])
  );

  always #(CLOCK_PERIOD_NS / 2) if (clock_running) clk = ~clk;

  // Stand in for the comparator's latch
  // It holds an unknown decision until the first rising edge of cmp_clk
  // (outputs[10]), then gives a fixed pattern of decisions, one at each strobe.
  logic [2:0] decisions = 3'b101;
  int         strobe = 0;

  always @(posedge outputs[10]) begin
    cmp = decisions[2-strobe%3];
    strobe++;
  end

  // Watch every output bit from the reset onwards
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  bit                     counting = 0;
  int                     samples = 0;
  string                  names[OUTPUT_BITS] = '{
      "cap[2]", "cap[1]", "cap[0]", "cap_t[6]", "cap_t[5]", "cap_t[4]", "cap_t[3]", "cap_t[2]",
      "cap_t[1]", "cap_t[0]", "cal_done", "rep_chg", "rep_dis", "cmp_clk", "cal_pd",
      "alc_code[7]", "alc_code[6]", "alc_code[5]", "alc_code[4]", "alc_code[3]", "alc_code[2]",
      "alc_code[1]", "alc_code[0]", "alc_bypass"
  };

  task automatic inspect();
    samples++;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        ever_unknown[bit_index] = 1'b1;
  endtask

  always @(outputs) if (counting) inspect();
  always #1 if (counting) inspect();

  initial begin
    int unknown_outputs;

    // Power up with every input unknown
    $display("reset_tb: every input unknown");
    #(3.3 * CLOCK_PERIOD_NS);

    // Assert reset with the clock and decision still unknown
    // Counting starts 1 ps after rst_n falls. The reset is asynchronous, so
    // every output must be known within the time step of its assertion, and
    // before it the registers hold their unknown power-up state.
    $display("reset_tb: rst_n asserted, clock unknown");
    rst_n = 1'b0;
    #0.001 counting = 1;
    #(2.0 * CLOCK_PERIOD_NS);

    // Start the clock in reset, then release between edges
    $display("reset_tb: clock running in reset");
    clk = 1'b0;
    clock_running = 1'b1;
    #(3.3 * CLOCK_PERIOD_NS);

    // Hold alc_load low from the release, as the host does between loads
    $display("reset_tb: rst_n released");
    rst_n = 1'b1;
    alc_load = 1'b0;
    #(LOAD_CYCLES * CLOCK_PERIOD_NS);
    $display("reset_tb: cal_done %b, code %b after %0d cycles", outputs[13], outputs[23:21],
             LOAD_CYCLES);

    // Load one code for one cycle, then let alc go unknown again
    $display("reset_tb: loading DAC code %0d", LOAD_CODE);
    alc = LOAD_CODE;
    alc_load = 1'b1;
    #(CLOCK_PERIOD_NS);
    alc = 'x;
    alc_load = 1'b0;
    #((RUN_CYCLES - LOAD_CYCLES - 1) * CLOCK_PERIOD_NS);
    $display("reset_tb: DAC code %0d, bypass %b after %0d cycles", outputs[8:1], outputs[0],
             RUN_CYCLES);

    // Count the outputs that were ever unknown
    counting = 0;
    unknown_outputs = 0;
    for (int bit_index = OUTPUT_BITS - 1; bit_index >= 0; bit_index--)
      if (ever_unknown[bit_index]) begin
        unknown_outputs++;
        $display("UNKNOWN %s", names[OUTPUT_BITS-1-bit_index]);
      end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
