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

  hibpump held (.vdd(vdd), .vss(0.0), .\ref (ref_held), .fb(fb_held), .ibias(ibias), .vctrl(vctrl_held));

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
    step (.vdd(1.2), .vss(0.0), .\ref (low), .fb(low), .ibias(10.0e-6), .vctrl(vctrl_step));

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
        .vdd(1.2), .vss(0.0), .\ref (ref_run), .fb(state < 16 ? fb_slow : fb_fast),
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
        || unknown({held.up, held.dn, held.up_switch, held.dn_switch}) || unknown({step.up, step.dn, step.up_switch, step.dn_switch}))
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

    wait (held.ready && step.ready);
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

    check("no_unknown_output", unknowns == 0, $sformatf("%0d unknown samples", unknowns));

    if (failures > 0)
      $fatal(1, "FAIL hibpump_tb: %0d of %0d checks failed", failures, checks);
    $display("PASS hibpump_tb: %0d checks", checks);
    $finish;
  end

endmodule
