// SABRIT real-number model
`timescale 1ns / 1ps

module sabrit_model (
    input  logic [2:0] gain,
    input  logic [6:0] cap_t,
    input  logic       rep_chg,
    input  logic       rep_dis,
    input  logic       cmp_clk,
    input  logic       cal_pd,
    input  logic [7:0] alc_code,
    output logic       cmp
);

  localparam real PI = 3.141592653589793;

  // Circuit constants
  localparam real R2_UNITS = 1.0;  // two strings of two units in parallel
  localparam real REPLICA_UNITS = 53.75;  // charge string
  localparam real CMP_DELAY_NS = 3.0;  // strobe to decision
  localparam real VREP_STEP_NS = 5.0;  // waveform update while charging

  // Supply
  // Every default below is the fit at the typical corner with every analog block
  // extracted, except the divider ratio, which stays exactly half so that the
  // decision thresholds are round.
  real vdd = 1.8;  // V

  // Resistors
  real r_unit_ohm = 2500.4;  // res_high_po unit, w 1.41 l 9.65, Ohm
  real r3_switch_fraction = 0.00392;  // tap switch on-resistance over R3, 1

  // Capacitor banks in MIM units
  real c_unit_f = 0.20605e-12;  // MIM unit, 10 um x 10 um, F
  real c1_fixed_units = 65.75;  // differential, x+ to x-, units
  real c1_segment_units[7] = '{6.58, 9.79, 9.83, 9.83, 9.83, 13.08, 13.10};  // units
  real c2_fixed_units = 30.21;  // g to out, each side, units
  real c2_segment_units[7] = '{2.09, 3.13, 3.13, 3.13, 3.13, 4.17, 4.17};  // units
  real c_photodiode_f = 5.0e-12;  // across inp and inn, F
  real c_wire_x_f = 60.0e-15;  // x to ground, each side, F

  // Amplifier with its loads
  real amp_dc_gain = 2035.0;  // differential, V/V
  real amp_ugf_hz = 51.78e6;  // unity-gain frequency, Hz

  // Replica time constant at each code
  real replica_fitted_tau_s[8] = '{  // s
      0.8732e-6, 0.9304e-6, 1.0154e-6, 1.1130e-6, 1.1870e-6, 1.2728e-6, 1.3865e-6, 1.5002e-6
  };

  // Half-supply divider
  real divider_ratio = 0.5;  // vhalf over vdd, 1

  // Ambient-light cancellation DAC
  real alc_sink_step_a = 1.0252e-6;  // sink's end-point step, A
  real alc_source_step_a = 1.0256e-6;  // source's end-point step, A

  // Supply currents
  real idd_core_a = 1.682e-3;  // amplifier and bias, A
  real idd_alc_a = 17.46e-6;  // DAC references and filter bias, A
  real idd_divider_a = 44.95e-6;  // divider while calibrating, A
  real idd_comparator_a = 0.566e-6;  // comparator, mean over a trial, A

  // Calibration errors, set by a bench
  real replica_scale = 1.0;  // multiplies the replica's time constant, 1
  real cmp_offset_v = 0.0;  // comparator offset, V
  real divider_error = 0.0;  // divider ratio error, fraction of VDD, 1
  real replica_error = 0.0;  // replica capacitance against the filter's, relative, 1

  // Replica state
  real vrep = 0.0;  // V
  real vrep_start = 0.0;
  real time_start_ns = 0.0;
  real tau_now_s = 1.0e-6;
  bit  charging = 0;

  // Read fitted parameters
  // A line that is not a name and a value stops the run, so a bench never goes
  // on with a half-read fit.
  task automatic load(input string path);
    int    handle;
    int    fields;
    int    number;
    int    count;
    string line;
    string name;
    string extra;
    real   value;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "sabrit_model: cannot open %s", path);
    number = 0;
    count  = 0;
    while ($fgets(line, handle) > 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      if (blank(line)) continue;

      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields != 2) $fatal(1, "sabrit_model: %s:%0d: not a name and a value", path, number);
      if (!set_parameter(name, value))
        $fatal(1, "sabrit_model: %s:%0d: unknown parameter %s", path, number, name);
      count++;
    end
    $fclose(handle);
    $display("sabrit_model: read %0d parameters from %s", count, path);
  endtask

  function automatic bit blank(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 0;
    return 1;
  endfunction

  // Icarus compares strings wrongly in a case statement, so the names are
  // matched with an if chain.
  function automatic bit set_parameter(input string name, input real value);
    if (name == "vdd") vdd = value;
    else if (name == "r_unit_ohm") r_unit_ohm = value;
    else if (name == "r3_switch_fraction") r3_switch_fraction = value;
    else if (name == "c_unit_f") c_unit_f = value;
    else if (name == "c1_fixed_units") c1_fixed_units = value;
    else if (name == "c2_fixed_units") c2_fixed_units = value;
    else if (name == "c_photodiode_f") c_photodiode_f = value;
    else if (name == "c_wire_x_f") c_wire_x_f = value;
    else if (name == "amp_dc_gain") amp_dc_gain = value;
    else if (name == "amp_ugf_hz") amp_ugf_hz = value;
    else if (name == "divider_ratio") divider_ratio = value;
    else if (name == "idd_core_a") idd_core_a = value;
    else if (name == "idd_alc_a") idd_alc_a = value;
    else if (name == "alc_sink_step_a") alc_sink_step_a = value;
    else if (name == "alc_source_step_a") alc_source_step_a = value;
    else if (name == "idd_divider_a") idd_divider_a = value;
    else if (name == "idd_comparator_a") idd_comparator_a = value;
    else if (name == "replica_scale") replica_scale = value;
    else if (name == "cmp_offset_v") cmp_offset_v = value;
    else if (name == "divider_error") divider_error = value;
    else if (name == "replica_error") replica_error = value;
    else return set_indexed(name, value);
    return 1;
  endfunction

  function automatic bit set_indexed(input string name, input real value);
    for (int k = 0; k < 7; k++) begin
      if (name == $sformatf("c1_segment_units[%0d]", k)) begin
        c1_segment_units[k] = value;
        return 1;
      end
      if (name == $sformatf("c2_segment_units[%0d]", k)) begin
        c2_segment_units[k] = value;
        return 1;
      end
    end
    for (int k = 0; k < 8; k++)
      if (name == $sformatf("replica_fitted_tau_s[%0d]", k)) begin
        replica_fitted_tau_s[k] = value;
        return 1;
      end
    return 0;
  endfunction

  // Filter elements
  function automatic real gain_tap_units(input int gain_code);
    case (gain_code)
      0: return 4.0;
      1: return 5.0;
      2: return 19.0 / 3.0;
      3: return 8.0;
      4: return 10.0;
      5: return 38.0 / 3.0;
      6: return 16.0;
      7: return 20.0;
      default: $fatal(1, "sabrit_model: gain code %0d", gain_code);
    endcase
  endfunction

  function automatic real r3_ohm(input int gain_code);
    return gain_tap_units(gain_code) * r_unit_ohm * (1.0 + r3_switch_fraction);
  endfunction

  function automatic real r2_ohm();
    return R2_UNITS * r_unit_ohm;
  endfunction

  function automatic real c1_f(input int code);
    real units = c1_fixed_units;
    for (int k = 0; k < code; k++) units += c1_segment_units[k];
    return units * c_unit_f + c_photodiode_f;
  endfunction

  function automatic real c2_f(input int code);
    real units = c2_fixed_units;
    for (int k = 0; k < code; k++) units += c2_segment_units[k];
    return units * c_unit_f;
  endfunction

  // Transimpedance of the MFB low-pass
  // Half circuit: x carries 2 C1 to ground, the amplifier gives out = -A g with
  // A = A0 / (1 + s A0 / wu). With vg = -vo / A, nodal analysis gives
  // i / vo = Y (-(1 + s C2 R2) / A - s C2 R2) - 1/R3 + 1/(A R2), Y = 1/R3 + 1/R2 + s Cx.
  function automatic real zt_ohm(input real freq_hz, input int code, input int gain_code);
    real w, g3, g2, r2, c2, cx;
    real inv_a_re, inv_a_im, p_re, p_im, y_re, y_im;
    real py_re, py_im, d_re, d_im;

    w  = 2.0 * PI * freq_hz;
    g3 = 1.0 / r3_ohm(gain_code);
    r2 = r2_ohm();
    g2 = 1.0 / r2;
    c2 = c2_f(code);
    cx = 2.0 * c1_f(code) + c_wire_x_f;

    inv_a_re = 1.0 / amp_dc_gain;
    inv_a_im = w / (2.0 * PI * amp_ugf_hz);
    p_re = 1.0;
    p_im = w * c2 * r2;
    y_re = g3 + g2;
    y_im = w * cx;

    // Sum the terms of i / vo
    py_re = p_re * y_re - p_im * y_im;
    py_im = p_re * y_im + p_im * y_re;
    d_re = -(py_re * inv_a_re - py_im * inv_a_im);
    d_im = -(py_re * inv_a_im + py_im * inv_a_re);
    d_re += w * c2 * r2 * y_im;
    d_im -= w * c2 * r2 * y_re;
    d_re += -g3 + g2 * inv_a_re;
    d_im += g2 * inv_a_im;

    return 2.0 / $sqrt(d_re * d_re + d_im * d_im);
  endfunction

  // Find the -3 dB frequency
  // Step up in 2 % steps past any peak to the first half-power point, then bisect.
  function automatic real bandwidth_hz(input int code, input int gain_code);
    real level, low, high, middle;

    level = zt_ohm(0.0, code, gain_code) / $sqrt(2.0);
    low   = 1.0e3;
    high  = low;
    while (zt_ohm(high, code, gain_code) > level) begin
      low  = high;
      high = high * 1.02;
      if (high > 1.0e10) $fatal(1, "sabrit_model: no -3 dB point below 10 GHz");
    end
    repeat (40) begin
      middle = $sqrt(low * high);
      if (zt_ohm(middle, code, gain_code) > level) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  function automatic real bandwidth_now_hz();
    return bandwidth_hz(code_of(cap_t), int'(gain));
  endfunction

  function automatic real peaking_db(input int code, input int gain_code);
    real reference, highest, freq;

    reference = zt_ohm(0.0, code, gain_code);
    highest   = reference;
    for (freq = 1.0e3; freq < 1.0e8; freq = freq * 1.01)
      if (zt_ohm(freq, code, gain_code) > highest) highest = zt_ohm(freq, code, gain_code);
    return 20.0 * $log10(highest / reference);
  endfunction

  // Ambient cancellation
  // The sink leaves inp and the source enters inn, so together they cancel a
  // photocurrent of their mean; their difference flows as common mode.
  function automatic real alc_cancelled_a(input int code);
    return code * (alc_sink_step_a + alc_source_step_a) / 2.0;
  endfunction

  function automatic real residual_a(input real ambient_a, input int code);
    return ambient_a - alc_cancelled_a(code);
  endfunction

  // Pick the code a host would: the one that leaves the least residual
  // The cancelled current rises by one mean step a code, so the nearest code is
  // the rounded ratio, held to the DAC's range.
  function automatic int host_code(input real ambient_a);
    int code;
    code = $rtoi(ambient_a / alc_cancelled_a(1) + 0.5);
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  // Differential output at DC for an ambient and a code
  function automatic real output_v(input real ambient_a, input int code, input int gain_code);
    return zt_ohm(0.0, code_of(cap_t), gain_code) * residual_a(ambient_a, code);
  endfunction

  // Replica and comparator
  function automatic int code_of(input logic [6:0] thermometer);
    int code = 0;
    for (int k = 0; k < 7; k++) code += (thermometer[k] === 1'b1);
    return code;
  endfunction

  function automatic real replica_tau_s(input int code);
    return replica_fitted_tau_s[code] * replica_scale * (1.0 + replica_error);
  endfunction

  function automatic real reference_v();
    return vdd * (divider_ratio + divider_error) + cmp_offset_v;
  endfunction

  // Time constant that puts the replica on the reference at the strobe
  function automatic real threshold_tau_s(input int charge_cycles, input real clock_period_s);
    return charge_cycles * clock_period_s / $ln(vdd / (vdd - reference_v()));
  endfunction

  function automatic real replica_now();
    real elapsed_s;
    if (!charging) return vrep_start;
    elapsed_s = ($realtime - time_start_ns) * 1.0e-9;
    return vdd - (vdd - vrep_start) * $exp(-elapsed_s / tau_now_s);
  endfunction

  // Restart the exponential at every change of the replica's inputs
  // The value reached so far is taken with the old state, then the new state is set.
  always @(rep_chg or rep_dis or cal_pd or cap_t) begin
    vrep_start    = replica_now();
    time_start_ns = $realtime;
    if (rep_dis === 1'b1 || cal_pd === 1'b1) begin
      vrep_start = 0.0;
      charging   = 0;
    end else charging = (rep_chg === 1'b1);
    tau_now_s = replica_tau_s(code_of(cap_t));
    vrep      = vrep_start;
  end

  always #(VREP_STEP_NS) vrep = replica_now();

  // Decide on the rising strobe
  initial cmp = 1'b0;

  always @(posedge cmp_clk) begin
    if (cal_pd !== 1'b1) begin
      vrep = replica_now();
      #(CMP_DELAY_NS) cmp = (vrep > reference_v());
    end
  end

  // Supply current
  // The source's units draw their current from the supply; the sink's come from the input.
  function automatic real idd_a();
    real replica_a, alc_a;
    alc_a = idd_alc_a + ($isunknown(alc_code) ? 0.0 : alc_code * alc_source_step_a);
    if (cal_pd === 1'b1) return idd_core_a + alc_a;
    replica_a = charging ? (vdd - replica_now()) / (REPLICA_UNITS * r_unit_ohm) : 0.0;
    return idd_core_a + alc_a + idd_divider_a + idd_comparator_a + replica_a;
  endfunction

endmodule
