module run_rnm;
  timeunit 1s;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam real VICM = 0.5;

  real inp, inn, vc, vp, bpp, bpn, lpp, lpn;

  biquad_rnm dut (
    .inp(inp),
    .inn(inn),
    .vc(vc),
    .vp(vp),
    .bpp(bpp),
    .bpn(bpn),
    .lpp(lpp),
    .lpn(lpn)
  );

  function automatic real input_at(string mode, real t, real amp, real f1, real f2, real ton);
    if (mode == "step") return (t >= ton) ? amp : 0.0;
    if (mode == "tone") return amp * $sin(2.0 * PI * f1 * t);
    if (mode == "twotone") return amp * ($sin(2.0 * PI * f1 * t) + $sin(2.0 * PI * f2 * t));
    return 0.0;
  endfunction

  initial begin
    string mode, out;
    real amp, f1, f2, tstop, tstep, dt, t, vin;
    int fd;
    longint n, last, decim;

    if (!$value$plusargs("vc=%f", vc)) $fatal(1, "run_rnm: +vc=V is missing");
    if (!$value$plusargs("vp=%f", vp)) $fatal(1, "run_rnm: +vp=V is missing");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "run_rnm: +out=PATH is missing");
    if (!$value$plusargs("tstop=%f", tstop)) $fatal(1, "run_rnm: +tstop=S is missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "run_rnm: +mode=step|tone|twotone|silent is missing");
    if (mode != "step" && mode != "tone" && mode != "twotone" && mode != "silent")
      $fatal(1, "run_rnm: +mode=%s is not step, tone, twotone or silent", mode);
    amp = 0.0;
    f1 = 0.0;
    f2 = 0.0;
    tstep = 0.0;
    if (mode != "silent" && !$value$plusargs("amp=%f", amp)) $fatal(1, "run_rnm: +amp=V is missing");
    if ((mode == "tone" || mode == "twotone") && !$value$plusargs("f1=%f", f1)) $fatal(1, "run_rnm: +f1=HZ is missing");
    if (mode == "twotone" && !$value$plusargs("f2=%f", f2)) $fatal(1, "run_rnm: +f2=HZ is missing");
    if (mode == "step" && !$value$plusargs("tstep_in=%f", tstep)) $fatal(1, "run_rnm: +tstep_in=S is missing");
    if (!$value$plusargs("decim=%d", decim)) decim = 1;
    if (decim < 1) $fatal(1, "run_rnm: +decim must be 1 or more");
    inp = VICM;
    inn = VICM;

    wait (dut.ready);
    dt = dut.dt;
    last = longint'(tstop / dt);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "run_rnm: %s: cannot open", out);
    $fdisplay(fd, "time vbp vlp");

    // inputs change half a step before the model steps, so order within a time step does not matter
    #(0.5 * dt);
    for (n = 0; n <= last; n++) begin
      if (n % decim == 0) $fdisplay(fd, "%.9e %.9e %.9e", n * dt, bpp - bpn, lpp - lpn);
      t = (n + 1) * dt;

      // the step lands on the first model step at or after tstep_in
      vin = input_at(mode, t, amp, f1, f2, tstep - 0.5 * dt);
      inp = VICM + 0.5 * vin;
      inn = VICM - 0.5 * vin;
      #(dt);
    end
    $fclose(fd);
    $finish;
  end
endmodule
