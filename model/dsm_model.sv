// Real-number model of one rawley-flash channel, with every voltage differential and referred to the input.
`timescale 1ns/1ps

module dsm_model #(
  parameter real CLOCK_HZ = 6.4e6,
  parameter real BAND_HZ  = 100e3
) (
  input  logic       clk,   // high in phase 1
  input  logic       rst,   // active high, clears both integrators and the DWA pointer
  input  real        u,     // input, V
  output logic [6:0] q,     // comparator decisions, q[k] is comparator k+1
  output logic [6:0] sel    // DAC unit selects
);

  localparam int  UNITS       = 7;
  localparam real PI          = 3.14159265358979323846;
  localparam real BOLTZMANN   = 1.380649e-23;
  localparam real DECISION_NS = 10.0;  // ckq to latched q

  // PARAMETER FILE
  localparam int KEYS = 27;
  string key_names [KEYS] = '{
    "temp_c", "vref_v", "unit_cap_f", "cint1_f", "cs2_f", "cint2_f",
    "ota1_gain_db", "ota1_fc_hz", "ota1_slew_vps", "ota2_gain_db", "ota2_fc_hz", "ota2_slew_vps",
    "settle1_s", "settle2_s", "alpha_u", "alpha_x1", "alpha_x2",
    "threshold1_v", "threshold2_v", "threshold3_v", "threshold4_v", "threshold5_v", "threshold6_v", "threshold7_v",
    "offset_sigma_v", "unit_sigma", "ota1_noise_vrms"};
  bit key_given [KEYS];

  real temp_c, vref_v;
  real unit_cap_f, cint1_f, cs2_f, cint2_f;
  real ota1_gain_db, ota1_fc_hz, ota1_slew_vps;
  real ota2_gain_db, ota2_fc_hz, ota2_slew_vps;
  real settle1_s, settle2_s;
  real alpha_u, alpha_x1, alpha_x2;
  real threshold_v [1:UNITS];
  real offset_sigma_v, unit_sigma, ota1_noise_vrms;

  // IMPAIRMENT SWITCHES
  bit ratios_on    = 1'b1;  // a1 and a2 from the capacitors
  bit leak_on      = 1'b1;  // finite DC gain
  bit settling_on  = 1'b1;  // crossover and slew rate
  bit summer_on    = 1'b1;  // summer gains and thresholds from the file
  bit offsets_on   = 1'b1;  // random comparator offsets
  bit mismatch_on  = 1'b1;  // random unit capacitor errors
  bit ktc_on       = 1'b1;  // sampling noise
  bit ota_noise_on = 1'b1;  // ota1 input noise
  bit use_dwa      = 1'b1;  // sel from the DWA logic, else sel = q

  // LOOP COEFFICIENTS
  real weight [0:UNITS-1];    // unit k over Cint1, mean of the p and n sides
  real a1, a2;
  real k1, k2;
  real threshold [1:UNITS];   // including the comparator offset
  real pole1, gain1, pole2, gain2;
  real tau1_s, tau2_s;
  real ktc1_v, ktc2_v;        // sampling noise a sample at the inputs of integrators 1 and 2
  real ota1_v;                // ota1 noise a sample at the input

  // LOOP STATE
  real x1, x2;                // integrator outputs
  real u_sampled, u_noise, x1_noise;
  real y;
  real v;                     // delivered feedback level, V
  logic [6:0] dwa_sel;

  // RANDOM STREAMS
  // One splitmix64 stream per source, so that switching one source off leaves the others' draws as they were.
  localparam int OFFSET_STREAM = 0, UNIT_STREAM = 1, KTC_STREAM = 2, OTA_STREAM = 3;
  longint unsigned stream_state [4];

  function automatic real uniform(int stream);
    longint unsigned z;
    stream_state[stream] += 64'h9E3779B97F4A7C15;
    z = stream_state[stream];
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal(int stream);
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform(stream)));
    return radius * $cos(2.0 * PI * uniform(stream));
  endfunction

  // PARAMETER ACCESS
  function automatic bit set_parameter(string key, real value);
    for (int i = 0; i < KEYS; i++) begin
      if (key == key_names[i]) begin
        key_given[i] = 1'b1;
        if (i >= 17 && i <= 23) threshold_v[i - 16] = value;
        else if (i == 0)  temp_c          = value;
        else if (i == 1)  vref_v          = value;
        else if (i == 2)  unit_cap_f      = value;
        else if (i == 3)  cint1_f         = value;
        else if (i == 4)  cs2_f           = value;
        else if (i == 5)  cint2_f         = value;
        else if (i == 6)  ota1_gain_db    = value;
        else if (i == 7)  ota1_fc_hz      = value;
        else if (i == 8)  ota1_slew_vps   = value;
        else if (i == 9)  ota2_gain_db    = value;
        else if (i == 10) ota2_fc_hz      = value;
        else if (i == 11) ota2_slew_vps   = value;
        else if (i == 12) settle1_s       = value;
        else if (i == 13) settle2_s       = value;
        else if (i == 14) alpha_u         = value;
        else if (i == 15) alpha_x1        = value;
        else if (i == 16) alpha_x2        = value;
        else if (i == 24) offset_sigma_v  = value;
        else if (i == 25) unit_sigma      = value;
        else              ota1_noise_vrms = value;
        return 1'b1;
      end
    end
    return 1'b0;
  endfunction

  function automatic bit parameter_given(string key);
    for (int i = 0; i < KEYS; i++)
      if (key == key_names[i]) return key_given[i];
    return 1'b0;
  endfunction

  function automatic string missing_parameter();
    for (int i = 0; i < KEYS; i++)
      if (!key_given[i]) return key_names[i];
    return "";
  endfunction

  function automatic string bad_parameter();
    if (vref_v <= 0.0)                          return "vref_v";
    if (temp_c <= -273.15)                      return "temp_c";
    if (unit_cap_f <= 0.0)                      return "unit_cap_f";
    if (cint1_f <= 0.0)                         return "cint1_f";
    if (cs2_f <= 0.0)                           return "cs2_f";
    if (cint2_f <= 0.0)                         return "cint2_f";
    if (ota1_fc_hz <= 0.0)                      return "ota1_fc_hz";
    if (ota2_fc_hz <= 0.0)                      return "ota2_fc_hz";
    if (ota1_slew_vps <= 0.0)                   return "ota1_slew_vps";
    if (ota2_slew_vps <= 0.0)                   return "ota2_slew_vps";
    if (settle1_s <= 0.0)                       return "settle1_s";
    if (settle2_s <= 0.0)                       return "settle2_s";
    if (alpha_u <= 0.0)                         return "alpha_u";
    if (offset_sigma_v < 0.0)                   return "offset_sigma_v";
    if (unit_sigma < 0.0 || unit_sigma >= 0.1)  return "unit_sigma";
    if (ota1_noise_vrms < 0.0)                  return "ota1_noise_vrms";
    return "";
  endfunction

  // SET-UP
  // Every stream is drawn whatever the switches say, so a seed names the same chip in every run.
  task automatic prepare(int seed);
    real offset [1:UNITS];
    real error_p [0:UNITS-1];
    real error_n [0:UNITS-1];
    real nominal_a1, gain1_vv, gain2_vv, temperature_k, oversampling;

    for (int stream = 0; stream < 4; stream++) stream_state[stream] = {32'(seed), 32'(stream)};
    for (int k = 1; k <= UNITS; k++) offset[k] = offset_sigma_v * normal(OFFSET_STREAM);
    for (int k = 0; k < UNITS; k++) error_p[k] = unit_sigma * normal(UNIT_STREAM);
    for (int k = 0; k < UNITS; k++) error_n[k] = unit_sigma * normal(UNIT_STREAM);

    // Capacitor ratios
    nominal_a1 = ratios_on ? UNITS * unit_cap_f / cint1_f : 1.0;
    a2 = ratios_on ? cs2_f / cint2_f : 2.0;
    a1 = 0.0;
    for (int k = 0; k < UNITS; k++) begin
      weight[k] = nominal_a1 / UNITS * (mismatch_on ? 1.0 + 0.5 * (error_p[k] + error_n[k]) : 1.0);
      a1 += weight[k];
    end

    // Integrator leak
    // Charge balance with a virtual ground at -x/A gives x' = pole x + gain r in, r = Cs/Cint.
    gain1_vv = leak_on ? $pow(10.0, ota1_gain_db / 20.0) : 1.0e300;
    gain2_vv = leak_on ? $pow(10.0, ota2_gain_db / 20.0) : 1.0e300;
    pole1 = (1.0 + 1.0 / gain1_vv) / (1.0 + (1.0 + a1) / gain1_vv);
    gain1 = 1.0 / (1.0 + (1.0 + a1) / gain1_vv);
    pole2 = (1.0 + 1.0 / gain2_vv) / (1.0 + (1.0 + a2) / gain2_vv);
    gain2 = 1.0 / (1.0 + (1.0 + a2) / gain2_vv);

    tau1_s = 1.0 / (2.0 * PI * ota1_fc_hz);
    tau2_s = 1.0 / (2.0 * PI * ota2_fc_hz);

    // Summer and comparators
    k1 = summer_on ? alpha_x1 / alpha_u : 2.0;
    k2 = summer_on ? alpha_x2 / alpha_u : 0.5;
    for (int k = 1; k <= UNITS; k++)
      threshold[k] = (summer_on ? threshold_v[k] : (2 * k - 8) / 7.0 * vref_v) + (offsets_on ? offset[k] : 0.0);

    // Noise
    // kT/C is 4 kT/Cs a sample: both sides, sampled once in each phase. The ota1 figure is in-band,
    // so it is spread white over the Nyquist band.
    temperature_k = temp_c + 273.15;
    oversampling = CLOCK_HZ / (2.0 * BAND_HZ);
    ktc1_v = ktc_on ? $sqrt(4.0 * BOLTZMANN * temperature_k / (UNITS * unit_cap_f)) : 0.0;
    ktc2_v = ktc_on ? $sqrt(4.0 * BOLTZMANN * temperature_k / cs2_f) : 0.0;
    ota1_v = ota_noise_on ? ota1_noise_vrms * $sqrt(oversampling) : 0.0;

    $display("seed = %0d", seed);
    $display("a1 = %.6f", a1);
    $display("a2 = %.6f", a2);
    $display("k1 = %.6f", k1);
    $display("k2 = %.6f", k2);
    $display("pole1 = %.8f", pole1);
    $display("pole2 = %.8f", pole2);
    for (int k = 1; k <= UNITS; k++) $display("threshold%0d_v = %.6f", k, threshold[k]);
    for (int k = 0; k < UNITS; k++) $display("unit%0d_weight = %.8f", k, weight[k]);
    $display("ktc1_v = %.4e", ktc1_v);
    $display("ktc2_v = %.4e", ktc2_v);
    $display("ota1_v = %.4e", ota1_v);
  endtask

  // INTEGRATOR SETTLING
  // Slews while the remaining step exceeds slew*tau, then settles linearly for the rest of the time.
  function automatic real settled(real step, real tau, real slew, real time_s);
    real magnitude, slewing;
    if (!settling_on) return step;
    magnitude = (step < 0.0) ? -step : step;
    if (magnitude <= slew * tau) return step * (1.0 - $exp(-time_s / tau));
    slewing = magnitude / slew - tau;
    if (time_s <= slewing) magnitude = slew * time_s;
    else                   magnitude = magnitude - slew * tau * $exp(-(time_s - slewing) / tau);
    return (step < 0.0) ? -magnitude : magnitude;
  endfunction

  // QUANTIZER, END OF PHASE 1
  // The noise rides on integrator 1's sample only. The feedforward path to the summer has its own
  // sampling noise, which is shaped like the quantization error and is left out.
  always @(negedge clk) begin
    u_sampled = u;
    u_noise = ktc1_v * normal(KTC_STREAM) + ota1_v * normal(OTA_STREAM);
    x1_noise = ktc2_v * normal(KTC_STREAM);

    y = u_sampled + k1 * x1 + k2 * x2;
    q <= #(DECISION_NS) thermometer(y);
  end

  function automatic logic [6:0] thermometer(real level);
    for (int k = 1; k <= UNITS; k++) thermometer[k - 1] = (level > threshold[k]);
  endfunction

  // DATA-WEIGHTED AVERAGING
  dwa dwa_logic (.clk(clk), .rst(rst), .q(q), .sel(dwa_sel));

  assign sel = use_dwa ? dwa_sel : q;

  // INTEGRATORS, END OF PHASE 2
  // The input array is also the DAC, so v is the level that the selected units deliver, and a1 is
  // the sum of the unit weights.
  always @(posedge clk or posedge rst) begin
    real x1_target, x2_target;
    if (rst) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      v = 0.0;
      for (int k = 0; k < UNITS; k++) v += weight[k] * (sel[k] ? vref_v : -vref_v) / a1;
      x1_target = pole1 * x1 + gain1 * a1 * (u_sampled + u_noise - v);
      x2_target = pole2 * x2 + gain2 * a2 * (x1 + x1_noise);
      x1 = x1 + settled(x1_target - x1, tau1_s, ota1_slew_vps, settle1_s);
      x2 = x2 + settled(x2_target - x2, tau2_s, ota2_slew_vps, settle2_s);
    end
  end

endmodule
