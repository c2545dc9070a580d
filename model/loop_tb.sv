// Closed loop around the hibpump model with a behavioural VCO and divider.
`timescale 1ps/1fs

module loop_tb;

  localparam real KVCO_HZ = 200.0e6;      // per volt
  localparam real F_AT_V = 480.0e6;       // at 0.55 V
  localparam real V_CENTRE = 0.55;
  localparam real F_VCO_MIN = 10.0e6;
  localparam int  DIVIDE = 10;
  localparam real STEP_PS = 50.0;         // VCO phase step
  localparam real F_REF_FIRST = 48.0e6;
  localparam real F_REF_SECOND = 50.0e6;
  localparam real REF_STEP_PS = 6.0e6;
  localparam real STOP_PS = 12.0e6;
  localparam real F_TOLERANCE = 200.0e3;  // VCO within this of its target counts as locked

  logic ref_clock = 1'b0;
  logic fb = 1'b0;
  real vctrl;
  real f_ref = F_REF_FIRST;

  hibpump dut (.vdd(1.2), .vss(0.0), .\ref (ref_clock), .fb(fb), .en(1'b1), .ibias(10.0e-6), .vctrl(vctrl));

  real fb_times [$];
  real ref_times [$];

  function automatic real vco_hz(input real v);
    real f;
    f = F_AT_V + KVCO_HZ * (v - V_CENTRE);
    return f > F_VCO_MIN ? f : F_VCO_MIN;
  endfunction

  // REFERENCE
  initial begin
    wait (dut.ready);
    forever begin
      #(0.5e12 / f_ref) ref_clock = 1'b1;
      ref_times.push_back($realtime);
      #(0.5e12 / f_ref) ref_clock = 1'b0;
      if ($realtime >= REF_STEP_PS) f_ref = F_REF_SECOND;
    end
  end

  // VCO AND DIVIDER
  // The divider output toggles every DIVIDE/2 VCO cycles. The edge is placed
  // at the exact time that the present frequency reaches it.
  initial begin
    real phase, next_toggle, f_cycles_per_ps, remaining;
    wait (dut.ready);
    dut.hold_v = -1.0;
    dut.restart(0.0);
    phase = 0.0;
    next_toggle = DIVIDE / 2.0;
    forever begin
      dut.update();
      f_cycles_per_ps = vco_hz(vctrl) * 1.0e-12;
      remaining = (next_toggle - phase) / f_cycles_per_ps;
      if (remaining <= STEP_PS) begin
        #(remaining);
        phase = next_toggle;
        next_toggle += DIVIDE / 2.0;
        fb = ~fb;
        if (fb) fb_times.push_back($realtime);
      end else begin
        #(STEP_PS);
        phase += f_cycles_per_ps * STEP_PS;
      end
    end
  end

  // ANALYSIS
  // Divided frequency from each fb period, placed at the period's middle.
  function automatic real fb_hz(input int k);
    return 1.0e12 / (fb_times[k] - fb_times[k-1]);
  endfunction

  function automatic real fb_mid(input int k);
    return 0.5 * (fb_times[k] + fb_times[k-1]);
  endfunction

  // Last time that the VCO was outside its tolerance, within start to stop
  function automatic real settled_ps(input real start, input real stop, input real target_hz);
    real last;
    last = start;
    for (int k = 1; k < fb_times.size(); k++)
      if (fb_mid(k) >= start && fb_mid(k) <= stop)
        if ((fb_hz(k) - target_hz) * DIVIDE > F_TOLERANCE || (target_hz - fb_hz(k)) * DIVIDE > F_TOLERANCE)
          last = fb_mid(k);
    return last;
  endfunction

  // Error of the frequency step response, e(t) = 1 - y(t), for the loop's
  // second-order approximation: H(s) = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2)
  // gives e(t) = exp(-zeta wn t) (cos wd t - zeta/sqrt(1 - zeta^2) sin wd t).
  function automatic real step_error(input real t_s, input real wn, input real zeta);
    real wd;
    wd = wn * $sqrt(1.0 - zeta * zeta);
    return $exp(-zeta * wn * t_s) * ($cos(wd * t_s) - zeta / $sqrt(1.0 - zeta * zeta) * $sin(wd * t_s));
  endfunction

  function automatic real fit_cost(input real wn, input real zeta);
    real cost, t_s, e;
    cost = 0.0;
    for (int k = 1; k < fb_times.size(); k++)
      if (fb_mid(k) > REF_STEP_PS && fb_mid(k) < STOP_PS) begin
        t_s = (fb_mid(k) - REF_STEP_PS) * 1.0e-12;
        e = (F_REF_SECOND - fb_hz(k)) / (F_REF_SECOND - F_REF_FIRST);
        cost += (e - step_error(t_s, wn, zeta)) ** 2;
      end
    return cost;
  endfunction

  initial begin
    real icp_ua, c1_f, wn_theory, zeta_theory, ts_theory;
    real wn, zeta, best_wn, best_zeta, best_cost, cost, wn_span, zeta_span;
    real acquired, settled;
    int out_fd;
    string out_path;

    wait (dut.ready);
    #(STOP_PS);

    // Analysis of a Third-Order Charge-Pump Phase-Locked Loops used for
    // Wireless Sensor Transceiver (Toihria et al.), section 3, equations 7,
    // 8 and 10, with Kvco in Hz/V and C2 left out as there
    icp_ua = 0.5 * (dut.iup_ua[5] + dut.idn_ua[5]);
    c1_f = dut.c1_pf * 1.0e-12;
    wn_theory = $sqrt(icp_ua * 1.0e-6 * KVCO_HZ / (DIVIDE * c1_f));
    zeta_theory = 0.5 * dut.r_ohm * $sqrt(icp_ua * 1.0e-6 * KVCO_HZ * c1_f / DIVIDE);
    ts_theory = $ln(DIVIDE * (F_REF_SECOND - F_REF_FIRST) / F_TOLERANCE) / (2.0 * zeta_theory * wn_theory);

    // Coarse grid, then three refinements about the best point
    best_cost = 1.0e30;
    best_wn = 0.0;
    best_zeta = 0.0;
    wn_span = 0.5 * wn_theory;
    zeta_span = 0.45;
    wn = wn_theory;
    zeta = 0.5;
    for (int pass = 0; pass < 4; pass++) begin
      real centre_wn, centre_zeta;
      centre_wn = pass == 0 ? wn_theory : best_wn;
      centre_zeta = pass == 0 ? 0.5 : best_zeta;
      for (int i = -10; i <= 10; i++)
        for (int j = -10; j <= 10; j++) begin
          wn = centre_wn + wn_span * i / 10.0;
          zeta = centre_zeta + zeta_span * j / 10.0;
          if (wn > 0.0 && zeta > 0.05 && zeta < 0.99) begin
            cost = fit_cost(wn, zeta);
            if (cost < best_cost) begin
              best_cost = cost;
              best_wn = wn;
              best_zeta = zeta;
            end
          end
        end
      wn_span = wn_span / 5.0;
      zeta_span = zeta_span / 5.0;
    end

    acquired = settled_ps(0.0, REF_STEP_PS, F_REF_FIRST);
    settled = settled_ps(REF_STEP_PS, STOP_PS, F_REF_SECOND);

    $display("icp_ua = %.3f", icp_ua);
    $display("acquire_lock_ns = %.1f", acquired * 1.0e-3);
    $display("step_lock_ns = %.1f", (settled - REF_STEP_PS) * 1.0e-3);
    $display("fn_mhz = %.4f", best_wn / 6.283185307 * 1.0e-6);
    $display("zeta = %.3f", best_zeta);
    $display("fit_rms = %.4f", $sqrt(best_cost / fb_times.size()));
    $display("theory_fn_mhz = %.4f", wn_theory / 6.283185307 * 1.0e-6);
    $display("theory_zeta = %.3f", zeta_theory);
    $display("theory_step_lock_ns = %.1f", ts_theory * 1.0e9);
    $display("vctrl_end_v = %.4f", vctrl);

    if (best_cost != best_cost || acquired >= REF_STEP_PS - 1.0e6 || settled >= STOP_PS - 1.0e6)
      $fatal(1, "loop_tb: no lock within the run (acquired at %g ps, settled at %g ps)", acquired, settled);

    if ($value$plusargs("out=%s", out_path)) begin
      out_fd = $fopen(out_path, "w");
      if (out_fd == 0) $fatal(1, "loop_tb: cannot write %s", out_path);
      for (int k = 1; k < fb_times.size(); k++)
        $fwrite(out_fd, "%.6g %.9g\n", fb_mid(k) * 1.0e-3, fb_hz(k) * DIVIDE * 1.0e-6);
      $fclose(out_fd);
    end
    $finish;
  end

endmodule
