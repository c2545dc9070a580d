// Self-checking testbench of the hibpump model against known answers.
`timescale 1ps/1fs

module hibpump_tb;

  localparam real PERIOD_PS = 1.0e6 / 48.0;
  localparam real VCTRL_V = 0.55;
  localparam int TABLE_AT_VCTRL = 5;      // table point of 0.55 V

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("PASS %s: %s", name, detail);
    else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check_near(input string name, input real value, input real expected, input real tolerance);
    check(name, value == value && value - expected <= tolerance && expected - value <= tolerance,
          $sformatf("%.6g against %.6g within %.3g", value, expected, tolerance));
  endtask

  // HELD PUMP
  real vdd = 1.2;
  real ibias = 10.0e-6;
  logic ref_held = 1'b0;
  logic fb_held = 1'b0;
  real vctrl_held;

  hibpump held (.vdd(vdd), .vss(0.0), .\ref (ref_held), .fb(fb_held), .en(1'b1), .ibias(ibias), .vctrl(vctrl_held));

  task automatic wait_until(input real time_ps);
    if (time_ps > $realtime) #(time_ps - $realtime);
  endtask

  // Charge of the last of count periods at one skew, from an idle PFD
  task automatic held_charge(input real skew, input int count, output real charge);
    real origin, start_fc;
    int k;
    held.restart(VCTRL_V);
    origin = $realtime;
    for (k = 0; k < count; k++) begin
      wait_until(origin + k * PERIOD_PS);
      held.update();
      start_fc = held.charge_fc;
      fork
        begin
          wait_until(origin + (k + 0.5) * PERIOD_PS - skew / 2.0);
          ref_held = 1'b1;
          #(PERIOD_PS / 2.0) ref_held = 1'b0;
        end
        begin
          wait_until(origin + (k + 0.5) * PERIOD_PS + skew / 2.0);
          fb_held = 1'b1;
          #(PERIOD_PS / 2.0) fb_held = 1'b0;
        end
      join
    end
    wait_until(origin + count * PERIOD_PS);
    held.update();
    charge = held.charge_fc - start_fc;
    #(PERIOD_PS);
  endtask

  // UP width is skew plus reset and DN width the reset, shifted by the
  // switch delays, for a skew that is positive.
  function automatic real expected_charge(input real skew, input real scale);
    real up_ps, dn_ps;
    up_ps = held.reset_ps + held.up_off_ps - held.up_on_ps + (skew > 0.0 ? skew : 0.0);
    dn_ps = held.reset_ps + held.dn_off_ps - held.dn_on_ps + (skew < 0.0 ? -skew : 0.0);
    return scale * 1.0e-3 * (held.iup_ua[TABLE_AT_VCTRL] * up_ps - held.idn_ua[TABLE_AT_VCTRL] * dn_ps)
           + held.residue_fc;
  endfunction

  // STEP RESPONSE
  // Powered up with UP set and no clock, so a constant current flows.
  logic low = 1'b0;
  real vctrl_step;

  hibpump #(.START(4'b1000), .PARAMS_ARG("step_params"))
    step (.vdd(1.2), .vss(0.0), .\ref (low), .fb(low), .en(1'b1), .ibias(10.0e-6), .vctrl(vctrl_step));

  // V(s) = I (1 + s R C1) / (s^2 Ct (1 + s tau)) for a current step
  function automatic real step_answer(input real t_ps);
    real c2t, ct, tau;
    c2t = step.c2_pf + step.cvco_pf;
    ct = step.c1_pf + c2t;
    tau = step.r_ohm * step.c1_pf * c2t / ct;
    return step.iup_ua[0] * 1.0e-6 / ct * (t_ps + (step.r_ohm * step.c1_pf - tau) * (1.0 - $exp(-t_ps / tau)));
  endfunction

  initial begin
    real t_ps;
    wait (step.ready);
    for (int point = 0; point < 4; point++) begin
      t_ps = point == 0 ? 1.0e3 : point == 1 ? 1.0e4 : point == 2 ? 1.0e5 : 4.0e5;
      wait_until(t_ps);
      step.update();
      check_near($sformatf("step_vctrl_%0dns", $rtoi(t_ps / 1000.0)), vctrl_step, step_answer(t_ps), 1.0e-6);
      check_near($sformatf("step_charge_%0dns", $rtoi(t_ps / 1000.0)),
                 step.c1_pf * step.c1_v + (step.c2_pf + step.cvco_pf) * vctrl_step,
                 step.iup_ua[0] * t_ps * 1.0e-6, 1.0e-6);
    end
  end

  // DRAIN AND DUMP
  // A third instance with model_params_drain.txt: flat 40 uA tables, clk_q
  // 250 ps and 270 ps for the trailing flop over a ramp of 100 ps, dump of
  // 6 pF and 8 ns, c_on 60 and 40 fF, c_off 6 and 4 fF, c_drain 75 and 45 fF,
  // UP on and off 50 and 60 ps, DN 50 and 70 ps, reset 200 ps, residue 0.5 fC.
  // vctrl is held, and the checks set the PFD states by hand where the
  // clocks would not give a closed form.
  logic drain_ref = 1'b0;
  logic drain_fb = 1'b0;
  real vctrl_drain;

  hibpump #(.PARAMS_ARG("drain_params"))
    drain (.vdd(1.2), .vss(0.0), .\ref (drain_ref), .fb(drain_fb), .en(1'b1), .ibias(10.0e-6), .vctrl(vctrl_drain));

  localparam real SAG_V = 40.0e-6 * 8.0e-9 / 6.0e-12;  // I tau / c, where dump settles with one side closed

  real now_fc;
  bit drain_done = 1'b0;

  task automatic drain_charge_now;
    drain.update();
    now_fc = drain.charge_fc;
  endtask

  task automatic drain_checks;
    real t0, up_ps, dn_ps, closed, dump_expected, charge, v2, dump_step;
    drain.hold_v = VCTRL_V;
    drain.restart(VCTRL_V);
    #(PERIOD_PS);

    // Clock to state of the leading and the trailing flop, 1 ns apart and 50 ps apart
    for (int k = 0; k < 2; k++) begin
      t0 = $realtime;
      fork
        begin drain_ref = 1'b1; #(PERIOD_PS / 2.0) drain_ref = 1'b0; end
        begin #(k == 0 ? 1000.0 : 50.0) drain_fb = 1'b1; #(PERIOD_PS / 2.0) drain_fb = 1'b0; end
        begin @(posedge drain.up) up_ps = $realtime - t0; end
        begin @(posedge drain.dn) dn_ps = $realtime - t0 - (k == 0 ? 1000.0 : 50.0); end
      join
      check_near($sformatf("trail_leading_%0dps", k == 0 ? 1000 : 50), up_ps, 250.0, 1.0e-6);
      check_near($sformatf("trail_trailing_%0dps", k == 0 ? 1000 : 50), dn_ps, k == 0 ? 270.0 : 260.0, 1.0e-6);
      #(PERIOD_PS / 2.0);
    end

    // Dump sags from the UP close as I tau/c (1 - exp(-t/tau)). DN closes
    // 2 ns later and shares c_on_dn (vctrl - dump) with vctrl. The reset then
    // ends 150 ps after that, UP opens 60 ps later and DN 70 ps later, each
    // with c_off (vctrl - dump), while dump relaxes towards vctrl with both
    // sides closed and rises with DN alone closed.
    drain.restart(VCTRL_V);
    #(PERIOD_PS);
    drain.up = 1'b1;
    closed = $realtime + 50.0;
    wait_until(closed + 1900.0);
    drain_charge_now();
    charge = now_fc;
    wait_until(closed + 1950.0);
    drain.dn = 1'b1;
    wait_until(closed + 1999.0);
    drain.update();
    check_near("dump_sag_2ns", drain.dump_v, VCTRL_V - SAG_V * (1.0 - $exp(-1999.0 / 8000.0)), 1.0e-9);
    wait_until(closed + 2100.0);
    dump_step = -SAG_V * (1.0 - $exp(-2000.0 / 8000.0));  // dump less vctrl as DN closes
    drain_charge_now();
    check_near("share_on_dn", now_fc - charge, 8.0 - 4.0 + 40.0 * dump_step, 1.0e-6);
    drain_charge_now();
    charge = now_fc;
    wait_until(closed + 2400.0);
    dump_step = dump_step * $exp(-210.0 / 8000.0);          // as UP opens
    dump_expected = SAG_V + (dump_step - SAG_V) * $exp(-10.0 / 8000.0);  // as DN opens
    drain_charge_now();
    check_near("share_off", now_fc - charge, 4.4 - 4.8 + 0.5 + 6.0 * dump_step + 4.0 * dump_expected, 1.0e-6);

    // The UP drain follows vctrl while UP conducts: held vctrl steps by
    // 50 mV within the pulse, and UP opening takes c_drain_up times the step
    // besides c_off_up (vctrl - dump).
    drain.restart(VCTRL_V);
    #(PERIOD_PS);
    v2 = VCTRL_V + 0.05;
    drain.up = 1'b1;
    closed = $realtime + 50.0;
    wait_until(closed - 100.0);
    drain_charge_now();
    charge = now_fc;
    wait_until(closed + 500.0);
    drain.hold_v = v2;
    wait_until(closed + 1000.0);
    drain.up = 1'b0;
    wait_until(closed + 1200.0);
    dump_step = VCTRL_V - SAG_V * (1.0 - $exp(-500.0 / 8000.0));
    dump_step = v2 - SAG_V + (dump_step - v2 + SAG_V) * $exp(-560.0 / 8000.0);
    drain_charge_now();
    check_near("drain_follow", now_fc - charge, 42.4 - 75.0 * 0.05 - 6.0 * (v2 - dump_step), 1.0e-6);
    drain.hold_v = VCTRL_V;
    drain.restart(VCTRL_V);
    drain_done = 1'b1;
  endtask

  // POWER-DOWN AND WAKE
  // A fourth instance with the flat tables of model_params_flat.txt: 40 uA,
  // discharge time constants of 100 and 200 ns, and a wake of 50 ns.
  logic sleep_en = 1'b1;
  logic sleep_ref = 1'b0;
  logic sleep_fb = 1'b0;
  real vctrl_sleep;
  bit sleep_counting = 1'b0;
  bit sleep_done = 1'b0;
  int sleep_rises = 0;

  hibpump #(.PARAMS_ARG("step_params"))
    sleep (.vdd(1.2), .vss(0.0), .\ref (sleep_ref), .fb(sleep_fb), .en(sleep_en), .ibias(10.0e-6), .vctrl(vctrl_sleep));

  always @(posedge sleep.up or posedge sleep.dn) if (sleep_counting) sleep_rises++;

  task automatic sleep_charge_now(output real charge);
    sleep.update();
    charge = sleep.charge_fc;
  endtask

  task automatic sleep_clocks(input int periods, input bit with_fb);
    fork
      for (int k = 0; k < periods; k++) begin
        sleep_ref = 1'b1;
        #(PERIOD_PS / 2.0) sleep_ref = 1'b0;
        #(PERIOD_PS / 2.0);
      end
      if (with_fb) begin
        #(1000.0);
        for (int k = 0; k < periods; k++) begin
          sleep_fb = 1'b1;
          #(PERIOD_PS / 2.0) sleep_fb = 1'b0;
          #(PERIOD_PS / 2.0);
        end
      end
    join
  endtask

  initial begin
    real t0, charge, after, v_start, c1_start;
    wait (sleep.ready);
    sleep.restart(VCTRL_V);
    #(PERIOD_PS);

    // Discharge from lock
    sleep.update();
    v_start = vctrl_sleep;
    c1_start = sleep.c1_v;
    sleep_en = 1'b0;
    #(300000.0);
    sleep.update();
    check_near("pd_vctrl_300ns", vctrl_sleep, v_start * $exp(-300000.0 / 100000.0), 1.0e-9);
    check_near("pd_c1_300ns", sleep.c1_v, c1_start * $exp(-300000.0 / 200000.0), 1.0e-9);

    // Clocks running with en low
    sleep_charge_now(charge);
    sleep_counting = 1'b1;
    sleep_clocks(10, 1'b1);
    sleep_counting = 1'b0;
    sleep_charge_now(after);
    check("pd_clocks_quiet", sleep_rises == 0 && sleep.up == 1'b0 && sleep.dn == 1'b0,
          $sformatf("%0d rises of UP or DN", sleep_rises));
    check_near("pd_no_charge", after - charge, 0.0, 1.0e-9);

    // Wake with ref running and fb absent: UP is set by the first ref edge,
    // and the pump stays silent for the 50 ns wake.
    sleep.restart(0.0);
    sleep_en = 1'b0;
    #(PERIOD_PS);
    sleep_en = 1'b1;
    t0 = $realtime;
    sleep_charge_now(charge);
    fork
      sleep_clocks(16, 1'b0);
      begin
        wait_until(t0 + 49000.0);
        sleep_charge_now(after);
        check_near("wake_silent", after - charge, 0.0, 1.0e-9);
        check("wake_up_set", sleep.up == 1'b1 && sleep.dn == 1'b0, $sformatf("UP %b DN %b", sleep.up, sleep.dn));
        wait_until(t0 + 60000.0);
        sleep_charge_now(charge);
        wait_until(t0 + 260000.0);
        sleep_charge_now(after);
        check_near("wake_current", after - charge, 40.0e-3 * 200000.0, 1.0e-6);

        // en falls in the middle of the UP pulse
        sleep_en = 1'b0;
        #(1.0);
        check("pd_in_pulse_up_clear", sleep.up == 1'b0, $sformatf("UP %b", sleep.up));
        sleep_charge_now(charge);
        #(50000.0);
        sleep_charge_now(after);
        check_near("pd_in_pulse_no_charge", after - charge, 0.0, 1.0e-9);
      end
    join
    sleep_done = 1'b1;
  end

  // FREQUENCY AND POWER-UP
  // Every power-up state runs with fb slower and with fb faster than ref.
  // After the first periods no pulse may lead on the wrong side.
  real ref_period = PERIOD_PS;
  logic ref_run = 1'b0;
  logic fb_slow = 1'b0;
  logic fb_fast = 1'b0;
  bit counting = 1'b0;
  int up_leads [0:31];
  int dn_leads [0:31];
  real vctrl_run [0:31];

  genvar state;
  generate
    for (state = 0; state < 32; state++) begin : run
      hibpump #(.START(state % 16)) pfd (
        .vdd(1.2), .vss(0.0), .\ref (ref_run), .fb(state < 16 ? fb_slow : fb_fast), .en(1'b1),
        .ibias(10.0e-6), .vctrl(vctrl_run[state]));

      initial begin
        up_leads[state] = 0;
        dn_leads[state] = 0;
      end

      always @(posedge pfd.up) if (counting && !pfd.dn) up_leads[state]++;
      always @(posedge pfd.dn) if (counting && !pfd.up) dn_leads[state]++;
    end
  endgenerate

  // UNKNOWN OUTPUTS
  int unknowns = 0;

  function automatic bit bad_real(input real value);
    return value != value || value > 1.0e30 || value < -1.0e30;
  endfunction

  // $isunknown read known bits as unknown through generate scopes in Icarus 13.
  function automatic bit unknown(input logic [3:0] bits);
    return (^bits) === 1'bx;
  endfunction

  always #(100.0) begin
    if (bad_real(vctrl_held) || bad_real(vctrl_step) || bad_real(held.charge_fc) || bad_real(step.charge_fc)
        || bad_real(drain.charge_fc) || bad_real(drain.dump_v)
        || unknown({held.up, held.dn, held.up_switch, held.dn_switch}) || unknown({step.up, step.dn, step.up_switch, step.dn_switch})
        || unknown({drain.up, drain.dn, drain.up_switch, drain.dn_switch}))
      unknowns++;
    for (int k = 0; k < 32; k++)
      if (bad_real(vctrl_run[k])) unknowns++;
  end

  generate
    for (state = 0; state < 32; state++) begin : known
      always #(100.0) if (unknown({run[state].pfd.up, run[state].pfd.dn, run[state].pfd.up_switch, run[state].pfd.dn_switch}))
        unknowns++;
    end
  endgenerate

  // COUNTING WINDOW
  bit counted = 1'b0;

  initial begin
    #(20 * PERIOD_PS) counting = 1'b1;
    #(50 * PERIOD_PS) counting = 1'b0;
    counted = 1'b1;
  end

  // CLOCKS OF THE FREQUENCY RUN
  initial forever begin
    #(ref_period / 2.0) ref_run = ~ref_run;
  end

  initial begin
    #(1234.0);
    forever #(1.0e6 / 40.0 / 2.0) fb_slow = ~fb_slow;
  end

  initial begin
    #(2345.0);
    forever #(1.0e6 / 60.0 / 2.0) fb_fast = ~fb_fast;
  end

  // TESTS
  initial begin
    real charge, t_ps, fb_lead, window_fc [0:1];
    int k, wrong, right;

    wait (held.ready && step.ready && drain.ready);
    fork drain_checks(); join_none
    held.hold_v = VCTRL_V;
    held.update();
    #(PERIOD_PS);

    // Charge of a skew
    held_charge(1000.0, 4, charge);
    check_near("skew_+1000ps", charge, expected_charge(1000.0, 1.0), 0.1);
    held_charge(-1000.0, 4, charge);
    check_near("skew_-1000ps", charge, expected_charge(-1000.0, 1.0), 0.1);
    held_charge(2000.0, 4, charge);
    check_near("skew_+2000ps", charge, expected_charge(2000.0, 1.0), 0.1);
    held_charge(-350.0, 4, charge);
    check_near("skew_-350ps", charge, expected_charge(-350.0, 1.0), 0.1);
    held_charge(0.0, 4, charge);
    check_near("skew_0ps", charge, expected_charge(0.0, 1.0), 0.1);
    held_charge(1000.0, 1, charge);
    check_near("skew_first_period", charge, expected_charge(1000.0, 1.0), 0.1);

    // Currents follow ibias, the residue does not
    ibias = 5.0e-6;
    held_charge(1000.0, 4, charge);
    check_near("ibias_half", charge, expected_charge(1000.0, 0.5), 0.1);
    ibias = 10.0e-6;

    // No current under 0.9 V
    vdd = 0.85;
    held_charge(1000.0, 4, charge);
    check_near("supply_low", charge, 0.0, 1.0e-9);
    vdd = 1.2;

    // Inputs held high after their edges, and an idle PFD
    held.restart(VCTRL_V);
    ref_held = 1'b1;
    #(1000.0) fb_held = 1'b1;
    #(PERIOD_PS);
    held.update();
    charge = held.charge_fc;
    #(5 * PERIOD_PS);
    held.update();
    check_near("inputs_held_high", held.charge_fc - charge, 0.0, 1.0e-9);
    ref_held = 1'b0;
    fb_held = 1'b0;
    #(PERIOD_PS);
    held.update();
    charge = held.charge_fc;
    #(5 * PERIOD_PS);
    held.update();
    check_near("pfd_idle", held.charge_fc - charge, 0.0, 1.0e-9);

    // Edge lost while UP is set: a period without fb leaves UP set, then fb
    // comes 150 ps before ref, as in the transistor run, or 250 ps before,
    // so that the ref edge would set UP after the reset ends if it were
    // taken. Either way the next period carries only a DN pulse.
    for (int lead = 0; lead < 2; lead++) begin
      fb_lead = lead == 0 ? 150.0 : 250.0;
      held.restart(VCTRL_V);
      t_ps = $realtime;
      fork
        for (int pulse = 0; pulse < 3; pulse++) begin
          wait_until(t_ps + (pulse + 0.5) * PERIOD_PS);
          ref_held = 1'b1;
          #(PERIOD_PS / 2.0) ref_held = 1'b0;
        end
        for (int pulse = 1; pulse < 3; pulse++) begin
          wait_until(t_ps + (pulse + 0.5) * PERIOD_PS - fb_lead);
          fb_held = 1'b1;
          #(PERIOD_PS / 2.0) fb_held = 1'b0;
        end
        begin
          wait_until(t_ps + 1.5 * PERIOD_PS + 1000.0);
          check($sformatf("lost_edge_%0dps_up_clear", $rtoi(fb_lead)), held.up == 1'b0,
                $sformatf("UP %b after the reset", held.up));
          wait_until(t_ps + 2.0 * PERIOD_PS);
          held.update();
          window_fc[0] = held.charge_fc;
          wait_until(t_ps + 3.0 * PERIOD_PS);
          held.update();
          window_fc[1] = held.charge_fc;
        end
      join
      check_near($sformatf("lost_edge_%0dps_dn_pulse", $rtoi(fb_lead)), window_fc[1] - window_fc[0],
                 expected_charge(-fb_lead, 1.0), 0.1);
      #(PERIOD_PS);
    end

    // Frequency detection from every power-up state
    wait (counted);
    for (k = 0; k < 32; k++) begin
      wrong = k < 16 ? dn_leads[k] : up_leads[k];
      right = k < 16 ? up_leads[k] : dn_leads[k];
      check($sformatf("frequency_%s_start_%0d", k < 16 ? "slow_fb" : "fast_fb", k % 16),
            wrong == 0 && right > 0, $sformatf("%0d leading pulses of the right side, %0d of the wrong", right, wrong));
    end

    wait (drain_done && sleep_done);
    check("no_unknown_output", unknowns == 0, $sformatf("%0d unknown samples", unknowns));

    if (failures > 0)
      $fatal(1, "FAIL hibpump_tb: %0d of %0d checks failed", failures, checks);
    $display("PASS hibpump_tb: %0d checks", checks);
    $finish;
  end

endmodule
