// Real-number model of the hibpump PFD, charge pump and loop filter.
`timescale 1ps/1fs

module hibpump (
  input  real  vdd,
  input  real  vss,
  input  logic \ref ,  // escaped, since ref is a SystemVerilog keyword
  input  logic fb,
  input  logic en,     // high: run; low: power-down
  input  real  ibias,
  output real  vctrl
);

  parameter real REFRESH_PS = 50.0;       // table re-read while the pump conducts
  parameter real DUMP_STEP_PS = 200.0;    // dump node step while it settles with both sides off
  parameter real DUMP_SETTLED_V = 1.0e-5; // dump counts as settled this close to vctrl
  parameter bit [3:0] START = 4'b0011;    // power-up {up, dn, ref armed, fb armed}
  parameter string PARAMS_ARG = "params"; // plusarg that names the parameter file

  localparam int POINTS = 11;             // table from 0.30 to 0.80 V
  localparam real TABLE_LOW = 0.30;
  localparam real TABLE_STEP = 0.05;
  localparam real IBIAS_NOMINAL = 10.0e-6;
  localparam real VDD_LOW = 0.9;

  // PARAMETERS
  real iup_ua [0:POINTS-1];
  real idn_ua [0:POINTS-1];
  real clk_q_ps, reset_ps;
  real up_on_ps, up_off_ps, dn_on_ps, dn_off_ps;
  real residue_fc;
  real r_ohm, c1_pf, c2_pf, cvco_pf;
  real clk_q_trail_ps, clk_q_ramp_ps;      // flop set while the other is already set
  real c_dump_pf, tau_dump_ps;             // dump node and its buffer
  real c_on_up_ff, c_on_dn_ff;             // drain charge shared with vctrl as a side closes
  real c_off_up_ff, c_off_dn_ff;           // overlap of the two paths as a side opens
  real c_drain_up_ff, c_drain_dn_ff;       // drain capacitance that follows vctrl while on
  real pd_tau_vctrl_ps, pd_tau_c1_ps;      // discharge of each filter node with en low
  real wake_ps;                            // pump silent this long after en rises

  // MEASUREMENT
  real charge_fc = 0.0;   // delivered into vctrl since time 0
  real c1_v = 0.0;
  real hold_v = -1.0;     // vctrl held here when not negative

  // PFD STATE
  logic up = START[3];
  logic dn = START[2];
  logic ref_armed = START[1];
  logic fb_armed = START[0];
  logic resetting = 1'b0;
  logic ready = 1'b0;

  // PUMP STATE
  logic up_switch = START[3];
  logic dn_switch = START[2];
  real up_set_ps = -1.0e9;
  real dn_set_ps = -1.0e9;
  real current_ua = 0.0;  // into vctrl, constant since last_ps
  real dump_ua = 0.0;     // into dump against rest, as a closed side no longer feeds it
  real last_ps = 0.0;

  // DUMP STATE
  real dump_v = 0.0;      // buffer output that the open sides' drains sit at
  real up_closed_v = 0.0; // vctrl when each side last closed onto it
  real dn_closed_v = 0.0;
  logic moving = 1'b0;    // a side conducts, dump has not settled or the filter discharges

  // POWER-DOWN STATE
  logic awake = 1'b0;     // en high for at least wake_ps
  int wake_count = 0;     // en rises so far, so a stale wake is dropped

  initial vctrl = 0.0;

  // PFD CLOCK EDGES
  real ref_clock_ps = 0.0;  // last accepted edge of each input
  real fb_clock_ps = 0.0;
  logic ref_clocked = 1'b0; // edge accepted since the last reset
  logic fb_clocked = 1'b0;

  // PARAMETER FILE
  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Plain decimal numbers only: no NaN, no infinity, no trailing text.
  function automatic bit is_number(input string text);
    int k;
    int mantissa;
    int exponent;
    k = 0;
    mantissa = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && is_digit(text[k])) begin k++; mantissa++; end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && is_digit(text[k])) begin k++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      exponent = 0;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      while (k < text.len() && is_digit(text[k])) begin k++; exponent++; end
      if (exponent == 0) return 0;
    end
    return k == text.len();
  endfunction

  function automatic real parse_real(input string text, input string what);
    if (!is_number(text))
      $fatal(1, "hibpump: %s: '%s' is not a number", what, text);
    return text.atoreal();
  endfunction

  localparam int SCALARS = 24;
  localparam int NAMES = 2 * POINTS + SCALARS;

  // Names in file order: iup table, idn table, then the scalars.
  function automatic string param_name(input int index);
    if (index < POINTS) return $sformatf("iup_ua_%0d", 300 + 50 * index);
    if (index < 2 * POINTS) return $sformatf("idn_ua_%0d", 300 + 50 * (index - POINTS));
    case (index - 2 * POINTS)
      0: return "clk_q_ps";
      1: return "reset_ps";
      2: return "up_on_ps";
      3: return "up_off_ps";
      4: return "dn_on_ps";
      5: return "dn_off_ps";
      6: return "residue_fc";
      7: return "r_ohm";
      8: return "c1_pf";
      9: return "c2_pf";
      10: return "cvco_pf";
      11: return "clk_q_trail_ps";
      12: return "clk_q_ramp_ps";
      13: return "c_dump_pf";
      14: return "tau_dump_ps";
      15: return "c_on_up_ff";
      16: return "c_on_dn_ff";
      17: return "c_off_up_ff";
      18: return "c_off_dn_ff";
      19: return "c_drain_up_ff";
      20: return "c_drain_dn_ff";
      21: return "pd_tau_vctrl_ps";
      22: return "pd_tau_c1_ps";
      default: return "wake_ps";
    endcase
  endfunction

  task automatic set_param(input int index, input real value);
    if (index < POINTS) iup_ua[index] = value;
    else if (index < 2 * POINTS) idn_ua[index - POINTS] = value;
    else case (index - 2 * POINTS)
      0: clk_q_ps = value;
      1: reset_ps = value;
      2: up_on_ps = value;
      3: up_off_ps = value;
      4: dn_on_ps = value;
      5: dn_off_ps = value;
      6: residue_fc = value;
      7: r_ohm = value;
      8: c1_pf = value;
      9: c2_pf = value;
      10: cvco_pf = value;
      11: clk_q_trail_ps = value;
      12: clk_q_ramp_ps = value;
      13: c_dump_pf = value;
      14: tau_dump_ps = value;
      15: c_on_up_ff = value;
      16: c_on_dn_ff = value;
      17: c_off_up_ff = value;
      18: c_off_dn_ff = value;
      19: c_drain_up_ff = value;
      20: c_drain_dn_ff = value;
      21: pd_tau_vctrl_ps = value;
      22: pd_tau_c1_ps = value;
      default: wake_ps = value;
    endcase
  endtask

  task automatic read_params(input string path);
    int fd;
    int count;
    int k;
    int index;
    int line_number;
    bit seen [0:NAMES-1];
    reg [8*1024-1:0] buffer;
    string line, name, text, extra;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "hibpump: no parameter file %s", path);
    for (k = 0; k < NAMES; k++) seen[k] = 0;
    line_number = 0;
    while (!$feof(fd)) begin
      buffer = 0;
      line = $fgets(buffer, fd) ? buffer : "";
      line_number++;
      k = 0;
      while (k < line.len() && line[k] != "#") k++;
      if (k == 0) line = "";
      else line = line.substr(0, k - 1);
      name = "";
      text = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count > 0 && name != "") begin
        if (count != 2)
          $fatal(1, "hibpump: %s line %0d: expected 'name value', got '%s'", path, line_number, line);
        index = -1;
        for (k = 0; k < NAMES; k++)
          if (name == param_name(k)) index = k;
        if (index < 0)
          $fatal(1, "hibpump: %s line %0d: unknown parameter %s", path, line_number, name);
        if (seen[index])
          $fatal(1, "hibpump: %s line %0d: %s given twice", path, line_number, name);
        seen[index] = 1;
        set_param(index, parse_real(text, $sformatf("%s line %0d", path, line_number)));
      end
    end
    $fclose(fd);
    for (k = 0; k < NAMES; k++)
      if (!seen[k]) $fatal(1, "hibpump: %s lacks %s", path, param_name(k));
  endtask

  // Delays are scheduled forward in time, so none may be negative.
  task automatic check_params;
    int k;
    for (k = 0; k < POINTS; k++)
      if (iup_ua[k] < 0.0 || idn_ua[k] < 0.0)
        $fatal(1, "hibpump: negative current in the table at %0d mV", 300 + 50 * k);
    if (clk_q_ps < 0.0 || clk_q_trail_ps < 0.0 || up_on_ps < 0.0 || up_off_ps < 0.0 || dn_on_ps < 0.0 || dn_off_ps < 0.0)
      $fatal(1, "hibpump: negative delay");
    if (clk_q_ramp_ps <= 0.0 || c_dump_pf <= 0.0 || tau_dump_ps <= 0.0)
      $fatal(1, "hibpump: clock ramp of %g ps, dump of %g pF and %g ps", clk_q_ramp_ps, c_dump_pf, tau_dump_ps);
    if (c_on_up_ff < 0.0 || c_on_dn_ff < 0.0 || c_off_up_ff < 0.0 || c_off_dn_ff < 0.0
        || c_drain_up_ff < 0.0 || c_drain_dn_ff < 0.0)
      $fatal(1, "hibpump: negative drain capacitance");
    if (DUMP_STEP_PS <= 0.0 || DUMP_SETTLED_V <= 0.0)
      $fatal(1, "hibpump: dump step of %g ps, settled within %g V", DUMP_STEP_PS, DUMP_SETTLED_V);
    if (reset_ps <= 0.0)
      $fatal(1, "hibpump: reset pulse of %g ps", reset_ps);
    if (r_ohm <= 0.0 || c1_pf <= 0.0 || c2_pf <= 0.0 || cvco_pf < 0.0)
      $fatal(1, "hibpump: filter of %g Ohm, %g pF, %g pF, %g pF", r_ohm, c1_pf, c2_pf, cvco_pf);
    if (pd_tau_vctrl_ps <= 0.0 || pd_tau_c1_ps <= 0.0 || wake_ps < 0.0)
      $fatal(1, "hibpump: discharge of %g and %g ps, wake of %g ps", pd_tau_vctrl_ps, pd_tau_c1_ps, wake_ps);
    if (REFRESH_PS <= 0.0)
      $fatal(1, "hibpump: refresh step of %g ps", REFRESH_PS);
  endtask

  initial begin
    string path;
    if (!$value$plusargs({PARAMS_ARG, "=%s"}, path))
      $fatal(1, "hibpump: no +%s=FILE", PARAMS_ARG);
    read_params(path);
    check_params();
    awake = en === 1'b1;
    ready = 1'b1;
    update();
  end

  // PUMP CURRENTS
  // Linear between table points, held at the end values.
  function automatic real table_ua(input logic side_up, input real v);
    int k;
    real x;
    x = (v - TABLE_LOW) / TABLE_STEP;
    if (x <= 0.0) return side_up ? iup_ua[0] : idn_ua[0];
    if (x >= POINTS - 1) return side_up ? iup_ua[POINTS-1] : idn_ua[POINTS-1];
    k = $floor(x);
    x = x - k;
    return side_up ? (1.0 - x) * iup_ua[k] + x * iup_ua[k+1]
                   : (1.0 - x) * idn_ua[k] + x * idn_ua[k+1];
  endfunction

  // Current of one side when it conducts, in uA, at vctrl or at the held level.
  function automatic real side_ua(input logic side_up);
    real v;
    if (vdd - vss < VDD_LOW || !awake) return 0.0;
    v = (hold_v >= 0.0 ? hold_v : vctrl) - vss;
    return ibias / IBIAS_NOMINAL * table_ua(side_up, v);
  endfunction

  function automatic real pump_ua;
    return (up_switch ? side_ua(1'b1) : 0.0) - (dn_switch ? side_ua(1'b0) : 0.0);
  endfunction

  // A side closed onto vctrl no longer feeds dump, so dump loses UP's current
  // or gains DN's. At rest both feed dump and their currents cancel.
  function automatic real imbalance_ua;
    return (dn_switch ? side_ua(1'b0) : 0.0) - (up_switch ? side_ua(1'b1) : 0.0);
  endfunction

  // LOOP FILTER
  // C1 v1' = (vctrl - v1)/R and C2t vctrl' = I - (vctrl - v1)/R, C2t = C2 + Cvco.
  // With I constant the mean m = (C1 v1 + C2t vctrl)/Ct rises as I t/Ct and
  // the difference d = vctrl - v1 settles to I R C1/Ct with tau = R C1 C2t/Ct,
  // Ct = C1 + C2t. Units: uA, ps, pF, Ohm (Ohm pF = ps, uA ps/pF = uV).
  //
  // DUMP NODE
  // The buffer pulls dump towards vctrl with tau_dump, and the imbalance
  // current charges c_dump: c_dump dump' = c_dump (vctrl - dump)/tau_dump + I.
  // Over a step it is solved with vctrl at its mean over the step.
  task automatic advance;
    real dt, c2t, ct, tau, mean, diff, diff_end, start_v, target;
    dt = $realtime - last_ps;
    last_ps = $realtime;
    if (dt > 0.0) begin
      charge_fc += current_ua * dt * 1.0e-3;
      start_v = vctrl;
      if (hold_v < 0.0 && en !== 1'b1) begin
        vctrl = vss + (vctrl - vss) * $exp(-dt / pd_tau_vctrl_ps);
        c1_v = vss + (c1_v - vss) * $exp(-dt / pd_tau_c1_ps);
      end else if (hold_v < 0.0) begin
        c2t = c2_pf + cvco_pf;
        ct = c1_pf + c2t;
        tau = r_ohm * c1_pf * c2t / ct;
        mean = (c1_pf * c1_v + c2t * vctrl) / ct + current_ua * 1.0e-6 * dt / ct;
        diff_end = current_ua * 1.0e-6 * r_ohm * c1_pf / ct;
        diff = diff_end + (vctrl - c1_v - diff_end) * $exp(-dt / tau);
        vctrl = mean + c1_pf / ct * diff;
        c1_v = mean - c2t / ct * diff;
      end
      target = (start_v + vctrl) / 2.0 + dump_ua * tau_dump_ps / c_dump_pf * 1.0e-6;
      dump_v = target + (dump_v - target) * $exp(-dt / tau_dump_ps);
    end
  endtask

  // Brings the filter, dump and the charge up to now and takes the currents anew.
  task automatic update;
    if (ready) begin
      advance();
      if (hold_v >= 0.0) vctrl = hold_v;
      current_ua = pump_ua();
      dump_ua = imbalance_ua();
      moving = up_switch || dn_switch || dump_v - vctrl > DUMP_SETTLED_V || vctrl - dump_v > DUMP_SETTLED_V
               || (en !== 1'b1 && hold_v < 0.0 && (vctrl - vss > DUMP_SETTLED_V || c1_v - vss > DUMP_SETTLED_V));
    end
  endtask

  // Charge added in one step, as the residue at each reset.
  task automatic inject(input real charge);
    update();
    if (vdd - vss >= VDD_LOW) begin
      charge_fc += charge;
      if (hold_v < 0.0) vctrl += charge * 1.0e-3 / (c2_pf + cvco_pf);
      update();
    end
  endtask

  // PFD, filter and dump at rest from now, with C1, vctrl and dump at v.
  task automatic restart(input real v);
    update();
    up = 1'b0;
    dn = 1'b0;
    up_switch = 1'b0;
    dn_switch = 1'b0;
    resetting = 1'b0;
    ref_clocked = 1'b0;
    fb_clocked = 1'b0;
    ref_armed = !\ref ;
    fb_armed = !fb;
    awake = en === 1'b1;
    if (hold_v < 0.0) begin
      c1_v = v;
      vctrl = v;
    end
    dump_v = hold_v >= 0.0 ? hold_v : v;
    update();
  endtask

  always @(up_switch, dn_switch, vdd, vss, ibias, hold_v, awake) update();

  always begin
    wait (ready && moving);
    #(up_switch || dn_switch ? REFRESH_PS : DUMP_STEP_PS) update();
  end

  // DRAIN CHARGE
  // An open side's drain sits at dump. As the side closes, its drain and the
  // overlap of the two paths share c_on (vctrl - dump) with vctrl; while it
  // conducts the drain follows vctrl with c_drain; as it opens, the overlap
  // takes c_off (vctrl - dump). With dump at vctrl and vctrl held, all three
  // are zero, so they only add to what the held delays and residue give.
  always @(posedge up_switch) close_side(c_on_up_ff, up_closed_v);
  always @(negedge up_switch) open_side(c_drain_up_ff, c_off_up_ff, up_closed_v);
  always @(posedge dn_switch) close_side(c_on_dn_ff, dn_closed_v);
  always @(negedge dn_switch) open_side(c_drain_dn_ff, c_off_dn_ff, dn_closed_v);

  // vctrl and dump are brought up to now before the charge is taken.
  task automatic close_side(input real c_on, output real closed_v);
    update();
    inject(-c_on * (vctrl - dump_v));
    closed_v = vctrl;
  endtask

  task automatic open_side(input real c_drain, input real c_off, input real closed_v);
    update();
    inject(-c_drain * (vctrl - closed_v) - c_off * (vctrl - dump_v));
  endtask

  // PFD
  // Each flop has D high. An input re-arms its flop only while it is low and
  // reset is off, so an edge that comes while its state is still set or
  // during reset, and is still high when reset ends, is lost. A tt transient
  // of spice/pfd.sp with a ref edge 150 ps after fb, while UP was set, lost
  // it in the same way.
  //
  // The flop clocked second is slower, by clk_q_trail - clk_q once the first
  // has had the rise time clk_q_ramp to set: its state then drives the reset
  // gate against an input that is already high. The extra delay grows
  // linearly from zero skew, so the charge stays continuous through zero.
  function automatic real clock_to_state(input logic other_clocked, input real other_ps);
    real share;
    if (!other_clocked) return clk_q_ps;
    share = ($realtime - other_ps) / clk_q_ramp_ps;
    if (share > 1.0) share = 1.0;
    return clk_q_ps + (clk_q_trail_ps - clk_q_ps) * share;
  endfunction

  always @(posedge \ref )
    if (ready && en === 1'b1 && ref_armed && !resetting && !up && !ref_clocked) begin
      up <= #(clock_to_state(fb_clocked, fb_clock_ps)) 1'b1;
      ref_clocked = 1'b1;
      ref_clock_ps = $realtime;
    end

  always @(posedge fb)
    if (ready && en === 1'b1 && fb_armed && !resetting && !dn && !fb_clocked) begin
      dn <= #(clock_to_state(ref_clocked, ref_clock_ps)) 1'b1;
      fb_clocked = 1'b1;
      fb_clock_ps = $realtime;
    end

  always @(negedge \ref ) if (!resetting && en === 1'b1) ref_armed = 1'b1;
  always @(negedge fb) if (!resetting && en === 1'b1) fb_armed = 1'b1;

  always begin
    wait (ready && up && dn);
    resetting = 1'b1;
    ref_armed = 1'b0;
    fb_armed = 1'b0;
    #(reset_ps);
    up = 1'b0;
    dn = 1'b0;
    ref_clocked = 1'b0;
    fb_clocked = 1'b0;
    inject(residue_fc);
    resetting = 1'b0;
    ref_armed = !\ref ;
    fb_armed = !fb;
  end

  // POWER-DOWN
  // With en low the PFD is held in reset and its inputs are ignored, the
  // pump carries no current and vctrl and C1 discharge to vss, each with its
  // own measured time constant. After en rises the PFD re-arms as after a
  // reset, and the pump stays silent for wake_ps while the bias restarts.
  // The level at time 0 is taken by the initial block, not as an edge.
  always @(en) begin
    wake_count++;
    if (ready && $realtime > 0.0) begin
      update();
      up = 1'b0;
      dn = 1'b0;
      ref_clocked = 1'b0;
      fb_clocked = 1'b0;
      ref_armed = en === 1'b1 && !\ref ;
      fb_armed = en === 1'b1 && !fb;
      awake = 1'b0;
      if (en === 1'b1) begin
        dump_v = vctrl;
        wake_after(wake_count);
      end
      update();
    end
  end

  task automatic wake_after(input int count);
    fork
      begin
        #(wake_ps);
        if (wake_count == count && en === 1'b1) awake = 1'b1;
      end
    join_none
  endtask

  // SWITCH DELAYS
  // A pulse shorter than its on delay less its off delay is swallowed whole:
  // the off event is never scheduled before the on event.
  always @(posedge up) begin
    up_set_ps = $realtime;
    up_switch <= #(up_on_ps) 1'b1;
  end

  always @(negedge up)
    up_switch <= #(max_real(up_off_ps, up_set_ps + up_on_ps - $realtime)) 1'b0;

  always @(posedge dn) begin
    dn_set_ps = $realtime;
    dn_switch <= #(dn_on_ps) 1'b1;
  end

  always @(negedge dn)
    dn_switch <= #(max_real(dn_off_ps, dn_set_ps + dn_on_ps - $realtime)) 1'b0;

  function automatic real max_real(input real a, input real b);
    return a > b ? a : b;
  endfunction

endmodule
