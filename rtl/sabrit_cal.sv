// SABRIT capacitor calibration search
`timescale 1ns / 1ps

module sabrit_cal #(
    parameter int CHARGE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [7:0] alc,
    input  logic       alc_load,
    output logic [2:0] cap,
    output logic [6:0] cap_t,
    output logic       cal_done,
    output logic       rep_chg,
    output logic       rep_dis,
    output logic       cmp_clk,
    output logic       cal_pd,
    output logic [7:0] alc_code,
    output logic       alc_bypass
);

  localparam int BYPASS_CYCLES = 32;

  typedef enum logic [2:0] {
    START,
    DISCHARGE,
    GAP,
    CHARGE,
    HOLD,
    STROBE,
    DONE
  } state_t;

  state_t     state;
  logic [1:0] trial_bit;
  logic [3:0] count;
  logic [2:0] next_cap;
  logic       search_rst_n;
  logic       clock_enable;
  logic       gated_clk;
  logic [$clog2(BYPASS_CYCLES)-1:0] bypass_count;

  // Synchronise the reset release
  // The synchroniser runs on the free clock, so a reset after cal_done restarts the search.
  sabrit_reset_sync reset_sync (
      .clk       (clk),
      .rst_n     (rst_n),
      .sync_rst_n(search_rst_n)
  );

  // Gate the clock once the code is held and the DAC is idle
  // alc_load opens the gate directly, so a load after cal_done is taken on the
  // next edge. The gate's latch passes it while clk is low.
  assign clock_enable = !cal_done || alc_load || alc_bypass;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .GCLK(gated_clk),
      .GATE(clock_enable),
      .CLK (clk)
  );

  // Resolve the trial bit, then set the next one
  // cmp high means the replica reached half supply too early, so the trial bit is kept.
  always_comb begin
    next_cap = cap;
    if (!cmp) next_cap[trial_bit] = 1'b0;
    if (trial_bit != 2'd0) next_cap[trial_bit-2'd1] = 1'b1;
  end

  // Step through discharge, charge, hold and strobe for each bit
  always_ff @(posedge gated_clk or negedge search_rst_n)
    if (!search_rst_n) begin
      state     <= START;
      trial_bit <= 2'd2;
      count     <= '0;
      cap       <= 3'd3;
      cal_done  <= 1'b0;
      rep_chg   <= 1'b0;
      rep_dis   <= 1'b1;
      cmp_clk   <= 1'b0;
      cal_pd    <= 1'b1;
    end else begin
      case (state)
        START: begin
          cap    <= 3'b100;
          cal_pd <= 1'b0;
          state  <= DISCHARGE;
        end

        DISCHARGE: begin
          rep_dis <= 1'b0;
          state   <= GAP;
        end

        // One idle cycle keeps the start of charge on rep_chg alone
        GAP: begin
          rep_chg <= 1'b1;
          count   <= '0;
          state   <= CHARGE;
        end

        CHARGE: begin
          count <= count + 4'd1;
          if (count == 4'(CHARGE_CYCLES - 1)) begin
            rep_chg <= 1'b0;
            state   <= HOLD;
          end
        end

        HOLD: begin
          cmp_clk <= 1'b1;
          state   <= STROBE;
        end

        STROBE: begin
          cmp_clk <= 1'b0;
          rep_dis <= 1'b1;
          cap     <= next_cap;
          if (trial_bit == 2'd0) begin
            cal_done <= 1'b1;
            cal_pd   <= 1'b1;
            state    <= DONE;
          end else begin
            trial_bit <= trial_bit - 2'd1;
            state     <= DISCHARGE;
          end
        end

        default: state <= DONE;
      endcase
    end

  // Load the ambient-light DAC code and hold its reference bypass
  // The bypass is counted from the last load edge or from the reset's release.
  always_ff @(posedge gated_clk or negedge search_rst_n)
    if (!search_rst_n) begin
      alc_code     <= '0;
      alc_bypass   <= 1'b1;
      bypass_count <= '0;
    end else if (alc_load) begin
      alc_code     <= alc;
      alc_bypass   <= 1'b1;
      bypass_count <= '0;
    end else if (alc_bypass) begin
      bypass_count <= bypass_count + 1'b1;
      if (bypass_count == BYPASS_CYCLES - 1) alc_bypass <= 1'b0;
    end

  // Decode the thermometer for the banks
  always_comb
    for (int k = 0; k < 7; k++) cap_t[k] = (cap > 3'(k));

endmodule
