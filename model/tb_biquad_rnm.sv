module tb_biquad_rnm;
  timeunit 1s;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam real VICM = 0.5;
  localparam real TSTOP = 45e-6;

  // known case, tests/cases/model_known.par: no lag, no shunt conductance, unit followers. Each node's
  // admittance is Y(s) = s Cp + s C / (1 + s r C) and the loop gives Y^2 + G3 Y + G^2 = 0, so
  // Y = lambda = -G3/2 + j sqrt(G^2 - G3^2/4); the ring-down pole is the small root s of
  // Cp r C s^2 + (Cp + C - lambda r C) s - lambda = 0, f0 = |s| / (2 pi), Q = |s| / (-2 Re s):
  // 0.9748 MHz and 10.229, against G / (2 pi C) = 1 MHz and G / G3 = 20
  localparam real G = 62.83185307179586e-6;
  localparam real G3 = 3.141592653589793e-6;
  localparam real C = 10e-12;
  localparam real CP = 0.25e-12;
  localparam real R = 400.0;
  localparam real STEP = 0.1;
  localparam real TSTEP = 1e-6;
  localparam real RING_START = 2e-6;
  localparam real RING_STOP = 14e-6;
  // every capacitance doubled, tests/cases/model_known_2c.par: f0 halves and Q stays
  localparam real RING_STOP_2C = 28e-6;

  // third order, tests/cases/model_k3.par
  localparam real AMP = 2.5e-3;
  localparam real TONE = 1e6;
  localparam real WINDOW = 35e-6;
  localparam real WINDOW_LENGTH = 10e-6;

  // fifth order, tests/cases/model_k5.par: the fold of 1 - 3 K3 v^2 - 5 K5 v^4 lies at 119 mV, beyond the tone
  // noise
  localparam real NOISE_START = 5e-6;

  real vc, vp;
  real step_p, step_n, low_p, low_n, high_p, high_n;
  real known_bpp, known_bpn, known_lpp, known_lpn;
  real double_bpp, double_bpn, double_lpp, double_lpn;
  real low_bpp, low_bpn, low_lpp, low_lpn;
  real high_bpp, high_bpn, high_lpp, high_lpn;
  real low5_bpp, low5_bpn, low5_lpp, low5_lpn;
  real high5_bpp, high5_bpn, high5_lpp, high5_lpn;
  real seed1_bpp, seed1_bpn, seed1_lpp, seed1_lpn;
  real again_bpp, again_bpn, again_lpp, again_lpn;
  real seed2_bpp, seed2_bpn, seed2_lpp, seed2_lpn;
  real quiet;

  int failures;

  biquad_rnm #(.PARAMS("tests/cases/model_known.par"), .NOISE(0)) known (
    .inp(step_p), .inn(step_n), .vc(vc), .vp(vp),
    .bpp(known_bpp), .bpn(known_bpn), .lpp(known_lpp), .lpn(known_lpn));
  biquad_rnm #(.PARAMS("tests/cases/model_known_2c.par"), .NOISE(0)) double (
    .inp(step_p), .inn(step_n), .vc(vc), .vp(vp),
    .bpp(double_bpp), .bpn(double_bpn), .lpp(double_lpp), .lpn(double_lpn));
  biquad_rnm #(.PARAMS("tests/cases/model_k3.par"), .NOISE(0)) low (
    .inp(low_p), .inn(low_n), .vc(vc), .vp(vp),
    .bpp(low_bpp), .bpn(low_bpn), .lpp(low_lpp), .lpn(low_lpn));
  biquad_rnm #(.PARAMS("tests/cases/model_k3.par"), .NOISE(0)) high (
    .inp(high_p), .inn(high_n), .vc(vc), .vp(vp),
    .bpp(high_bpp), .bpn(high_bpn), .lpp(high_lpp), .lpn(high_lpn));
  biquad_rnm #(.PARAMS("tests/cases/model_k5.par"), .NOISE(0)) low5 (
    .inp(low_p), .inn(low_n), .vc(vc), .vp(vp),
    .bpp(low5_bpp), .bpn(low5_bpn), .lpp(low5_lpp), .lpn(low5_lpn));
  biquad_rnm #(.PARAMS("tests/cases/model_k5.par"), .NOISE(0)) high5 (
    .inp(high_p), .inn(high_n), .vc(vc), .vp(vp),
    .bpp(high5_bpp), .bpn(high5_bpn), .lpp(high5_lpp), .lpn(high5_lpn));
  biquad_rnm #(.PARAMS("tests/cases/model_k3.par"), .NOISE(1), .SEED(1)) seed1 (
    .inp(quiet), .inn(quiet), .vc(vc), .vp(vp),
    .bpp(seed1_bpp), .bpn(seed1_bpn), .lpp(seed1_lpp), .lpn(seed1_lpn));
  biquad_rnm #(.PARAMS("tests/cases/model_k3.par"), .NOISE(1), .SEED(1)) again (
    .inp(quiet), .inn(quiet), .vc(vc), .vp(vp),
    .bpp(again_bpp), .bpn(again_bpn), .lpp(again_lpp), .lpn(again_lpn));
  biquad_rnm #(.PARAMS("tests/cases/model_k3.par"), .NOISE(1), .SEED(2)) seed2 (
    .inp(quiet), .inn(quiet), .vc(vc), .vp(vp),
    .bpp(seed2_bpp), .bpn(seed2_bpn), .lpp(seed2_lpp), .lpn(seed2_lpn));

  task automatic check(bit ok, string what);
    if (ok) begin
      $display("PASS %s", what);
    end else begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  function automatic bit finite(real x);
    return x == x && x < 1e3 && x > -1e3;
  endfunction

  function automatic bit finite4(real a, real b, real c, real d);
    return finite(a) && finite(b) && finite(c) && finite(d);
  endfunction

  function automatic real db(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  initial begin
    real dt, t, vin, vbp, previous, peak, crossing, first_crossing, last_crossing, first_peak, last_peak;
    real wd, sigma, f0, q, lr, li, br, bi, dr, di, m, sr, si, nr, ni, den, sre, sim, fd_exact, f0_exact, q_exact;
    real c1_low, s1_low, c3_low, s3_low, c1_high, s1_high, c3_high, s3_high, h1_low, h3_low, h1_high, h3_high;
    real c3_low5, s3_low5, c3_high5, s3_high5, h3_low5, h3_high5;
    real lp_gain, sum2, rms, rise;
    real vbp2, previous2, peak2, crossing2, first_crossing2, last_crossing2, first_peak2, last_peak2, wd2, sigma2, f02, q2;
    int crossings2, peaks2;
    int crossings, peaks, samples, bad, same, differ;
    longint n, last, window_first, window_count;

    failures = 0;
    vc = 0.8;
    vp = 1.0;
    quiet = VICM;
    step_p = VICM;
    step_n = VICM;
    low_p = VICM;
    low_n = VICM;
    high_p = VICM;
    high_n = VICM;
    crossings = 0;
    crossings2 = 0;
    peaks2 = 0;
    peak2 = 0.0;
    previous2 = 0.0;
    first_crossing2 = 0.0;
    last_crossing2 = 0.0;
    first_peak2 = 0.0;
    last_peak2 = 0.0;
    peaks = 0;
    peak = 0.0;
    previous = 0.0;
    first_crossing = 0.0;
    last_crossing = 0.0;
    first_peak = 0.0;
    last_peak = 0.0;
    c1_low = 0.0;
    c3_low5 = 0.0;
    s3_low5 = 0.0;
    c3_high5 = 0.0;
    s3_high5 = 0.0;
    s1_low = 0.0;
    c3_low = 0.0;
    s3_low = 0.0;
    c1_high = 0.0;
    s1_high = 0.0;
    c3_high = 0.0;
    s3_high = 0.0;
    sum2 = 0.0;
    samples = 0;
    bad = 0;
    same = 0;
    differ = 0;

    wait (known.ready && double.ready && low.ready && high.ready && seed1.ready && again.ready && seed2.ready);
    dt = known.dt;
    last = longint'(TSTOP / dt);
    window_first = longint'(WINDOW / dt);
    window_count = longint'(WINDOW_LENGTH / dt);

    // inputs change half a step before the models step
    #(0.5 * dt);
    for (n = 0; n <= last; n++) begin
      t = n * dt;

      // every output finite from time 0
      if (!(finite4(known_bpp, known_bpn, known_lpp, known_lpn) && finite4(low_bpp, low_bpn, low_lpp, low_lpn) &&
            finite4(high_bpp, high_bpn, high_lpp, high_lpn) && finite4(seed1_bpp, seed1_bpn, seed1_lpp, seed1_lpn) &&
            finite4(again_bpp, again_bpn, again_lpp, again_lpn) && finite4(seed2_bpp, seed2_bpn, seed2_lpp, seed2_lpn) &&
            finite4(low5_bpp, low5_bpn, low5_lpp, low5_lpn) && finite4(high5_bpp, high5_bpn, high5_lpp, high5_lpn) &&
            finite4(double_bpp, double_bpn, double_lpp, double_lpn))) begin
        if (bad == 0) $display("first output that is not finite at t = %e", t);
        bad++;
      end
      if (n < 2) $display("t = %e: known bpp %e bpn %e lpp %e lpn %e, seed1 bpp %e lpp %e",
                          t, known_bpp, known_bpn, known_lpp, known_lpn, seed1_bpp, seed1_lpp);
      if (n == 0) check(known_bpp == 1.1 && known_bpn == 1.1 && known_lpp == 1.1 && known_lpn == 1.1,
                        "reset: outputs at vocm at time 0");

      // ring-down: zero crossings and the peak of each half cycle between them
      vbp = known_bpp - known_bpn;
      if (t > RING_START && t < RING_STOP) begin
        if ((previous < 0.0) != (vbp < 0.0)) begin
          crossing = t - dt + dt * previous / (previous - vbp);
          if (crossings == 0) begin
            first_crossing = crossing;
          end else begin
            if (peaks == 0) first_peak = peak;
            last_peak = peak;
            peaks++;
          end
          last_crossing = crossing;
          crossings++;
          peak = 0.0;
        end
        if ((vbp < 0.0 ? -vbp : vbp) > peak) peak = (vbp < 0.0 ? -vbp : vbp);
      end
      previous = vbp;

      // the same for the doubled capacitances, over twice the time
      vbp2 = double_bpp - double_bpn;
      if (t > RING_START && t < RING_STOP_2C) begin
        if ((previous2 < 0.0) != (vbp2 < 0.0)) begin
          crossing2 = t - dt + dt * previous2 / (previous2 - vbp2);
          if (crossings2 == 0) begin
            first_crossing2 = crossing2;
          end else begin
            if (peaks2 == 0) first_peak2 = peak2;
            last_peak2 = peak2;
            peaks2++;
          end
          last_crossing2 = crossing2;
          crossings2++;
          peak2 = 0.0;
        end
        if ((vbp2 < 0.0 ? -vbp2 : vbp2) > peak2) peak2 = (vbp2 < 0.0 ? -vbp2 : vbp2);
      end
      previous2 = vbp2;

      // fundamental and third harmonic over whole periods
      if (n >= window_first && n < window_first + window_count) begin
        c1_low += (low_bpp - low_bpn) * $cos(2.0 * PI * TONE * t);
        s1_low += (low_bpp - low_bpn) * $sin(2.0 * PI * TONE * t);
        c3_low += (low_bpp - low_bpn) * $cos(6.0 * PI * TONE * t);
        s3_low += (low_bpp - low_bpn) * $sin(6.0 * PI * TONE * t);
        c1_high += (high_bpp - high_bpn) * $cos(2.0 * PI * TONE * t);
        s1_high += (high_bpp - high_bpn) * $sin(2.0 * PI * TONE * t);
        c3_high += (high_bpp - high_bpn) * $cos(6.0 * PI * TONE * t);
        s3_high += (high_bpp - high_bpn) * $sin(6.0 * PI * TONE * t);
        c3_low5 += (low5_bpp - low5_bpn) * $cos(6.0 * PI * TONE * t);
        s3_low5 += (low5_bpp - low5_bpn) * $sin(6.0 * PI * TONE * t);
        c3_high5 += (high5_bpp - high5_bpn) * $cos(6.0 * PI * TONE * t);
        s3_high5 += (high5_bpp - high5_bpn) * $sin(6.0 * PI * TONE * t);
      end

      // seeded noise
      if (n >= 1 && n <= 100) begin
        if (seed1_bpp != again_bpp || seed1_bpn != again_bpn || seed1_lpp != again_lpp || seed1_lpn != again_lpn) same++;
        if (seed1_bpp != seed2_bpp || seed1_lpp != seed2_lpp) differ++;
      end
      if (t >= NOISE_START) begin
        sum2 += (seed1_bpp - seed1_bpn) * (seed1_bpp - seed1_bpn);
        samples++;
      end

      // inputs at the next step
      t = (n + 1) * dt;
      vin = (t >= TSTEP - 0.5 * dt) ? STEP : 0.0;
      step_p = VICM + 0.5 * vin;
      step_n = VICM - 0.5 * vin;
      vin = AMP * $sin(2.0 * PI * TONE * t);
      low_p = VICM + 0.5 * vin;
      low_n = VICM - 0.5 * vin;
      high_p = VICM + vin;
      high_n = VICM - vin;
      if (n < last) #(dt);
    end

    check(bad == 0, $sformatf("outputs finite at every step (%0d steps not)", bad));

    // ring-down against the exact pole
    lr = -0.5 * G3;
    li = $sqrt(G * G - 0.25 * G3 * G3);
    br = CP + C - lr * R * C;
    bi = -li * R * C;
    dr = br * br - bi * bi + 4.0 * CP * R * C * lr;
    di = 2.0 * br * bi + 4.0 * CP * R * C * li;
    m = $sqrt(dr * dr + di * di);
    sr = $sqrt(0.5 * (m + dr));
    si = (di < 0.0 ? -1.0 : 1.0) * $sqrt(0.5 * (m - dr));
    nr = br + sr;
    ni = bi + si;
    den = nr * nr + ni * ni;
    sre = 2.0 * (lr * nr + li * ni) / den;
    sim = 2.0 * (li * nr - lr * ni) / den;
    fd_exact = sim / (2.0 * PI);
    f0_exact = $sqrt(sre * sre + sim * sim) / (2.0 * PI);
    q_exact = $sqrt(sre * sre + sim * sim) / (-2.0 * sre);

    wd = PI * (crossings - 1) / (last_crossing - first_crossing);
    sigma = $ln(last_peak / first_peak) / ((peaks - 1) * PI / wd);
    f0 = $sqrt(wd * wd + sigma * sigma) / (2.0 * PI);
    q = $sqrt(wd * wd + sigma * sigma) / (-2.0 * sigma);
    $display("ring-down: %0d crossings, %0d half-cycle peaks", crossings, peaks);
    $display("ring-down: crossing frequency %.7e Hz, exact %.7e Hz, error %.5f %%", wd / (2.0 * PI), fd_exact,
             100.0 * (wd / (2.0 * PI) / fd_exact - 1.0));
    $display("ring-down: f0 %.7e Hz, exact %.7e Hz (G/(2 pi C) %.7e Hz), error %.5f %%", f0, f0_exact,
             G / (2.0 * PI * C), 100.0 * (f0 / f0_exact - 1.0));
    $display("ring-down: Q %.6f, exact %.6f, error %.5f %%", q, q_exact, 100.0 * (q / q_exact - 1.0));
    check(crossings >= 20 && peaks >= 19, "ring-down: enough zero crossings");
    check(wd / (2.0 * PI) < fd_exact * 1.001 && wd / (2.0 * PI) > fd_exact * 0.999, "ring-down: frequency within 0.1 %");
    check(f0 < f0_exact * 1.001 && f0 > f0_exact * 0.999, "ring-down: f0 within 0.1 %");
    check(q < q_exact * 1.001 && q > q_exact * 0.999, "ring-down: Q within 0.1 %");

    wd2 = PI * (crossings2 - 1) / (last_crossing2 - first_crossing2);
    sigma2 = $ln(last_peak2 / first_peak2) / ((peaks2 - 1) * PI / wd2);
    f02 = $sqrt(wd2 * wd2 + sigma2 * sigma2) / (2.0 * PI);
    q2 = $sqrt(wd2 * wd2 + sigma2 * sigma2) / (-2.0 * sigma2);
    $display("doubled c: %0d crossings, f0 %.7e Hz, %.6f of the known case's, Q %.6f", crossings2, f02, f02 / f0, q2);
    check(crossings2 >= 20 && f02 / f0 < 0.5005 && f02 / f0 > 0.4995, "doubled c: f0 halves within 0.1 %");
    check(q2 < q * 1.001 && q2 > q * 0.999, "doubled c: Q unchanged within 0.1 %");
    lp_gain = (known_lpp - known_lpn) / STEP;
    $display("step: lp settles to %.6f of the step", lp_gain);
    check(lp_gain < 1.005 && lp_gain > 0.995, "step: lp settles to +1 times the step within 0.5 %");

    // a third-order term: the third harmonic rises 8 times when the tone doubles
    h1_low = 2.0 / window_count * $sqrt(c1_low * c1_low + s1_low * s1_low);
    h3_low = 2.0 / window_count * $sqrt(c3_low * c3_low + s3_low * s3_low);
    h1_high = 2.0 / window_count * $sqrt(c1_high * c1_high + s1_high * s1_high);
    h3_high = 2.0 / window_count * $sqrt(c3_high * c3_high + s3_high * s3_high);
    rise = db(h3_high / h3_low);
    $display("k3: input %.1f mV: bp fundamental %.4e V, third %.4e V (%.2f dBc)", 1e3 * AMP, h1_low, h3_low, db(h3_low / h1_low));
    $display("k3: input %.1f mV: bp fundamental %.4e V, third %.4e V (%.2f dBc)", 2e3 * AMP, h1_high, h3_high, db(h3_high / h1_high));
    $display("k3: third harmonic rises %.2f dB, third order %.2f dB", rise, db(8.0));
    check(h3_low > 0.0 && rise > db(8.0) - 1.0 && rise < db(8.0) + 1.0, "k3: third harmonic rises 18.1 dB +- 1 dB");

    // a fifth-order term alone: its third harmonic rises 32 times when the tone doubles
    h3_low5 = 2.0 / window_count * $sqrt(c3_low5 * c3_low5 + s3_low5 * s3_low5);
    h3_high5 = 2.0 / window_count * $sqrt(c3_high5 * c3_high5 + s3_high5 * s3_high5);
    rise = db(h3_high5 / h3_low5);
    $display("k5: third harmonic %.4e V at %.1f mV, %.4e V at %.1f mV: rises %.2f dB, fifth order %.2f dB", h3_low5,
             1e3 * AMP, h3_high5, 2e3 * AMP, rise, db(32.0));
    check(h3_low5 > 0.0 && rise > db(32.0) - 1.0 && rise < db(32.0) + 1.0, "k5: third harmonic rises 30.1 dB +- 1 dB");

    // seeded noise
    rms = $sqrt(sum2 / samples);
    $display("noise: %0d of the first 100 samples differ at one seed, %0d between seeds; bp rms %.4e V", same, differ, rms);
    check(same == 0, "noise: same seed, same first 100 samples");
    check(differ > 0, "noise: another seed differs");
    check(finite(rms) && rms > 0.0, "noise: bp rms finite and nonzero");

    if (failures == 0) begin
      $display("model-test: PASS");
      $finish;
    end else begin
      $display("model-test: FAIL (%0d)", failures);
      $fatal(1, "model-test failed");
    end
  end
endmodule
