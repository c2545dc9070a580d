// Charge per cycle of the hibpump model at a list of phase errors.
`timescale 1ps/1fs

module charge_tb;

  localparam real PERIOD_PS = 1.0e6 / 48.0;
  localparam real FREE_WAIT_PS = 2.0e6;   // single pulse and filter settled
  localparam real WAKE_LIMIT_PS = 5.0e6;

  real vdd = 1.2;
  real vss = 0.0;
  real ibias = 10.0e-6;
  logic ref_clock = 1'b0;
  logic fb = 1'b0;
  logic en = 1'b1;
  real vctrl;

  hibpump dut (.vdd(vdd), .vss(vss), .\ref (ref_clock), .fb(fb), .en(en), .ibias(ibias), .vctrl(vctrl));

  string mode, skews_path, out_path, text;
  real start_v, target_v, ref_delay_ps;
  int periods;
  real skews [$];
  int out_fd;

  task automatic read_skews(input string path);
    int fd;
    int count;
    int line_number;
    reg [8*256-1:0] buffer;
    string line, value, extra;
    real skew;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "charge_tb: no skew file %s", path);
    line_number = 0;
    while (!$feof(fd)) begin
      buffer = 0;
      line = $fgets(buffer, fd) ? buffer : "";
      line_number++;
      value = "";
      extra = "";
      count = $sscanf(line, "%s %s", value, extra);
      if (count > 0 && value != "") begin
        if (count != 1)
          $fatal(1, "charge_tb: %s line %0d: one skew a line, got '%s'", path, line_number, line);
        skew = dut.parse_real(value, $sformatf("%s line %0d", path, line_number));
        // Both edges of a period and their pulses must fall inside its window.
        if (skew > PERIOD_PS / 4.0 || skew < -PERIOD_PS / 4.0)
          $fatal(1, "charge_tb: %s line %0d: skew %g ps beyond a quarter period", path, line_number, skew);
        skews.push_back(skew);
      end
    end
    $fclose(fd);
    if (skews.size() == 0)
      $fatal(1, "charge_tb: %s holds no skew", path);
  endtask

  task automatic wait_until(input real time_ps);
    if (time_ps > $realtime) #(time_ps - $realtime);
  endtask

  // One period from origin: ref rises at its middle less half the skew and
  // fb at its middle plus half, and each stays high half a period.
  task automatic clock_period(input real origin, input real skew);
    fork
      begin
        wait_until(origin + PERIOD_PS / 2.0 - skew / 2.0);
        ref_clock = 1'b1;
        #(PERIOD_PS / 2.0);
        ref_clock = 1'b0;
      end
      begin
        wait_until(origin + PERIOD_PS / 2.0 + skew / 2.0);
        fb = 1'b1;
        #(PERIOD_PS / 2.0);
        fb = 1'b0;
      end
    join
  endtask

  // Only the last period's charge is kept, so the PFD starts idle each time.
  task automatic held_charge(input real skew, output real charge);
    real origin, start_fc;
    int k;
    dut.restart(start_v);
    origin = $realtime;
    for (k = 0; k < periods; k++) begin
      if (k == periods - 1) begin
        wait_until(origin + k * PERIOD_PS);
        dut.update();
        start_fc = dut.charge_fc;
      end
      clock_period(origin + k * PERIOD_PS, skew);
    end
    wait_until(origin + periods * PERIOD_PS);
    dut.update();
    charge = dut.charge_fc - start_fc;
  endtask

  task automatic free_charge(input real skew, output real charge);
    real origin, start_fc;
    dut.restart(start_v);
    origin = $realtime;
    start_fc = dut.charge_fc;
    clock_period(origin, skew);
    wait_until(origin + PERIOD_PS / 2.0 + FREE_WAIT_PS);
    dut.update();
    charge = dut.charge_fc - start_fc;
  endtask

  // Time from en rising to vctrl crossing the target, with ref rising
  // ref_delay after en and then every period, and fb absent.
  task automatic wake_time(input real target, input real ref_delay, output real wake);
    real origin, next_rise;
    dut.restart(start_v);
    #(PERIOD_PS);
    en = 1'b0;
    #(PERIOD_PS);
    en = 1'b1;
    origin = $realtime;
    next_rise = origin + ref_delay;
    fork : clocks
      forever begin
        wait_until(next_rise);
        ref_clock = 1'b1;
        #(PERIOD_PS / 2.0);
        ref_clock = 1'b0;
        next_rise = next_rise + PERIOD_PS;
      end
    join_none
    wake = -1.0;
    while (wake < 0.0 && $realtime < origin + WAKE_LIMIT_PS) begin
      #(10.0);
      dut.update();
      if (vctrl >= target) wake = $realtime - origin;
    end
    disable clocks;
    ref_clock = 1'b0;
    if (wake < 0.0)
      $fatal(1, "charge_tb: vctrl %g V never reached %g V", vctrl, target);
  endtask

  initial begin
    real charge;
    int k;

    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "charge_tb: no +mode=held|free|wake");
    if (mode != "held" && mode != "free" && mode != "wake")
      $fatal(1, "charge_tb: unknown mode '%s'", mode);
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "charge_tb: no +out=FILE");
    start_v = 0.55;
    if ($value$plusargs("vctrl=%s", text))
      start_v = dut.parse_real(text, "+vctrl");
    if (start_v < 0.0 || start_v > vdd)
      $fatal(1, "charge_tb: vctrl %g V outside the supply", start_v);
    periods = 4;
    if ($value$plusargs("periods=%s", text)) begin
      if (!dut.is_number(text) || text.atoreal() != $floor(text.atoreal()) || text.atoreal() < 1.0)
        $fatal(1, "charge_tb: +periods=%s is not a whole number of periods", text);
      periods = text.atoi();
    end
    if (mode == "wake") begin
      wait (dut.ready);
      dut.hold_v = -1.0;
      target_v = 0.35;
      if ($value$plusargs("target=%s", text))
        target_v = dut.parse_real(text, "+target");
      ref_delay_ps = PERIOD_PS / 2.0;
      if ($value$plusargs("ref_delay=%s", text))
        ref_delay_ps = dut.parse_real(text, "+ref_delay");
      if (ref_delay_ps < 0.0 || ref_delay_ps >= PERIOD_PS)
        $fatal(1, "charge_tb: ref delay %g ps outside one period", ref_delay_ps);
      wake_time(target_v, ref_delay_ps, charge);
      out_fd = $fopen(out_path, "w");
      if (out_fd == 0)
        $fatal(1, "charge_tb: cannot write %s", out_path);
      $fwrite(out_fd, "wake_ps = %.6g\n", charge);
      $fclose(out_fd);
      $finish;
    end
    if (!$value$plusargs("skews=%s", skews_path))
      $fatal(1, "charge_tb: no +skews=FILE");
    read_skews(skews_path);

    wait (dut.ready);
    if (mode == "held") dut.hold_v = start_v;
    else dut.hold_v = -1.0;
    #(PERIOD_PS);

    out_fd = $fopen(out_path, "w");
    if (out_fd == 0)
      $fatal(1, "charge_tb: cannot write %s", out_path);
    for (k = 0; k < skews.size(); k++) begin
      if (mode == "held") held_charge(skews[k], charge);
      else free_charge(skews[k], charge);
      if (charge != charge)
        $fatal(1, "charge_tb: charge at %g ps is not a number", skews[k]);
      $fwrite(out_fd, "%.6g %.6g\n", skews[k], charge);
      // Clocks low and the PFD quiet before the next restart
      #(PERIOD_PS);
    end
    $fclose(out_fd);
    $finish;
  end

endmodule
