# hibpump datasheet

hibpump is the phase-frequency detector, charge pump and loop filter of a microcontroller clock PLL on IHP SG13G2. It compares the rising edges of a 48 MHz reference with those of the divided feedback clock and pumps 40 uA into a second-order loop filter, whose voltage (vctrl) tunes the VCO. The block runs from one supply of 1.08 to 1.32 V over -40 to 105 C. Every device is a 1.2 V sg13_lv MOS, an rppd resistor or a cap_cmim capacitor. Its main figure is the UP/DN current mismatch, which we keep within 2.5% over vctrl 0.35 to 0.75 V without trimming.

```
          +-----+ up  +------------------------------------------+ vctrl +---------------+
  ref --->|     |---->| charge_pump                              |------>| loop_filter   |--> VCO
          | pfd |     |  pump_core                               |  c1   | 10k + 4 x 5p  |
  fb  --->|     |---->|   drivers: inverter + small TG           |<------| 1.82p shunt   |
          +-----+ dn  |   steering switches + half compensation  |       +---------------+
                      |   always-on sources, replica units       |
                      |  pump_bias                               |
                      |   replica ota on c1 (vbp)                |
                      |   push-pull dump buffer, start-up        |
                      |   <- ibias 10 uA                         |
                      +------------------------------------------+
```

## Operation

### Phase-frequency detector

The PFD holds two resettable flops with D tied high, one clocked by ref and one by fb. A rising ref edge asserts up and a rising fb edge asserts dn. Once both are asserted, a NAND built from two mirrored halves (so that both flops see the same load) clears them through a reset driver. An rppd resistor of 0.5 x 18 um sits in front of the reset driver's gate. The RC delay follows the process corner less than gate delay does, so the reset pulse spreads less over the corners. The pulse is long enough for both steering switches of each side to change state fully, which keeps the charge gain near zero phase error close to that of larger errors. Each flop is re-armed by a latch when its clock falls, half a period before the next rising edge, so the PFD detects frequency and recovers from any power-up state.

### Pump core

The UP source (four PMOS units, W/L 16/2 um each) and the DN source (four NMOS units, 10/5 um each) are never switched off. Their currents are steered at the drains. Each source drain feeds two transmission-gate switches, one to vctrl and one to a dump node that a buffer holds at vctrl. A drain therefore sits at vctrl in both states, and no source gate charge is dumped into vctrl when a switch changes state. UP steers with PMOS switches and DN with NMOS switches. The UP drain sits above vctrl by the switch drop and the DN drain below it, so a larger drop raises the switch's own gate drive and each switch conducts in one regime over 0.35 to 0.75 V. Each steering switch is four unit switches (PMOS 2/0.13 um for UP, NMOS 1/0.13 um for DN), one per source unit.

The UP and DN drivers are identical. Each PFD output is squared by two inverters and then split into an inverter and an always-on transmission gate, and a final pair of equal inverters makes the true and bar lines. The transmission gate is kept small, so the bar line lags the true line, and the split inverter trims that lag. Each vctrl switch carries a compensating device of half its width with drain and source on vctrl. It is driven from the input of the inverter that drives its own switch, so it cancels that switch's charge injection and clock feed-through on the same edge.

### Bias and replica loop

The 10 uA at ibias enters an NMOS diode unit, which sets vbn for the DN source. A replica branch of one PMOS unit and one NMOS unit, each behind an always-on copy of a unit switch, meets at node R. The replica ota drives vbp until R equals the filter's C1 node, so the replica UP and DN currents are equal, and each output source sees the same Vds as its replica at every vctrl and supply. C1 equals vctrl at lock and moves slowly, so the loop does not have to follow a pump pulse. R is tied to C1 through 25 kOhm and a 5 pF blocking capacitor, and 2 pF on vbp sets the dominant pole. The ota has NMOS and PMOS input pairs in parallel, because neither pair type alone covers 0.3 to 0.8 V at ss_cold and 1.08 V.

With a discharged filter the replica loop may ask for almost no UP current. A sense device copies a quarter of an UP unit against 0.74 uA, and while the UP current is below about 30% of its nominal value a start-up device pulls vbp down. In normal operation the loop holds the UP current at its nominal value, so the start-up device is off over the whole control range.

### Dump buffer

The dump buffer is a second ota driving a wide common-source NMOS sink from the dump node, and a PMOS source driven by a diode whose current is I_B less a twentieth of the sink current. The source is about 107 times the diode, so it rests at about 50 uA (tt) and can reach about 300 uA while the sink turns down, and turns off while the sink takes more than 20 I_B. Either half can therefore carry the 40 uA of one pump side while the other side is steered to vctrl. A clamp keeps the source gate near the level of a few uA, so that after a long sinking pulse the source comes back within a few ns. The two otas have separate bias lines.

### Loop filter

The filter is an rppd of 10 kOhm (1 x 38.65 um) in series with C1 of 20 pF (four 5 pF cap_cmim plates), with 1.82 pF of cap_cmim in shunt. The pump adds about 0.18 pF at vctrl, so the block presents about 2 pF of shunt capacitance to the loop (row shunt_cap below).

### Power-down

With en low the block draws only leakage from vdd. The PFD gates ref and fb with en at its inputs, so running clocks move no node behind the input gates, and holds its reset, so up and dn stay low. pump_bias pulls vbp to vdd, opens a series switch in the drain of every bias leg that mirrors vbn, clamps the gates of the dump output stage, the ota bias lines and the start-up node, and discharges vctrl and C1 to vss. The input diode keeps carrying the bench current, so vbn stays at its level and the bias restarts at once when en rises. The PFD releases its reset a few gate delays after the clock gates open, so a clock that is high when en rises is not counted as an edge. From the discharged filter the pump then starts as it does at power-up (rows wake and wake_mc).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | one supply for every block |
| vss | ground | 0 V | |
| ref | input | CMOS | 48 MHz reference, rising edges compared |
| fb | input | CMOS | 48 MHz feedback from the divider, rising edges compared |
| en | input | CMOS | high: the block runs; low: power-down |
| ibias | input | about 0.4 V | 10 uA sunk by the block from an external reference |
| vctrl | output | 0.35 to 0.75 V | loop filter node, to the VCO control input |

Phase error is positive when ref leads fb. A positive phase error pumps charge into vctrl.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Reference current at ibias | 10 uA, from a source with 10 MOhm and 100 fF in parallel |
| ref and fb | 48 MHz, 100 ps edges through an sg13g2_buf_2 on a separate supply |
| vctrl range | 0.35 to 0.75 V |
| VCO load at vctrl | gate of a 4/1 um sg13_lv_nmos and 20 fF of wire |

The rows are judged at the five corners of the specification, except where the results say otherwise.

| Corner | Process | vdd | Temperature | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ss_hot | ss | 1.08 V | 105 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_hot | ff | 1.32 V | 105 C | bcs |

The power figure counts the vdd supply alone, at zero phase error with the filter started at vctrl 0.55 V, averaged over ten periods from 1 us, when the replica loop has settled after the supply ramp. It includes the PFD, the drivers, both sources, the replica loop, the dump buffer and the bias. It leaves out the 10 uA reference at ibias, which draws another 12 uW at 1.2 V from the bench supply, and the clock buffers of the testbench.

The supply current of each consumer at rest comes from an operating point of pump_core and pump_bias (both schematic) at tt, with up and dn low, en high and vctrl held at 0.55 V (hand run of the netlists of this commit). The PFD and the drivers draw only leakage at rest, and their switching current comes on top at lock.

| Consumer | Supply current at rest, tt (uA) |
|---|---|
| pump path (four UP units, steered to dump) | 41.7 |
| replica branch | 10.4 |
| dump output stage | 55.2 |
| dump ota | 8.6 |
| replica ota | 4.7 |
| two bias lines | 7.0 |
| start-up sense | 0.8 |
| total | 128.4 |

The dump output stage holds its source at a rest current of 49.6 uA, with I_B, the copy leg and the clamp reference making up the rest. The bias lines are the replica line (three legs of 2 uA) and the dump line (three legs of 0.5 uA).

## Results

The PFD, pump_bias and the loop filter are now drawn too (Layout, below), and every row simulates all four leaf cells from their extractions. In `signoff run signoff/hibpump.toml` on commit f8ff845, step_recovery read 6.168% at ff_hot against its 5% limit, which stands in signoff/pending, power_margin read 210.77 uW, and every other row was met. The table below is from the run before the three cells were drawn.

Every figure in this table comes from one run of `signoff run signoff/hibpump.toml`, the sign-off run of commit 109c415 on a clean clone (.ci/run), which ends SIGNOFF OPEN with every row of the specification met and only the project's power target open. In that run the pump core was extracted from its layout (capacitance only), and the PFD, pump_bias and the loop filter were schematic with their estimated wire loads. Rows marked extracted simulate the extracted core. The row marked schematic (pump_measure) simulates the loop filter alone, which has no layout yet. Each value is the bench's figure at that corner. Where a bench prints several values at a corner, the range is given.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|---|
| mismatch | UP/DN current mismatch at DC, worst over vctrl 0.35 to 0.75 V (%) | -2.5 to 2.5 | 0.024 | 0.010 | 0.019 | 0.031 | 0.039 | extracted |
| mismatch_wide | the same over vctrl 0.3 to 0.8 V, stretch (%) | -1.5 to 1.5 | 0.025 | 0.010 | 0.024 | 0.031 | 0.045 | extracted |
| spo | static phase offset, vctrl held at 0.55 V (ps) | -20 to 20 | 6.04 | 1.41 | 5.91 | 5.04 | 5.55 | extracted |
| spo_range | the same at vctrl 0.35 / 0.45 / 0.65 / 0.75 V (ps) | -20 to 20 | 7.01 / 6.84 / 2.45 / 0.31 | -2.30 / -0.23 / -0.84 / -2.93 | 4.68 / 6.69 / 1.01 / -0.50 | 6.97 / 5.94 / 1.71 / 0.32 | 9.98 / 8.28 / 2.98 / 2.41 | extracted |
| ripple | peak vctrl ripple at the offset skew, in the loop filter (mV) | at most 3 | 0.759 | 0.946 | 0.881 | 0.730 | 0.677 | extracted |
| monotonic | steps of phase error from -2 to +2 ns where the net charge does not rise | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| dead_zone | least charge gain of a 10 ps step within 100 ps of zero, against the gain at 1 ns (%) | at least 50 | 93.8 | 76.7 | 93.3 | 93.9 | 97.5 | extracted |
| power | supply power at lock (uW) | at most 300 | 208.00 | | | | | extracted |
| power_margin | the same against the design target (uW) | at most 200 | 208.00, open | | | | | extracted |
| function_typical | pump current at +1 ns / -1 ns of phase error, in the loop filter (uA) | 36 to 44 | 41.32 / 41.67 | | | | | extracted |
| function | the same at every corner (uA) | 34 to 46 | 41.32 / 41.67 | 40.82 / 40.84 | 41.46 / 41.98 | 41.02 / 41.34 | 41.21 / 41.64 | extracted |
| stability_replica | phase margin of the replica loop, worst of vctrl 0.35, 0.55 and 0.75 V (degrees) | at least 45 | 58.17 | 57.46 | 59.45 | 53.85 | 55.71 | extracted |
| stability_buffer | phase margin of the dump buffer loop, the same vctrl points (degrees) | at least 45 | 79.76 | 86.03 | 83.70 | 69.27 | 71.43 | extracted |
| model_agreement | worst gap between the model's and the transistors' charge per cycle, against the charge at 1 ns (%) | at most 5 | 1.760 | 1.697 | 2.779 | 1.162 | 1.143 | model against extracted |
| startup | pump-up from a discharged filter to vctrl 0.35 V, with the bias settled, from the first UP edge (ns) | at most 400 | 292.5 | 341.3 | 358.4 | 230.2 | 250.9 | extracted |
| startup_off | current of the start-up device over vctrl 0.3 to 0.8 V (pA) | at most 1000 | 1.7e-05 | 1.9e-12 | 0.012 | 1.9e-08 | 2.36 | extracted |
| step_recovery | charge of 1 ns pulses after a 15 ns pulse, against 1 ns times the DC current (%) | -5 to 5 | -1.90 | -1.49 | 1.73 | -2.91 | 2.81 | extracted |
| startup_quiet | largest start-up device current during the pulse runs (nA) | at most 10 | 3.5e-10 | 8.2e-17 | 1.0e-07 | 9.5e-13 | 3.3e-05 | extracted |
| free_gain | charge of single 0.5 to 4 ns pulses in a free filter, against vctrl held (%) | -5 to 5 | -1.08 | 1.04 | 0.53 | -2.06 | -1.04 | extracted |
| dump_hold | largest dump to vctrl difference in one-sided 10 ns pulses (mV) | at most 50 | 39.26 | 37.36 | 31.34 | 40.50 | 38.79 | extracted |
| shunt_cap | shunt capacitance at vctrl from 5 to 20 MHz, lowest and highest (pF) | 1.9 to 2.1 | 1.968 to 2.013 | | | | | extracted |
| pump_measure | known answer of the pump bench's charge measurement, 40 uA for 1 ns a period (uA) | 39.6 to 40.4 | 39.876 to 39.878 | 39.887 to 39.899 | 39.889 to 39.899 | 39.856 to 39.864 | 39.856 to 39.870 | schematic |
| pd_current | supply current with en low and both clocks running (uA) | at most 2 | 0.020 | 0.0010 | 0.051 | 0.027 | 0.874 | extracted |
| pd_level_vctrl / pd_level_c1 | vctrl and C1 2 us after en falls from lock at 0.55 V (mV) | -20 to 20 | 0.0006 / 0.0025 | 0.011 / 0.028 | 0.029 / 0.071 | 0.0008 / 0.0005 | 0.0044 / 0.0023 | extracted |
| wake | en rising to vctrl 0.35 V from a discharged filter, ref running, fb absent (ns) | at most 500 | 150.9 | 405.3 | 310.6 | 96.8 | 102.3 | extracted |

The power, power_margin, function_typical and shunt_cap rows are judged at tt alone, as the specification states or as the design target is set. The rows from spo_range on that the specification does not name are the project's own rows. They check the offset over the control range, the power target, the start-up device, the replica loop and dump buffer repairs made after the review of the first cut, the shunt capacitance, the pump bench's measurement and the power-down input, on the same circuit. The power target of 200 uW is missed after three recorded attempts (design notes, Power at lock) and stands in signoff/pending.

Three rows are judged on mismatch samples, with fixed seeds, in the same run:

| Row | Figure | Limit | Result | Netlist |
|---|---|---|---|---|
| mismatch_mc | UP/DN mismatch at vctrl 0.55 V, mean and 3 sigma of 40 samples at tt, 1.08 V | -6 to 6% | -2.87 to +2.46% (mean -0.21%, 3 sigma 2.66%) | extracted |
| startup_mc | pump-up to 0.35 V, with the bias settled, from the first UP edge, in each of 10 samples at tt and at ss_cold | at most 400 ns | 268.9 to 316.9 ns at tt, 307.9 to 375.3 ns at ss_cold | extracted |
| wake_mc | wake from power-down to 0.35 V in each of 10 samples at tt and at ss_cold | at most 500 ns | 136.7 to 162.5 ns at tt, 360.3 to 444.1 ns at ss_cold | extracted |

The static phase offset figures are for nominal devices. Random delay mismatch between the up and dn paths of the PFD and the switch drivers is not included. On 40 mismatch samples at tt and 1.08 V (`signoff sim signoff/hibpump.toml spo --corner tt --samples 40 --at vdd=1.08` on commit 3a406fd, all four cells extracted), 38 samples lay between -18.0 and +24.1 ps, the other two outside the bench's search range of -25 to +25 ps, and 4 of the 40 exceeded 20 ps.

The pump-up rows start from an operating point with the bias settled and count from the start of the run, 1 ns before the first UP edge. From a fast supply ramp the bias must start first, and at the ss corners vctrl then reaches 0.35 V later than 400 ns after the ramp: 493 ns at ss_cold and 442 ns at ss_hot, against 310 ns at tt, when vdd, the clock and bias supply and the 10 uA reference rise together from 0 in 20 ns (hand run of the wake bench's circuit with that ramp and en high, commit 3a406fd, all four cells extracted).

Outside sign-off, `make mc300` ran dc_mismatch on 300 mismatch samples at tt, 1.08 V and 27 C, on the extracted core of commit 7262cd0, whose circuits are those of the run under Results (the commits since changed benches and records only). At vctrl 0.55 V the samples spread from -2.36 to +2.58%, with a sample standard deviation of 0.84%. Mean and 3 sigma run from -2.61 to +2.42%, against the 6% limit of the 40-sample row.

## Curves

Every curve below was drawn by `make plots` from the run named under Results and from `make mc300`. The netlist of each is given in its caption.

![Net charge per cycle against phase error](charge_sweep.png)

*Net charge into vctrl per reference cycle against phase error, vctrl held at 0.55 V, at the five corners (qsweep bench, extracted core). Steps are 100 ps, 50 ps within 500 ps of zero and 10 ps within 100 ps. The model's charge, from the model bench of the same run with the parameters that it measured at each corner, is drawn dashed, and its single pulses in a free filter as points.*

![Net charge per cycle near zero phase error](charge_zoom.png)

*The same sweep within 100 ps of zero phase error (qsweep bench, extracted core). The charge rises at every 10 ps step at every corner, and the least gain of a step is 77% of the gain at 1 ns (ss_cold). The model's charge from the model bench of the same run, at 50 ps steps, is drawn dashed.*

![UP and DN currents against vctrl](pump_currents.png)

*UP current (lines) and DN current (circles) at DC with both switches held on, against vctrl at the five corners (dc_mismatch bench, extracted core). The dotted lines mark the control range of 0.35 to 0.75 V. The two currents follow each other because the replica loop sets the UP source from the DN side at every vctrl.*

![UP/DN mismatch against vctrl](pump_mismatch.png)

*UP/DN mismatch, the net current with both sides on over the mean of the two, against vctrl at the five corners (dc_mismatch bench, extracted core).*

![Monte Carlo spread of the mismatch](mismatch_mc300.png)

*Mismatch at vctrl 0.55 V in 300 mismatch samples at tt, 1.08 V, 27 C (`make mc300`, extracted core), in bins of 0.2%. The dashed lines mark the mean and 3 sigma.*

![vctrl at lock over three reference periods](ripple.png)

*vctrl in the loop filter over three reference periods at the static-offset skew of each corner, after 8 settling cycles (ripple bench, extracted core). Time is counted from a rising edge of the reference source.*

![vctrl at one reference edge](ripple_edge.png)

*The same runs around one reference edge (ripple bench, extracted core).*

![Pump-up from a discharged filter](startup.png)

*vctrl during pump-up from a discharged filter, with the bias settled, from the first UP edge, with ref present and fb absent, so up is held high, at the five corners (core_startup bench, extracted core). The dotted line marks 0.35 V, the bottom of the control range.*

## Model

model/hibpump.sv is a real-number SystemVerilog model of the whole block for loop simulations in Icarus (`iverilog -g2012`). Its ports are those of the block: vdd, vss and ibias as reals, ref, fb and en as logic, and vctrl as a real. It reads its parameters from the file that `+params=FILE` names, one "name value" line each, and stops on a missing, repeated, unknown or non-numeric entry. The model bench (`signoff sim signoff/hibpump.toml model --corner C`) measures every parameter on the transistors at its corner and writes such a file, model_params.txt, into its run folder.

- PFD: two flops with D high. A rising edge sets its flop clk_q later. The flop clocked second takes up to clk_q_trail, growing linearly with the skew over clk_q_ramp, because its state drives the reset gate against an input that is already high. Both clear reset_ps after both are set, and each re-arms as the transistor PFD does, so an edge during reset is lost and any power-up state recovers.
- Pump: UP and DN currents are tables at vctrl 0.30 to 0.80 V in 50 mV steps, linear between points and scaled by ibias over 10 uA. There is no current below a supply of 0.9 V. Each side's switch closes up_on or dn_on after its state rises and opens up_off or dn_off after it falls. residue_fc enters vctrl at each reset and stands for the injection and feed-through of a pulse pair.
- Drains and dump: an open side's drain sits at dump, a node with capacitance c_dump that the buffer pulls towards vctrl with time constant tau_dump and that the closed side's missing current charges. As a side closes, its drain and the overlap of the two paths share c_on (vctrl - dump) with vctrl. While it conducts, its drain follows vctrl with c_drain, and as it opens, the overlap takes c_off (vctrl - dump). With vctrl held and dump at vctrl these terms vanish.
- Loop filter: R, C1, and C2 with the VCO load Cvco, as two state equations solved exactly between events.
- Power-down: with en low the PFD is held in reset and ignores its inputs, the pump carries no current, and vctrl and C1 decay to vss with the time constants pd_tau_vctrl and pd_tau_c1, each the time that its node takes on the transistors to fall to 1/e of its lock level. After en rises the PFD re-arms as after a reset and the pump stays silent for wake_ps. The bench fits wake_ps so that the model's time from en to vctrl 0.35 V, from the level that the discharge left, with ref running and fb absent, equals the transistors'. The model thus gives the wake time, not the shape of the transistors' start.

The model bench at each corner of the run named under Results gave these parameters (model_params.txt of the model bench, extracted core). The current tables are given at 0.55 V only.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| iup_ua_550 / idn_ua_550 (uA) | 41.67 / 41.67 | 39.82 / 39.82 | 40.60 / 40.60 | 42.54 / 42.53 | 42.31 / 42.30 |
| clk_q_ps / clk_q_trail_ps | 336.6 / 355.0 | 547.5 / 580.1 | 547.9 / 575.0 | 217.3 / 229.3 | 236.4 / 247.8 |
| clk_q_ramp_ps | 97.5 | 129.1 | 144.8 | 64.2 | 74.0 |
| reset_ps | 208.1 | 299.1 | 278.7 | 163.8 | 162.4 |
| up_on_ps / up_off_ps | 155.4 / 148.3 | 247.4 / 245.1 | 210.7 / 202.7 | 125.4 / 122.1 | 104.5 / 93.5 |
| dn_on_ps / dn_off_ps | 157.7 / 155.5 | 254.7 / 255.3 | 216.0 / 212.6 | 124.2 / 119.0 | 104.1 / 100.9 |
| residue_fc | -0.157 | -0.002 | -0.208 | -0.329 | 0.014 |
| c_dump_pf / tau_dump_ps | 5.32 / 5818 | 6.01 / 4815 | 5.92 / 8630 | 5.11 / 4289 | 4.95 / 7585 |
| c_on_up_ff / c_on_dn_ff | 14.9 / 29.9 | 7.1 / 5.2 | 15.1 / 11.7 | 14.7 / 39.0 | 30.9 / 39.3 |
| c_drain_up_ff / c_drain_dn_ff | 29.3 / 25.0 | 11.4 / 3.1 | 26.9 / 7.2 | 33.7 / 39.6 | 46.3 / 40.6 |
| c_off_up_ff / c_off_dn_ff | 0.77 / 1.68 | 0.39 / 0.31 | 0.80 / 0.64 | 0.81 / 2.24 | 1.61 / 2.01 |
| r_ohm | 10000 | 10890 | 11160 | 8926 | 9142 |
| c1_pf / c2_pf / cvco_pf | 20.05 / 1.992 / 0.067 | 22.06 / 2.182 / 0.067 | 22.06 / 2.190 / 0.066 | 18.06 / 1.795 / 0.068 | 18.06 / 1.810 / 0.067 |
| pd_tau_vctrl_ps / pd_tau_c1_ps | 27428 / 100184 | 66010 / 164104 | 73663 / 174451 | 14182 / 64655 | 20670 / 78422 |
| wake_ps | 106107 | 345109 | 252207 | 52196 | 59760 |

The row model_agreement compares the model with the transistors over the held charge per cycle from -2 to +2 ns (200 ps steps, 50 ps within 100 ps of zero, the charge integrated in the circuit) and over single pulses of 0.5, 1 and 2 ns of either sign in a free filter. The gap is largest at ss_hot (2.78%, the held charge at 800 ps), where the model's charge falls short of the transistors' in magnitude, by 0.5 to 1.2 fC with ref leading and by 0.4 to 0.8 fC with fb leading. The lagging side's pulse, which lasts only the reset, delivers 7 ps (UP) and 3 ps (DN) of current less than the long-pulse delays give there, and the model has no term for it. Outside sign-off, `make model_linearity` (charge per cycle at 1 ps steps) and `make model_loop` (a closed loop with a behavioural VCO of 200 MHz/V and a divider of 10) run the model; the design notes give their results, which were not run again on this circuit.

## Layout

Each leaf cell is drawn by its own KLayout script under layout/ from the kit's PCells, and `signoff run` on its configuration (signoff/CELL.toml) checks its DRC and LVS and simulates its own row on the extraction. The rows of the whole block simulate all four cells from their extractions (capacitance only). The sizes are the bounding boxes that `make layout` reports, and the areas are signoff's CELL.area_um2 from the `signoff run` of each cell's configuration in .ci/run on a clean clone of commit 839005d.

| Cell | Size (um) | Area (um2) | Own row |
|---|---|---|---|
| pump_core | 125.38 x 33.20 | 4,163 | core_mismatch |
| pfd | 46.72 x 15.99 | 747 | pfd_skew |
| pump_bias | 125.00 x 106.00 | 13,250 | bias_offset |
| loop_filter | 155.41 x 120.16 | 18,674 | filter_tau |
| total | | 36,834 | |

The top level, which places the cells and joins them, is not drawn yet, so the wiring between the cells is still the schematic's estimate in spice/hibpump.sp and spice/charge_pump.sp.

The pump core's PMOS source units and the PMOS replica form one common-centroid row, with the replica in the middle and a dummy at each end. The DN units, the NMOS replica and the input diode form a common-centroid group of two rows below it. The UP drivers and switches sit on the left and the DN ones on the right, mirrored about the vertical axis of both groups, so the two sides see the same wiring.

![Layout of the pump core](pump_core.png)

*Layout of pump_core (`make picture`).*

The PFD is one row with the ref half on the left and the fb half as its mirror image, so up and dn see the same wiring. Each half of the reset AND holds the devices that its own flop drives. The reset driver, the rppd of the reset delay and the en delay chain sit on the axis.

![Layout of the PFD](pfd.png)

*Layout of pfd (`make picture`).*

In pump_bias every device and wire lies on Metal1 to Metal3 under the five MIM capacitors, each with its bottom plate on its low-impedance net (vss, vdd, c1, or dump for the Miller capacitor). The dump half is on the left and the replica half on the right. Each ota's input pairs are interdigitated in ABBA order between dummies, and each mirror sits between dummies.

![Layout of pump_bias](pump_bias.png)

*Layout of pump_bias (`make picture`).*

The loop filter's C1 is four plates in a 2 x 2 array, with C2 and one straight rppd beside it on the side that faces the pump, where vctrl and c1 leave the cell.

![Layout of the loop filter](loop_filter.png)

*Layout of loop_filter (`make picture`).*
