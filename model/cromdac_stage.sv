// Real-number model of the cromdac 1.5-bit MDAC stage.
//
// The inputs are sampled and the comparators decide when p1e falls. When p2 rises the
// charge-conservation equations of the flip-around stage (each side with its own Cs halves,
// Cf and summing-node capacitance, finite OTA gain, ideal CMFB) give the residue the OTA is
// heading for, and the output then moves there by Mar's three settling regions: slewing at the
// rate of its direction, then linear settling as the closed loop of two poles, with a slow
// recovery tail on top. The outputs are the residue on the next stage's capacitors, which follow
// the OTA through their sampling switch (a first-order lag) and hold from the end of p2.
// Values are in volts, farads, hertz and seconds unless named otherwise.
`timescale 1ns / 1ps

module cromdac_stage #(
    parameter string PARAMS = "",   // parameter file, "name value" lines
    parameter integer SEED = 1,     // mismatch and noise draws
    parameter real STEP_NS = 0.1    // time step of the settling during p2
) (
    input  logic p1, p1e, p2,
    input  real  vinp, vinn, vrefp, vrefn, vcm,
    input  logic tm_en, tsel1, tsel0, fen, fup, fdn,
    output real  voutp, voutn,
    output logic dh, dl,
    output real  tp, tn
);

  // Every value comes from the parameter file; none has a default
  real a0, unity_hz, pole2_hz;
  real slew_rise, slew_fall;   // V/s, differential
  real unit_c, unit_area;      // F, um2
  real cf_p_units, csa_p_units, csb_p_units;
  real cf_n_units, csa_n_units, csb_n_units;
  real cp_p, cp_n;             // summing node to ground besides the array, OTA input included
  real copy_tau;               // next stage's sampling switch and capacitors
  real tail_gain, tail_tau;    // slow recovery: share of the step still missing, and its time constant
  real trip_hi, trip_lo;
  real vcmi;
  real reset_out;              // differential OTA output that p1 leaves
  real temp_c;
  real mismatch;               // 0 takes every unit at its nominal value
  real noise;                  // 0 leaves out the sampled kT/C noise
  // settled residue beyond the charge equations: per volt of residue, per code step, offset (V)
  real static_gain, static_step, static_offset;

  localparam integer NAMES = 28;
  bit given [0:NAMES - 1];

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;
  localparam integer POWERS = 16;

  // drawn capacitors of each side
  real cf_p, csa_p, csb_p, cf_n, csa_n, csb_n;

  // sampled inputs, comparator and forced-code state
  real sample_p, sample_n;
  logic force_en, force_up, force_dn;
  integer code;
  integer draw_seed;

  // settling state: target, OTA output error, its linear-region state, copy error (all volts)
  real target, ota_error, copy_error;
  real state [0:2];            // OTA output error, its slope (V/ns), copy error
  real powers [0:9 * POWERS - 1];    // linear region over 2^k ps, k = 0 .. POWERS-1
  real work [0:8];             // exp(A t) of the last transition call
  real matrix [0:8];            // linear-region system matrix
  real wu, wp2;                // rad/ns
  real slew_ns, elapsed_ns, tau_ns, tail_start;
  real copy_held;              // differential residue on the next stage's capacitors
  real ota_out;                // differential OTA output

  // parameter file
  string name;
  real value;
  integer fd;

  initial begin
    read_parameters();
    draw_seed = SEED;
    cf_p = capacitor(cf_p_units);
    csa_p = capacitor(csa_p_units);
    csb_p = capacitor(csb_p_units);
    cf_n = capacitor(cf_n_units);
    csa_n = capacitor(csa_n_units);
    csb_n = capacitor(csb_n_units);
    loop_coefficients();
    transition(0.001);
    for (int k = 0; k < 9; k++) powers[k] = work[k];
    for (int p = 1; p < POWERS; p++)
      for (int r = 0; r < 3; r++)
        for (int c = 0; c < 3; c++) begin
          powers[9 * p + 3 * r + c] = 0.0;
          for (int k = 0; k < 3; k++)
            powers[9 * p + 3 * r + c] += powers[9 * (p - 1) + 3 * r + k] * powers[9 * (p - 1) + 3 * k + c];
        end
    copy_held = 0.0;
    ota_out = reset_out;
    code = 0;
    dh = 1'b0;
    dl = 1'b1;
    publish();
  end

  // One "name value" a line; blank lines and lines starting with # are skipped
  task automatic read_parameters();
    string line;
    integer count;
    if (PARAMS == "") $fatal(1, "cromdac_stage: no parameter file (PARAMS)");
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "cromdac_stage: cannot open %s", PARAMS);
    while ($fgets(line, fd)) begin
      if (line.len() > 0 && line[0] != "#" && line != "\n") begin
        count = $sscanf(line, "%s %f", name, value);
        if (count != 2) $fatal(1, "cromdac_stage: %s holds a line that is not 'name value': %s", PARAMS, line);
        set_parameter(name, value);
      end
    end
    $fclose(fd);
    for (int k = 0; k < NAMES; k++)
      if (!given[k]) $fatal(1, "cromdac_stage: %s has no value for %s", PARAMS, name_of(k));
  endtask

  function automatic string name_of(input integer index);
    case (index)
      0: return "a0";
      1: return "unity_hz";
      2: return "pole2_hz";
      3: return "slew_rise";
      4: return "slew_fall";
      5: return "unit_c";
      6: return "unit_area";
      7: return "cf_p_units";
      8: return "csa_p_units";
      9: return "csb_p_units";
      10: return "cf_n_units";
      11: return "csa_n_units";
      12: return "csb_n_units";
      13: return "cp_p";
      14: return "cp_n";
      15: return "copy_tau";
      16: return "tail_gain";
      17: return "tail_tau";
      18: return "trip_hi";
      19: return "trip_lo";
      20: return "vcmi";
      21: return "reset_out";
      22: return "temp_c";
      23: return "mismatch";
      24: return "noise";
      25: return "static_gain";
      26: return "static_step";
      27: return "static_offset";
      default: return "";
    endcase
  endfunction

  task automatic set_parameter(input string key, input real number);
    integer index;
    index = -1;
    for (int k = 0; k < NAMES; k++) if (name_of(k) == key) index = k;
    if (index < 0) $fatal(1, "cromdac_stage: unknown parameter %s", key);
    if (given[index]) $fatal(1, "cromdac_stage: %s given twice", key);
    given[index] = 1'b1;
    case (index)
      0: a0 = number;
      1: unity_hz = number;
      2: pole2_hz = number;
      3: slew_rise = number;
      4: slew_fall = number;
      5: unit_c = number;
      6: unit_area = number;
      7: cf_p_units = number;
      8: csa_p_units = number;
      9: csb_p_units = number;
      10: cf_n_units = number;
      11: csa_n_units = number;
      12: csb_n_units = number;
      13: cp_p = number;
      14: cp_n = number;
      15: copy_tau = number;
      16: tail_gain = number;
      17: tail_tau = number;
      18: trip_hi = number;
      19: trip_lo = number;
      20: vcmi = number;
      21: reset_out = number;
      22: temp_c = number;
      23: mismatch = number;
      24: noise = number;
      25: static_gain = number;
      26: static_step = number;
      27: static_offset = number;
      default: $fatal(1, "cromdac_stage: no slot for %s", key);
    endcase
  endtask

  function automatic real gaussian();
    return $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
  endfunction

  // The kit draws each cap_cmim 1 % over the square root of its area in um2.
  function automatic real capacitor(input real units);
    real total = 0.0;
    for (int k = 0; k < units; k++)
      total += unit_c * (1.0 + mismatch * 0.01 / $sqrt(unit_area) * gaussian());
    return total;
  endfunction

  // Loop T(s) = wu / (s (1 + s / p2)) closed around the output error e:
  //   e'' = -wp2 e' - wu wp2 e,   copy' = (e - copy) / tau_copy
  task automatic loop_coefficients();
    wu = 2 * PI * unity_hz * 1e-9;
    wp2 = 2 * PI * pole2_hz * 1e-9;
    tau_ns = 1.0 / wu;
  endtask

  task automatic system();
    real tau_copy_ns;
    tau_copy_ns = copy_tau * 1e9;
    for (int k = 0; k < 9; k++) matrix[k] = 0.0;
    matrix[1] = 1.0;
    matrix[3] = -wu * wp2;
    matrix[4] = -wp2;
    matrix[6] = 1.0 / tau_copy_ns;
    matrix[8] = -1.0 / tau_copy_ns;
  endtask

  // work = exp(A t), by Taylor series after scaling, then squaring
  task automatic transition(input real t_ns);
    real a [0:8];
    real term [0:8];
    real next [0:8];
    real size;
    integer squarings;
    system();
    for (int k = 0; k < 9; k++) a[k] = matrix[k];
    size = 0.0;
    for (int k = 0; k < 9; k++) size = (a[k] * t_ns > size) ? a[k] * t_ns : ((-a[k] * t_ns > size) ? -a[k] * t_ns : size);
    squarings = 0;
    while (size > 0.1) begin
      size = size / 2;
      squarings++;
    end
    for (int k = 0; k < 9; k++) begin
      a[k] = a[k] * t_ns / (2.0 ** squarings);
      term[k] = (k % 4 == 0) ? 1.0 : 0.0;
      work[k] = term[k];
    end
    for (int order = 1; order <= 12; order++) begin
      for (int r = 0; r < 3; r++)
        for (int c = 0; c < 3; c++) begin
          next[3 * r + c] = 0.0;
          for (int k = 0; k < 3; k++) next[3 * r + c] += term[3 * r + k] * a[3 * k + c];
          next[3 * r + c] = next[3 * r + c] / order;
        end
      for (int k = 0; k < 9; k++) begin
        term[k] = next[k];
        work[k] += term[k];
      end
    end
    for (int s = 0; s < squarings; s++) begin
      for (int r = 0; r < 3; r++)
        for (int c = 0; c < 3; c++) begin
          next[3 * r + c] = 0.0;
          for (int k = 0; k < 3; k++) next[3 * r + c] += work[3 * r + k] * work[3 * k + c];
        end
      for (int k = 0; k < 9; k++) work[k] = next[k];
    end
  endtask

  // Linear region from the output error and its slope (V/ns)
  task automatic enter_linear(input real error, input real slope);
    state[0] = error;
    state[1] = slope;
  endtask

  // Linear region over t, in whole picoseconds: a settled output hardly moves in the last one
  task automatic advance_linear(input real t_ns);
    real next [0:2];
    longint remaining;
    remaining = longint'(t_ns * 1000.0 + 0.5);
    while (remaining > 0) begin
      for (int p = POWERS - 1; p >= 0; p--)
        if (remaining >= (longint'(1) << p)) begin
          for (int r = 0; r < 3; r++) begin
            next[r] = 0.0;
            for (int k = 0; k < 3; k++) next[r] += powers[9 * p + 3 * r + k] * state[k];
          end
          for (int r = 0; r < 3; r++) state[r] = next[r];
          remaining -= longint'(1) << p;
        end
    end
    ota_error = state[0];
    copy_error = state[2];
  endtask

  // Slewing at a constant rate, with the copy lagging behind it; rate in V/ns
  task automatic advance_slewing(input real t_ns, input real rate);
    real tau_copy_ns, start;
    tau_copy_ns = copy_tau * 1e9;
    start = ota_error;
    ota_error = start + rate * t_ns;
    copy_error = ota_error - rate * tau_copy_ns
               + (copy_error - start + rate * tau_copy_ns) * $exp(-t_ns / tau_copy_ns);
  endtask

  // Charge conservation on each summing node, relative to vcmi, with outputs at vcm +- d/2:
  //   csa (x - ra) + csb (x - rb) + cf (x - out) + cp x = -(csa + csb + cf) in
  //   d = A0 (xn - xp)
  function automatic real residue_target(input real in_p, input real in_n, input integer d_code);
    real ra_p, rb_p, ra_n, rb_n, total_p, total_n, sum_p, sum_n, common, gain_part, drive;
    ra_p = (d_code >= 0) ? vrefp : vrefn;
    rb_p = (d_code > 0) ? vrefp : vrefn;
    ra_n = (d_code >= 0) ? vrefn : vrefp;
    rb_n = (d_code > 0) ? vrefn : vrefp;
    total_p = csa_p + csb_p + cf_p + cp_p;
    total_n = csa_n + csb_n + cf_n + cp_n;
    sum_p = csa_p * (ra_p - vcmi) + csb_p * (rb_p - vcmi) - (csa_p + csb_p + cf_p) * (in_p - vcmi);
    sum_n = csa_n * (ra_n - vcmi) + csb_n * (rb_n - vcmi) - (csa_n + csb_n + cf_n) * (in_n - vcmi);
    common = vcm - vcmi;
    gain_part = 1.0 + a0 / 2 * (cf_n / total_n + cf_p / total_p);
    drive = a0 * (sum_n / total_n - sum_p / total_p + common * (cf_n / total_n - cf_p / total_p));
    return drive / gain_part;
  endfunction

  // Input-referred kT/C of one side: the sampled charge noise over Cs + Cf
  function automatic real sampled_noise(input real cs, input real cf, input real cp);
    return noise * $sqrt(BOLTZMANN * (temp_c + 273.15) * (cs + cf + cp)) / (cs + cf) * gaussian();
  endfunction

  task automatic publish();
    voutp = vcm + copy_held / 2;
    voutn = vcm - copy_held / 2;
  endtask

  // sampling and decisions
  always @(negedge p1e) begin
    sample_p = vinp + sampled_noise(csa_p + csb_p, cf_p, cp_p);
    sample_n = vinn + sampled_noise(csa_n + csb_n, cf_n, cp_n);
    dh = (vinp - vinn) > trip_hi;
    dl = (vinp - vinn) > trip_lo;
  end

  // force lines, through a latch open during p1
  always_latch if (p1) begin
    force_en = fen;
    force_up = fup;
    force_dn = fdn;
  end

  always @(posedge p1) ota_out = reset_out;

  // amplification
  always @(posedge p2) begin : amplify
    real rate, ideal;
    if (force_en) code = (force_up && !force_dn) ? 1 : ((force_dn && !force_up) ? -1 : 0);
    else code = dh ? 1 : (!dl ? -1 : 0);
    target = residue_target(sample_p, sample_n, code);
    ideal = 2 * (sample_p - sample_n) - code * (vrefp - vrefn);
    target += static_gain * ideal + static_step * code + static_offset;
    ota_error = ota_out - target;
    copy_error = copy_held - target;
    tail_start = -tail_gain * (target - ota_out);
    rate = ((ota_error < 0) ? slew_rise : -slew_fall) * 1e-9;

    // Mar's regions: slew while the step is more than tau SR from the target
    slew_ns = (ota_error < 0 ? -ota_error : ota_error) / (rate < 0 ? -rate : rate) - tau_ns;
    if (slew_ns <= 0) begin
      slew_ns = 0;
      enter_linear(ota_error, 0.0);
      state[2] = copy_error;
    end
    elapsed_ns = 0;
    while (p2) begin
      #(STEP_NS);
      if (!p2) disable amplify;
      settle_until(elapsed_ns + STEP_NS, rate);
      ota_out = target + ota_error + tail(elapsed_ns, 0.0);
      copy_held = target + copy_error + tail(elapsed_ns, copy_tau * 1e9);
      publish();
    end
  end

  task automatic settle_until(input real t_ns, input real rate);
    if (t_ns <= slew_ns) begin
      advance_slewing(t_ns - elapsed_ns, rate);
    end else if (elapsed_ns < slew_ns) begin
      advance_slewing(slew_ns - elapsed_ns, rate);
      enter_linear(ota_error, rate);
      state[2] = copy_error;
      advance_linear(t_ns - slew_ns);
    end else begin
      advance_linear(t_ns - elapsed_ns);
    end
    elapsed_ns = t_ns;
  endtask

  // Slow recovery after a step, seen through a lag of lag_ns
  function automatic real tail(input real t_ns, input real lag_ns);
    if (tail_tau <= 0) return 0.0;
    return tail_start * $exp(-t_ns / (tail_tau * 1e9)) * tail_tau * 1e9 / (tail_tau * 1e9 - lag_ns);
  endfunction

  always @(vcm) publish();

  // test pins
  always @* begin
    if (!tm_en) begin
      tp = 0.0;
      tn = 0.0;
    end else case ({tsel1, tsel0})
      2'b00: begin tp = voutp; tn = voutn; end
      2'b01: begin tp = vrefp; tn = vrefn; end
      2'b10: begin tp = vcm; tn = vcm; end
      default: begin tp = vrefn; tn = vrefp; end
    endcase
  end

endmodule
