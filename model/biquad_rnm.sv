module biquad_rnm #(
  parameter real DT = 1e-9,
  parameter string PARAMS = "",
  parameter int NOISE = -1,
  parameter int SEED = -1,
  parameter int HOLD = -1
) (
  input  real inp,
  input  real inn,
  input  real vc,
  input  real vp,
  output real bpp,
  output real bpn,
  output real lpp,
  output real lpn
);
  timeunit 1s;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam real LN10 = 2.30258509299404568402;

  // tables
  localparam int BIAS = 0;
  localparam int OTA = 1;
  localparam int DAMP = 2;
  localparam int MP = 3;
  localparam int OINT = 4;
  localparam int OOUT = 5;
  localparam int TABLES = 6;
  localparam int ROWS = 256;
  localparam int COLS = 12;

  // columns of ota and damp
  localparam int COL_G = 1;
  localparam int COL_TAU = 2;
  localparam int COL_K3 = 3;
  localparam int COL_KT = 4;
  localparam int COL_GO = 5;
  localparam int COL_IMAX = 6;
  localparam int COL_SW = 7;
  localparam int COL_FC = 8;
  localparam int COL_CO = 9;
  localparam int COL_CI = 10;
  localparam int COL_K5 = 11;

  // otas and nodes
  localparam int GMI = 0;
  localparam int GM1 = 1;
  localparam int GM2 = 2;
  localparam int GM3 = 3;
  localparam int BP = 0;
  localparam int LP = 1;

  // flicker poles, one a decade from 1 kHz to 100 MHz
  localparam int POLES = 6;
  localparam real POLE_LOW = 1e3;

  real dt;
  bit noise_on;
  int hold;
  int held;
  bit ready;

  // parameter file
  localparam int SCALARS = 9;
  string path;
  real c, cp_bp, cp_lp, gx_bp, gx_lp, sf_gain, sf_tau, sf_noise, vocm;
  real scalar [SCALARS];
  bit seen [SCALARS];
  real tab [TABLES][ROWS][COLS];
  int rows [TABLES];

  // operating point
  bit point_valid;
  real vc_point, vp_point;
  real ib, r;
  real g [4];
  real tau [4];
  real k3 [4];
  real k5 [4];
  real kt [4];
  real go [4];
  real imax [4];
  real sw [4];
  real fc [4];
  real co [4];
  real ci [4];
  real vfold [4];
  real cp [2];
  real gsh [2];
  real gc [2];
  real kc [2];
  real ynode [2];

  // state
  real u [4];
  real ilag [4];
  real s [4];
  real v [2];
  real v_prev [2];
  real vcap [2];
  real y [2];

  // noise
  logic [63:0] rng;
  bit spare_valid;
  real spare;
  real decay [POLES];
  real drive [POLES];
  real z [4][POLES];
  real noise [4];
  real sf_n [2];

  // index arguments use only their low bits
  // verilator lint_off UNUSEDSIGNAL
  function automatic real lookup(int t, int col, real x);
    int n;
    real f;
    n = rows[t];
    if (x <= tab[t][0][0]) return tab[t][0][col];
    if (x >= tab[t][n - 1][0]) return tab[t][n - 1][col];
    for (int k = 1; k < n; k++) begin
      if (x <= tab[t][k][0]) begin
        f = (x - tab[t][k - 1][0]) / (tab[t][k][0] - tab[t][k - 1][0]);
        return tab[t][k - 1][col] + f * (tab[t][k][col] - tab[t][k - 1][col]);
      end
    end
    return tab[t][n - 1][col];
  endfunction

  // the smallest v > 0 where d/dv [v (1 - K3 v^2 - K5 v^4)] = 0, that is 5 K5 sq^2 + 3 K3 sq - 1 = 0 in sq = v^2;
  // 1e30 where the slope never turns
  function automatic real fold(real a3, real a5);
    real d, r1, r2, sq;
    sq = 1e60;
    if (a5 == 0.0) begin
      if (a3 > 0.0) sq = 1.0 / (3.0 * a3);
    end else begin
      d = 9.0 * a3 * a3 + 20.0 * a5;
      if (d >= 0.0) begin
        r1 = (-3.0 * a3 + $sqrt(d)) / (10.0 * a5);
        r2 = (-3.0 * a3 - $sqrt(d)) / (10.0 * a5);
        if (r1 > 0.0 && r1 < sq) sq = r1;
        if (r2 > 0.0 && r2 < sq) sq = r2;
      end
    end
    return (sq < 1e59) ? $sqrt(sq) : 1e30;
  endfunction

  // static ota current: i = G v (1 - K3 v^2 - K5 v^4), clamped at IMAX
  function automatic real static_current(int k, real x);
    real xk, i;
    xk = x;
    if (xk > vfold[k]) xk = vfold[k];
    if (xk < -vfold[k]) xk = -vfold[k];
    i = g[k] * xk * (1.0 - k3[k] * xk * xk - k5[k] * xk * xk * xk * xk);
    if (i > imax[k]) i = imax[k];
    if (i < -imax[k]) i = -imax[k];
    return i;
  endfunction

  // xorshift64 and box-muller
  function automatic real uniform();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 7);
    rng = rng ^ (rng << 17);
    return (real'(rng[63:11]) + 1.0) * 1.1102230246251565e-16;
  endfunction

  function automatic real gauss();
    real a, b, m;
    if (spare_valid) begin
      spare_valid = 0;
      return spare;
    end
    a = uniform();
    b = uniform();
    m = $sqrt(-2.0 * $ln(a));
    spare = m * $sin(2.0 * PI * b);
    spare_valid = 1;
    return m * $cos(2.0 * PI * b);
  endfunction

  function automatic logic [63:0] splitmix(logic [63:0] x);
    logic [63:0] w;
    w = x + 64'h9e3779b97f4a7c15;
    w = (w ^ (w >> 30)) * 64'hbf58476d1ce4e5b9;
    w = (w ^ (w >> 27)) * 64'h94d049bb133111eb;
    return w ^ (w >> 31);
  endfunction

  // ota output current noise: white SW, flicker SW FC / f from a sum of lorentzians whose states each
  // hold a variance of ln(10) per unit of SW FC; drawn once a hold of `hold` steps and held over it
  function automatic real ota_noise(int k);
    real f;
    f = 0.0;
    for (int j = 0; j < POLES; j++) begin
      z[k][j] = decay[j] * z[k][j] + drive[j] * gauss();
      f += z[k][j];
    end
    return $sqrt(sw[k] / (2.0 * hold * dt)) * gauss() + $sqrt(sw[k] * fc[k] * LN10) * f;
  endfunction

  function automatic real white(real density);
    return $sqrt(density / (2.0 * hold * dt)) * gauss();
  endfunction

  // a decimal number, as C reads it, and nothing else
  function automatic bit is_number(string w);
    int i, n, digits, exponent_digits;
    n = w.len();
    i = 0;
    digits = 0;
    if (n > 0 && (w[0] == "+" || w[0] == "-")) i++;
    while (i < n && is_digit(w[i])) begin
      i++;
      digits++;
    end
    if (i < n && w[i] == ".") begin
      i++;
      while (i < n && is_digit(w[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < n && (w[i] == "e" || w[i] == "E")) begin
      i++;
      if (i < n && (w[i] == "+" || w[i] == "-")) i++;
      exponent_digits = 0;
      while (i < n && is_digit(w[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == n;
  endfunction

  function automatic real magnitude(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic bit is_digit(byte b);
    return b >= "0" && b <= "9";
  endfunction

  function automatic bit is_space(byte b);
    return b == " " || b == "\t" || b == "\n" || b == "\r";
  endfunction

  task automatic load(string file);
    int fd, line_number, ncol, n, i, j, t, slot, width;
    string line, word, key;
    real x [COLS];
    real value;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "biquad_rnm: %s: cannot open", file);
    for (int k = 0; k < SCALARS; k++) seen[k] = 0;
    for (int k = 0; k < TABLES; k++) rows[k] = 0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;

      // split into a key and numbers
      n = line.len();
      i = 0;
      ncol = -1;
      key = "";
      while (i < n) begin
        if (is_space(line[i])) begin
          i++;
        end else begin
          j = i;
          while (j < n && !is_space(line[j])) j++;
          word = line.substr(i, j - 1);
          if (ncol < 0) begin
            key = word;
            if (line[i] == "#") break;
          end else begin
            if (ncol >= COLS) $fatal(1, "biquad_rnm: %s:%0d: too many numbers", file, line_number);
            if (!is_number(word)) $fatal(1, "biquad_rnm: %s:%0d: unreadable number '%s'", file, line_number, word);
            value = word.atoreal();
            if (value != value || value > 1e300 || value < -1e300)
              $fatal(1, "biquad_rnm: %s:%0d: number out of range '%s'", file, line_number, word);
            x[ncol] = value;
          end
          ncol++;
          i = j;
        end
      end
      if (ncol < 0 || (key.len() > 0 && key[0] == "#")) continue;

      slot = -1;
      for (int k = 0; k < SCALARS; k++)
        if (key == scalar_name(k)) slot = k;
      t = -1;
      if (key == "bias") t = BIAS;
      else if (key == "ota") t = OTA;
      else if (key == "damp") t = DAMP;
      else if (key == "mp") t = MP;
      else if (key == "oint") t = OINT;
      else if (key == "oout") t = OOUT;
      else if (slot < 0) $fatal(1, "biquad_rnm: %s:%0d: unknown key '%s'", file, line_number, key);
      width = (t == OTA || t == DAMP || t == OINT) ? COLS : (t == OOUT) ? 3 : (t >= 0) ? 2 : 1;
      if (ncol != width)
        $fatal(1, "biquad_rnm: %s:%0d: '%s' takes %0d numbers, not %0d", file, line_number, key, width, ncol);

      // scalars
      if (slot >= 0) begin
        if (seen[slot]) $fatal(1, "biquad_rnm: %s:%0d: '%s' given twice", file, line_number, key);
        seen[slot] = 1;
        scalar[slot] = x[0];
      end

      // table rows
      if (t >= 0) begin
        if (rows[t] >= ROWS) $fatal(1, "biquad_rnm: %s:%0d: more than %0d rows of '%s'", file, line_number, ROWS, key);
        if (rows[t] > 0 && !(x[0] > tab[t][rows[t] - 1][0]))
          $fatal(1, "biquad_rnm: %s:%0d: '%s' rows not ascending in the first column", file, line_number, key);
        for (int k = 0; k < width; k++) tab[t][rows[t]][k] = x[k];
        rows[t]++;
      end
    end
    $fclose(fd);

    // what must be there
    for (int k = 0; k < SCALARS; k++)
      if (!seen[k]) $fatal(1, "biquad_rnm: %s: '%s' is missing", file, scalar_name(k));
    check_table(file, BIAS, "bias");
    check_table(file, OTA, "ota");
    check_table(file, DAMP, "damp");
    check_table(file, MP, "mp");
    check_table(file, OINT, "oint");
    check_table(file, OOUT, "oout");
    for (int k = 1; k < rows[OOUT]; k++)
      if (magnitude((tab[OOUT][k][0] - tab[OOUT][k - 1][0]) - (tab[OOUT][1][0] - tab[OOUT][0][0])) >
          1e-6 * (tab[OOUT][1][0] - tab[OOUT][0][0]))
        $fatal(1, "biquad_rnm: %s: 'oout' rows are not evenly spaced", file);
    c = scalar[0];
    cp_bp = scalar[1];
    cp_lp = scalar[2];
    gx_bp = scalar[3];
    gx_lp = scalar[4];
    sf_gain = scalar[5];
    sf_tau = scalar[6];
    sf_noise = scalar[7];
    vocm = scalar[8];

    // values the equations cannot take
    if (!(c > 0.0)) $fatal(1, "biquad_rnm: %s: c must be positive", file);
    if (!(cp_bp > 0.0 && cp_lp > 0.0)) $fatal(1, "biquad_rnm: %s: cp_bp and cp_lp must be positive", file);
    if (sf_tau < 0.0 || sf_noise < 0.0) $fatal(1, "biquad_rnm: %s: sf_tau and sf_noise must not be negative", file);
    for (int k = 0; k < rows[MP]; k++)
      if (tab[MP][k][1] < 0.0) $fatal(1, "biquad_rnm: %s: mp R must not be negative", file);
    for (t = OTA; t <= OINT; t++)
      if (t != MP)
        for (int k = 0; k < rows[t]; k++)
          if (tab[t][k][COL_TAU] < 0.0 || tab[t][k][COL_GO] < 0.0 || !(tab[t][k][COL_IMAX] > 0.0) ||
              tab[t][k][COL_SW] < 0.0 || tab[t][k][COL_FC] < 0.0 || tab[t][k][COL_CO] < 0.0 || tab[t][k][COL_CI] < 0.0)
            $fatal(1, "biquad_rnm: %s: %s row %0d: TAU, GO, SW, FC, CO, CI must not be negative, IMAX must be positive",
                   file, (t == OTA) ? "ota" : (t == DAMP) ? "damp" : "oint", k + 1);
  endtask

  function automatic string scalar_name(int slot);
    if (slot == 0) return "c";
    if (slot == 1) return "cp_bp";
    if (slot == 2) return "cp_lp";
    if (slot == 3) return "gx_bp";
    if (slot == 4) return "gx_lp";
    if (slot == 5) return "sf_gain";
    if (slot == 6) return "sf_tau";
    if (slot == 7) return "sf_noise";
    return "vocm";
  endfunction

  task automatic check_table(string file, int t, string key);
    if (rows[t] < 2) $fatal(1, "biquad_rnm: %s: table '%s' has %0d rows, needs 2 or more", file, key, rows[t]);
  endtask

  // verilator lint_on UNUSEDSIGNAL

  // output current beyond its linear part, on the uniform grid of oout: column 1 ota, column 2 ota_damp
  // verilator lint_off UNUSEDSIGNAL
  function automatic real beyond(int col, real x);
    int n, k;
    real h, f;
    n = rows[OOUT];
    if (x <= tab[OOUT][0][0]) return tab[OOUT][0][col];
    if (x >= tab[OOUT][n - 1][0]) return tab[OOUT][n - 1][col];
    h = (tab[OOUT][n - 1][0] - tab[OOUT][0][0]) / (n - 1);
    k = int'($floor((x - tab[OOUT][0][0]) / h));
    if (k > n - 2) k = n - 2;
    f = (x - tab[OOUT][k][0]) / h;
    return tab[OOUT][k][col] + f * (tab[OOUT][k + 1][col] - tab[OOUT][k][col]);
  endfunction
  // verilator lint_on UNUSEDSIGNAL

  // interpolated elements at the present vc and vp
  task automatic set_point();
    int t;
    ib = lookup(BIAS, 1, vc);
    // gm_i is the cell ota, gm1 and gm2 the ota inside the drawn integrator, gm3 the cell ota_damp
    for (int k = 0; k < 4; k++) begin
      t = (k == GM3) ? DAMP : (k == GMI) ? OTA : OINT;
      g[k] = lookup(t, COL_G, ib);
      tau[k] = lookup(t, COL_TAU, ib);
      k3[k] = lookup(t, COL_K3, ib);
      k5[k] = lookup(t, COL_K5, ib);
      kt[k] = lookup(t, COL_KT, ib);
      go[k] = lookup(t, COL_GO, ib);
      imax[k] = lookup(t, COL_IMAX, ib);
      sw[k] = lookup(t, COL_SW, ib);
      fc[k] = lookup(t, COL_FC, ib);
      co[k] = lookup(t, COL_CO, ib);
      ci[k] = lookup(t, COL_CI, ib);

      // past its first extremum the polynomial folds back and would turn the loop's sign: it is held there
      vfold[k] = fold(k3[k], k5[k]);
    end
    r = lookup(MP, 1, vp);

    // trapezoidal rule on each node, v' and v at the ends of the step, n the noise held over it:
    // (2 Cp/dt + g + gc) v' = i' + i + 2 n + (2 Cp/dt - g - gc) v + 2 gc vcap, gc = 2 C / (dt + 2 r C)
    // the series r and C, and vcap' = (v' + v + (kc - 1) vcap) / (kc + 1), kc = 2 r C / dt
    // bp: the outputs of gm_i, gm1 and gm3 and the inputs of gm2 and gm3; lp: gm2's output and gm1's input
    cp[BP] = cp_bp + co[GMI] + co[GM1] + co[GM3] + ci[GM2] + ci[GM3];
    cp[LP] = cp_lp + co[GM2] + ci[GM1];
    gsh[BP] = go[GMI] + go[GM1] + go[GM3] + gx_bp;
    gsh[LP] = go[GM2] + gx_lp;
    for (int n = 0; n < 2; n++) begin
      kc[n] = 2.0 * r * c / dt;
      gc[n] = 2.0 * c / (dt + 2.0 * r * c);
      ynode[n] = 2.0 * cp[n] / dt + gsh[n] + gc[n];
    end
    vc_point = vc;
    vp_point = vp;
    point_valid = 1;
  endtask

  // one step of dt, from the inputs at the end of the step
  task automatic step();
    real vin, taum, a, b, m, det, rbp, rlp, vbp, vlp, fa, fb;
    real p [4];
    real q [4];
    real unew [4];
    real ybp, ylp, obp, olp;

    vin = inp - inn;
    if (!point_valid || vc != vc_point || vp != vp_point) set_point();

    // ota inputs at the end of the step: the loop's are predicted
    unew[GMI] = vin;
    unew[GM1] = 2.0 * v[LP] - v_prev[LP];
    unew[GM2] = 2.0 * v[BP] - v_prev[BP];
    unew[GM3] = unew[GM2];

    // lagged ota currents, linear in their inputs: i = p + q u
    for (int k = 0; k < 4; k++) begin
      m = 0.5 * (unew[k] + u[k]);
      taum = tau[k] * (1.0 + kt[k] * m * m);
      if (taum > 0.0) begin
        a = (2.0 * taum - dt) / (2.0 * taum + dt);
        b = dt / (2.0 * taum + dt);
        p[k] = a * ilag[k] + b * (s[k] + static_current(k, unew[k]) - g[k] * unew[k]);
        q[k] = b * g[k];
      end else begin
        p[k] = static_current(k, unew[k]) - g[k] * unew[k];
        q[k] = g[k];
      end
    end

    // noise, drawn at the start of each hold
    if (held == 0) begin
      for (int k = 0; k < 4; k++) noise[k] = noise_on ? ota_noise(k) : 0.0;
      for (int n = 0; n < 2; n++) sf_n[n] = noise_on ? white(sf_noise) : 0.0;
    end
    held = (held + 1) % hold;

    // the output currents beyond their linear part, at both ends of the step: bp holds the outputs of gm_i
    // and gm1 (ota) and gm3 (ota_damp), lp that of gm2
    obp = 2.0 * beyond(1, unew[GM2]) + beyond(2, unew[GM2]) + 2.0 * beyond(1, v[BP]) + beyond(2, v[BP]);
    olp = beyond(1, unew[GM1]) + beyond(1, v[LP]);

    // the two nodes: bp = i_gmi(vin) - i_gm1(v_lp) - i_gm3(v_bp), lp = i_gm2(v_bp)
    rbp = p[GMI] + q[GMI] * vin - p[GM1] - p[GM3]
        + ilag[GMI] - ilag[GM1] - ilag[GM3] + 2.0 * (noise[GMI] + noise[GM1] + noise[GM3]) + obp
        + (2.0 * cp[BP] / dt - gsh[BP] - gc[BP]) * v[BP] + 2.0 * gc[BP] * vcap[BP];
    rlp = p[GM2]
        + ilag[GM2] + 2.0 * noise[GM2] + olp
        + (2.0 * cp[LP] / dt - gsh[LP] - gc[LP]) * v[LP] + 2.0 * gc[LP] * vcap[LP];
    det = (ynode[BP] + q[GM3]) * ynode[LP] + q[GM1] * q[GM2];
    vbp = (rbp * ynode[LP] - q[GM1] * rlp) / det;
    vlp = ((ynode[BP] + q[GM3]) * rlp + q[GM2] * rbp) / det;

    // followers
    if (sf_tau > 0.0) begin
      fa = (2.0 * sf_tau - dt) / (2.0 * sf_tau + dt);
      fb = dt / (2.0 * sf_tau + dt);
      y[BP] = fa * y[BP] + fb * sf_gain * (vbp + v[BP]);
      y[LP] = fa * y[LP] + fb * sf_gain * (vlp + v[LP]);
    end else begin
      y[BP] = sf_gain * vbp;
      y[LP] = sf_gain * vlp;
    end

    // new state
    vcap[BP] = (vbp + v[BP] + (kc[BP] - 1.0) * vcap[BP]) / (kc[BP] + 1.0);
    vcap[LP] = (vlp + v[LP] + (kc[LP] - 1.0) * vcap[LP]) / (kc[LP] + 1.0);
    v_prev[BP] = v[BP];
    v_prev[LP] = v[LP];
    v[BP] = vbp;
    v[LP] = vlp;
    unew[GM1] = vlp;
    unew[GM2] = vbp;
    unew[GM3] = vbp;
    for (int k = 0; k < 4; k++) begin
      ilag[k] = p[k] + q[k] * unew[k];
      s[k] = static_current(k, unew[k]);
      u[k] = unew[k];
    end

    // outputs, with the followers' noise
    ybp = y[BP] + sf_n[BP];
    ylp = y[LP] + sf_n[LP];
    bpp = vocm + 0.5 * ybp;
    bpn = vocm - 0.5 * ybp;
    lpp = vocm + 0.5 * ylp;
    lpn = vocm - 0.5 * ylp;
  endtask

  initial begin
    int seed, flag;
    real x;

    dt = DT;
    if ($value$plusargs("dt=%f", x)) dt = x;
    if (!(dt > 0.0)) $fatal(1, "biquad_rnm: dt must be positive");
    path = PARAMS;
    if (path == "" && !$value$plusargs("params=%s", path)) $fatal(1, "biquad_rnm: no parameter file (+params=PATH)");
    flag = NOISE;
    if (flag < 0 && !$value$plusargs("noise=%d", flag)) flag = 0;
    noise_on = (flag != 0);
    seed = SEED;
    if (seed < 0 && !$value$plusargs("seed=%d", seed)) seed = 1;
    hold = HOLD;
    if (hold < 0 && !$value$plusargs("hold=%d", hold)) hold = 1;
    if (hold < 1) $fatal(1, "biquad_rnm: the noise hold must be 1 step or more");
    held = 0;
    load(path);

    // reset: every state at rest, flicker states drawn from their stationary spread
    point_valid = 0;
    for (int k = 0; k < 4; k++) begin
      u[k] = 0.0;
      ilag[k] = 0.0;
      s[k] = 0.0;
    end
    for (int n = 0; n < 2; n++) begin
      v[n] = 0.0;
      v_prev[n] = 0.0;
      vcap[n] = 0.0;
      y[n] = 0.0;
    end
    for (int j = 0; j < POLES; j++) begin
      decay[j] = $exp(-2.0 * PI * POLE_LOW * 10.0 ** j * hold * dt);
      drive[j] = $sqrt(1.0 - decay[j] * decay[j]);
    end
    rng = splitmix(64'(seed));
    if (rng == 64'd0) rng = 64'h9e3779b97f4a7c15;
    spare_valid = 0;
    for (int k = 0; k < 4; k++) begin
      noise[k] = 0.0;
      for (int j = 0; j < POLES; j++)
        z[k][j] = noise_on ? gauss() : 0.0;
    end
    sf_n[BP] = 0.0;
    sf_n[LP] = 0.0;
    bpp = vocm;
    bpn = vocm;
    lpp = vocm;
    lpn = vocm;
    ready = 1;
  end

  always begin
    wait (ready);
    #(dt);
    step();
  end
endmodule
