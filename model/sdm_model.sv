// ----------------------------------------------------------------------------------------------
// sdm_model.sv  loop of the sdm, one clock one step
// ----------------------------------------------------------------------------------------------
// Both integrators invert, as built (cells/integ1.spice, integ2.spice):
//   y[n]    = sgn(x2[n])                                     TRI = 0  (+ offset, hysteresis)
//   y[n]    = +1 if x2[n] > Tp, -1 if x2[n] < -Tn, else 0    TRI = 1  (the same, each latch)
//   v[n]    = vref y[n];  BIT = (y > 0), ZERO = (y == 0): the zero state gives no DAC charge
//   x1[n+1] = p1 x1[n] - g1 a1 (u[n] + e1[n] - v[n])
//   x2[n+1] = p2 x2[n] - g2 (a2 x1[n] + b2 v[n] + e2[n])
// each step then settled (slew, then e^(-t/tau)) and clipped. Finite gain (design review F8):
//   p = (1 + (1 + cp/Ci)/A0) / (1 + 1/(A0 beta)),  g = 1/(1 + 1/(A0 beta)),
//   beta = Ci/(Ci + sum Cs + cp);  with cp = 0 this is p = (1 + 1/A0)/(1 + (1 + sum Cs/Ci)/A0).
// Noise e1, e2: seeded Gaussian, per clock, referred to each integrator's input. The sigmas are
// estimates from kT/C and from the OTA's .noise with flicker (benches/model_bench.py).
// TRI is read while pd is high only, as the chip's pin.
// Parameters: +params=FILE, lines `name = value`, read at time 0; anything missing stops the run.
`timescale 1ns / 1ps

module sdm_model (
  input  logic clk,
  input  logic pd,
  input  logic tri_i,                  // TRI: three levels
  input  real  u,
  output logic bit_o,
  output logic zero_o,
  output real  x1,
  output real  x2
);

  // ---- parameters (units in the names; V are differential)
  real vref;                          // V, DAC level (VREFP - VREFN)
  real a1, a2, b2;                    // Cs/Ci ratios
  real a0_1_db, a0_2_db;              // OTA DC gain
  real beta_1, beta_2;                // feedback factor in p2
  real tau_1_ns, tau_2_ns;            // closed-loop time constant in p2
  real sr_1_vus, sr_2_vus;            // differential slew rate
  real swing_1, swing_2;              // V, clip level of the output
  real t_settle_ns;                   // p2 time to settle
  real noise_1_uv, noise_2_uv;        // rms per clock at int1's input and int2's input
  real vos_mv;                        // input-referred offset
  real q_offset_mv, q_hyst_mv;        // comparator, at int2's output
  real q_thr_p_mv, q_thr_n_mv;        // TRI = 1 thresholds Tp, Tn (magnitudes), at int2's output
  real seed_r;                        // noise seed

  // ---- derived
  real p1, g1, p2, g2;
  longint unsigned rng;

  localparam int NPAR = 23;
  string names [NPAR] = '{"vref", "a1", "a2", "b2", "a0_1_db", "a0_2_db", "beta_1", "beta_2",
                          "tau_1_ns", "tau_2_ns", "sr_1_vus", "sr_2_vus", "swing_1", "swing_2",
                          "t_settle_ns", "noise_1_uv", "noise_2_uv", "vos_mv", "q_offset_mv",
                          "q_hyst_mv", "q_thr_p_mv", "q_thr_n_mv", "seed"};
  real par [string];

  // ---- parameter file
  function automatic bit is_number(string s);
    int  n = s.len();
    bit  digit = 0, dot = 0, expo = 0;
    if (n == 0) return 0;
    for (int i = 0; i < n; i++) begin
      byte c = s[i];
      if (c >= "0" && c <= "9") digit = 1;
      else if ((c == "+" || c == "-") && (i == 0 || s[i-1] == "e" || s[i-1] == "E")) ;
      else if (c == "." && !dot && !expo) dot = 1;
      else if ((c == "e" || c == "E") && digit && !expo && i < n - 1) expo = 1;
      else return 0;
    end
    return digit;
  endfunction

  function automatic string trim(string s);
    int a = 0, b = s.len() - 1;
    while (a <= b && (s[a] == " " || s[a] == "\t")) a++;
    while (b >= a && (s[b] == " " || s[b] == "\t" || s[b] == "\n" || s[b] == "\r")) b--;
    return (a > b) ? "" : s.substr(a, b);
  endfunction

  task automatic read_params();
    string fname, line, key, val;
    int    fd, eq, lineno = 0;
    if (!$value$plusargs("params=%s", fname))
      $fatal(1, "sdm_model: no parameter file: give +params=FILE");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "sdm_model: cannot open parameter file %s", fname);
    while ($fgets(line, fd) > 0) begin
      lineno++;
      line = trim(line);
      if (line.len() == 0 || line[0] == "#") continue;
      eq = -1;
      for (int i = 0; i < line.len(); i++) if (line[i] == "=" && eq < 0) eq = i;
      if (eq <= 0) $fatal(1, "sdm_model: %s line %0d: not `name = value`: %s", fname, lineno, line);
      key = trim(line.substr(0, eq - 1));
      val = (eq < line.len() - 1) ? trim(line.substr(eq + 1, line.len() - 1)) : "";
      if (!is_number(val))
        $fatal(1, "sdm_model: %s line %0d: value of %s is not a number: '%s'", fname, lineno, key, val);
      par[key] = val.atoreal();
    end
    $fclose(fd);
    foreach (names[i])
      if (!par.exists(names[i])) $fatal(1, "sdm_model: parameter %s missing in %s", names[i], fname);
  endtask

  // ---- seeded Gaussian (xorshift64*, Box-Muller)
  function automatic real uniform();
    rng ^= rng >> 12;
    rng ^= rng << 25;
    rng ^= rng >> 27;
    return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real r1 = uniform(), r2 = uniform();
    return $sqrt(-2.0 * $ln(r1)) * $cos(6.283185307179586 * r2);
  endfunction

  // ---- settling of a step d in time t: slew at sr, then e^(-t/tau) (sr in V/ns)
  function automatic real settle(real d, real tau, real sr, real t);
    real ad = (d < 0.0) ? -d : d;
    real sg = (d < 0.0) ? -1.0 : 1.0;
    real t0;
    if (tau <= 0.0) return d;
    if (ad <= sr * tau) return d * (1.0 - $exp(-t / tau));
    t0 = ad / sr - tau;                                  // end of the slew
    if (t0 >= t) return sg * sr * t;
    return d - sg * sr * tau * $exp(-(t - t0) / tau);
  endfunction

  function automatic real clip(real x, real lim);
    return (x > lim) ? lim : ((x < -lim) ? -lim : x);
  endfunction

  // finite-gain pole and gain of an SC integrator
  function automatic real pole(real a0_db, real beta, real cpr);
    real a0 = 10.0 ** (a0_db / 20.0);
    return (1.0 + (1.0 + cpr) / a0) / (1.0 + 1.0 / (a0 * beta));
  endfunction

  function automatic real gain(real a0_db, real beta);
    real a0 = 10.0 ** (a0_db / 20.0);
    return 1.0 / (1.0 + 1.0 / (a0 * beta));
  endfunction

  initial begin
    read_params();
    vref        = par["vref"];
    a1          = par["a1"];           a2       = par["a2"];        b2 = par["b2"];
    a0_1_db     = par["a0_1_db"];      a0_2_db  = par["a0_2_db"];
    beta_1      = par["beta_1"];       beta_2   = par["beta_2"];
    tau_1_ns    = par["tau_1_ns"];     tau_2_ns = par["tau_2_ns"];
    sr_1_vus    = par["sr_1_vus"];     sr_2_vus = par["sr_2_vus"];
    swing_1     = par["swing_1"];      swing_2  = par["swing_2"];
    t_settle_ns = par["t_settle_ns"];
    noise_1_uv  = par["noise_1_uv"];   noise_2_uv = par["noise_2_uv"];
    vos_mv      = par["vos_mv"];
    q_offset_mv = par["q_offset_mv"];  q_hyst_mv  = par["q_hyst_mv"];
    q_thr_p_mv  = par["q_thr_p_mv"];   q_thr_n_mv = par["q_thr_n_mv"];
    seed_r      = par["seed"];
    if (beta_1 <= 0.0 || beta_2 <= 0.0) $fatal(1, "sdm_model: beta must be positive");
    if (sr_1_vus <= 0.0 || sr_2_vus <= 0.0) $fatal(1, "sdm_model: slew rate must be positive");
    if (q_thr_p_mv + q_thr_n_mv <= q_hyst_mv)
      $fatal(1, "sdm_model: thresholds Tp = %g mV, -Tn = %g mV leave no zero level",
             q_thr_p_mv, -q_thr_n_mv);
    p1  = pole(a0_1_db, beta_1, 1.0 / beta_1 - 1.0 - a1);            // cp/Ci from beta
    g1  = gain(a0_1_db, beta_1);
    p2  = pole(a0_2_db, beta_2, 1.0 / beta_2 - 1.0 - (a2 + b2));
    g2  = gain(a0_2_db, beta_2);
    rng = 64'h9E3779B97F4A7C15 ^ longint'(seed_r);
    x1 = 0.0; x2 = 0.0;
  end

  // ---- one clock: decide on the held x2, then both integrators in p2
  int  y;                                                               // level, -1 / 0 / +1
  bit  tri_q;                                                           // TRI as read under pd
  real v, e1, e2, d1, d2, h, xq;

  assign bit_o  = (y > 0);
  assign zero_o = (y == 0);

  initial y = -1;

  always @(posedge clk) begin
    if (pd) begin
      x1    <= 0.0;
      x2    <= 0.0;
      y      = -1;
      tri_q <= tri_i;
    end else begin
      h   = 0.5e-3 * q_hyst_mv;                                          // each latch's memory
      xq  = x2 + 1e-3 * q_offset_mv;
      if (!tri_q) y = (xq > (y > 0 ? -h : h)) ? 1 : -1;
      else        y = (xq >  1e-3 * q_thr_p_mv - (y > 0 ? h : -h)) ?  1 :
                      (xq < -1e-3 * q_thr_n_mv + (y < 0 ? h : -h)) ? -1 : 0;
      v   = vref * y;
      e1  = 1e-3 * vos_mv + 1e-6 * noise_1_uv * gauss();                 // offset, kT/C, OTA1
      e2  = 1e-6 * noise_2_uv * gauss();                                 // kT/C, OTA2
      d1  = p1 * x1 - g1 * a1 * (u + e1 - v) - x1;                        // int1 step
      d2  = p2 * x2 - g2 * (a2 * x1 + b2 * v + e2) - x2;                  // int2 step
      x1 <= clip(x1 + settle(d1, tau_1_ns, 1e-3 * sr_1_vus, t_settle_ns), swing_1);
      x2 <= clip(x2 + settle(d2, tau_2_ns, 1e-3 * sr_2_vus, t_settle_ns), swing_2);
    end
  end

endmodule
