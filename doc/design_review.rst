Design review
=============

Before any circuit was drawn, the plan went to reviewers who had no part in it and who worked concrete cases through it. A second review of the plan followed. The cases that held are listed below with their fixes, and each fix was built and simulated. The last column gives the bench for each case and what it gave on the schematic. Figures marked *run* come from ``signoff run signoff/hibpump.toml`` on the version in this commit, with the pump core extracted. Figures marked *review* come from ``make review`` on the first cut (schematic), which was not run again after the repairs below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Bench and result
   * - R1
     - high
     - A long-channel source switched at its rail holds 30 to 110 fC of gate charge, which flows into vctrl when the switch opens. At tt with vctrl held at 0.55 V that is about -0.7 to -1.1 ns of static offset, 14 mV of ripple and a pump bench reading of 67 and 13 uA.
     - The sources stay on and their currents are steered at the drains by transmission gates, to vctrl or to a dump node that an ota holds at vctrl. Half-width compensating devices sit on the vctrl-side switches. vbp and vbn are decoupled.
     - core_pulse (review), vctrl held at 0.55 V, single pulses of 0.15 to 2.35 ns. UP and DN slopes against the DC current: +2.4% and +3.2% at tt, +1.8 to +2.4% at the ff corners, +5.1 to +5.8% at the ss corners. Intercepts -1.2 fC at tt, -0.3 to -0.6 fC at ff, -3.2 to -3.6 fC at ss. Pulse pairs of 250 ps leave -0.07 to -0.90 fC over the five corners. vbp and vbn move at most 2.2 and 1.1 mV. The slope and intercept aims (2%, 1 fC) are missed, mostly at ss, where the shortest pulse is partly lost. The rows that depend on them (static offset, ripple, pump current) hold at every corner.
   * - R2
     - high
     - A bias leg of switch copy, PMOS diode, NMOS cascode and NMOS replica needs 1.25 to 1.45 V. At 1.08 V the cascode is in triode and the replica drain sits 0.1 to 0.25 V below 0.55 V, costing 3 to 5.5% of mismatch.
     - The replica branch is one PMOS unit and one NMOS unit, each behind a unit switch copy, joined at node R. Nothing is stacked on a cascode.
     - core_op (review) at five corners and at tt with 1.08 V. Least bias margin Vds - Vdsat 83 mV (ff_hot) to 224 mV (ss_cold), 179 mV at 1.08 V. R - vctrl 1.3 to 2.1 mV. In 8 mismatch samples at 1.08 V, R - vctrl spreads from -3.3 to +5.2 mV.
   * - R3
     - high
     - With an exact replica at a fixed 0.55 V the kit's NMOS at L = 4 um moves by -3.9% and +3.2% at the ends of the control range, which gives about 4% of mismatch there. A fixed-reference NMOS-input amplifier cannot follow vctrl.
     - The replica ota compares R with vctrl and drives vbp. It has NMOS and PMOS input pairs in parallel for the 0.3 to 0.8 V range at ss_cold and 1.08 V.
     - dc_mismatch (run): worst mismatch over 0.35 to 0.75 V is 0.010 to 0.039% at the five corners, and at most 0.045% over 0.3 to 0.8 V (ff_hot). stability (run): replica loop 53.9 to 59.5 degrees, dump loop 69.3 to 86.0 degrees.
   * - R4
     - medium
     - A copy of the whole 40 uA switch in a 10 uA branch drops a quarter of the voltage, so the output settles near 31.8 uA and the two sides differ by about 4.5%.
     - Every steering switch is four unit switches, one per source unit, and each reference or replica branch has one unit copy, always on.
     - core_op (review): each source drain within 2.1 mV of its replica's (ff_hot), Iup and Idn 39.8 to 42.6 uA at the five corners.
   * - R5
     - medium
     - NMOS units of L = 2 um give a sigma of about 1.9% per pair, so 3 sigma is about 6.6% before the mean.
     - NMOS units of L = 5 um, PMOS units of 2 um, switch copies from units, for a target of 4%.
     - mismatch_mc (run, extracted core): 40 samples at 1.08 V, mean and 3 sigma from -2.40 to +2.31%. ``make mc300`` (extracted core): 300 samples at 1.08 V, sigma 0.80% at vctrl 0.55 V, mean and 3 sigma from -2.39 to +2.39%, worst sample +2.65% over 0.35 to 0.75 V. The first cut's schematic gave -2.43 to +2.49%.
   * - R6
     - medium
     - The offset terms summed to the 20 ps limit itself, and they add linearly at a corner. The reset pulse varies more than two times over the corners.
     - A budget of 13 ps as a linear sum, and the reset pulse held inside a window.
     - spo (run): +6.0 ps at tt, +1.4 (ss_cold), +5.9 (ss_hot), +5.0 (ff_cold) and +5.6 ps (ff_hot), inside the 16 ps budget (13 ps and the wiring term of C1). Mismatch at 0.55 V is at most 0.032%. pfd_reset (review): reset pulse 171 to 311 ps, longer than planned at the ss corners (design notes).
   * - R7
     - medium
     - At ss_cold Vtn + Vtp is above the supply, so the driver inverter and the TG switch at different input levels and the UP window is 10 to 20 ps wider than DN.
     - Each PFD output is squared by an inverter pair before the split into inverter and TG.
     - core_drive (review), 1 ns pulses timed by their charge. UP minus DN effective width -10.1 ps at tt, +8.3 (ss_cold), -4.1 (ss_hot), -11.2 (ff_cold) and -2.7 ps (ff_hot). The aim of 5 ps about the tt value holds at ff_cold only. The static offset, which this difference feeds, holds at every corner.
   * - R8
     - medium
     - The vctrl slope times 22 pF gives Icp x 1 ns / T, not Icp. Redistribution from 2 pF to 20 pF biases a fitted slope by 11%, a sign was lost, and a power-up pulse adds 0.83 pC.
     - Each half's charge per cycle comes from the filter's stored charge C1 v(c1) + C2 v(vctrl), with C1 and C2 measured at the corner in the same deck, skipping 6 cycles after the start and after the sign change, printed as magnitudes.
     - lf_measure (run, row pump_measure): a known 40 uA, 1 ns pulse each period of each sign, with and without a 0.8 pC first pulse, at two sampling phases, reads 39.86 to 39.90 uA at every corner. The 0.3% shortfall is the VCO gate load, which the stored charge leaves out.
   * - S1
     - high
     - Second review. The replica loop sets the UP current equal to the DN replica's at Vds = vctrl, which is zero at 0 V. With a discharged filter, an ota offset that asks for R below vctrl holds vbp at vdd, the UP source stays off and the PLL never starts. A power bench ramped from 0 V reads the dead pump about 60 uW low.
     - A start-up device senses a quarter-size copy of an UP unit and pulls vbp down while the UP current is below about 30% of nominal. In the control range the loop holds the full current and the device is off. The power bench starts at the 0.55 V lock point.
     - core_startup (run, rows startup, startup_mc and startup_off): vctrl reaches 0.35 V from 0 V in 222.3 to 352.3 ns at the five corners, and 250.0 to 374.1 ns in 10 mismatch samples at tt and at ss_cold. The first cut sampled tt alone, on the false reason that the kit draws mismatch only there; it draws it at each row's corners, and ss_cold gives the weakest start. The device carries at most 8.6 pA over 0.3 to 0.8 V, and 139.4 pA at the crossing ff_hot_wcs.

Review of the first cut
-----------------------

The first cut was reviewed as a netlist, with short decks run on the landed circuits (F), and the split of the pump into a drawn core and a schematic bias cell was read before drawing (C). Each case is kept as a bench with a row of the project's own where it can fail again.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Bench and result
   * - F1
     - high
     - The replica loop slewed R at about 4 mV/ns while a pump pulse moves vctrl at 20 mV/ns. After a 15 ns UP pulse in the filter the next pulse carried 1.38 times its charge, the start-up device conducted after vctrl was returned from near vdd, and pulses in a free filter delivered up to 24.8 fC more than with vctrl held.
     - The replica ota compares R with the filter's C1 node, which equals vctrl at lock and moves slowly. R is tied to C1 through 25 kOhm and a 5 pF blocking capacitor, and vbp carries 2 pF as the dominant pole, so a move of C1 reaches R without moving vbp. With a Miller capacitor at R instead, vbp still moved about 10 mV after the long pulse (12.4% step error with the C1 reference alone, 6.2% with a cancelling capacitor from C1 to R).
     - core_step (run): step_error_pct -2.9 to +2.8% (row step_recovery, 5%), free_gain_pct -2.1 to +1.0% (row free_gain, 5%), start-up device at most 3.3e-5 nA (row startup_quiet, 10 nA). stability: replica loop 53.9 to 59.5 degrees.
   * - F2
     - high
     - The dump ota sourced about 17 uA, but the dump node must take the other side's full 40 uA while one side is steered to vctrl, so dump fell to 0.05 V with UP held. The two otas shared their bias lines.
     - A two-stage dump buffer in push-pull: the ota drives an NMOS sink, and a copy of the sink current is taken out of the PMOS source's mirror, so the source turns down as the sink turns up. Both halves rest at 61 uA, and the output transconductance is about 1.8 times that of the sink alone. A class-A version with an 80 uA source held dump as well but drew 315.6 uW at tt, and a floating class-AB stage was ruled out because two gate drops and headroom take about 1.0 V of 1.08 V at ss_cold. Each ota has a bias line of its own.
     - dump_hold (run): dump within 31.3 to 40.5 mV of vctrl during one-sided 10 ns pulses at 0.35, 0.55 and 0.75 V (row dump_hold, 50 mV). stability: dump loop 69.3 to 86.0 degrees. power 208.0 uW at tt (limit 300 uW).
   * - F3
     - medium
     - The ota inputs put about 0.45 pF on vctrl, so the shunt was 2.45 pF and the third pole about 18% low.
     - The replica ota moved to C1, and the shunt capacitor is 1.82 pF, because the pump still adds about 0.18 pF.
     - vctrl_cap (run): 1.968 to 2.013 pF from 5 to 20 MHz at tt (row shunt_cap, 1.9 to 2.1 pF). The planted fault that draws C2 at the full 2 pF is caught by this row.
   * - F4
     - medium
     - qsweep stepped by 250 ps beyond 100 ps, so 100 to 250 ps, where the pulses pass the reset width, was never sampled.
     - 100 ps steps over -2 to +2 ns, 50 ps steps within 500 ps and 10 ps steps within 100 ps, each measured in the cycle after its step, with the charge integrated in the circuit (design notes). ``make qsweep_fine`` takes 10 ps steps everywhere at tt and ss_cold.
     - qsweep (run): no reversal at any corner, least gain of a 10 ps step 76.7% (ss_cold) to 97.5%. qsweep_fine (schematic, before the repairs): no reversal, least gain 84.4% (tt) and 108% (ss_cold) within 100 ps, 59.6% or more anywhere.
   * - C1
     - high
     - A driver line that couples 1 fF more to a source drain than its complement leaves about 0.66 fC a cycle, about 16 ps of offset.
     - up_drain runs on Metal2 between vdd shields and dn_drain between the vss source lines. No driver line crosses a drain, and each true and bar pair runs side by side. The offset budget carries a wiring term of 3 ps (0.2 fF of imbalance a drain).
     - Extraction: true minus bar coupling 0.016 fF on up_drain and 0.019 fF on dn_drain (design notes). spo on the extracted core (run): +1.4 to +6.0 ps.
   * - C2
     - medium
     - Each fF from a driver line onto vctrl gives about 0.47 mV of ripple at 1.08 V, doubled by the mirrored half.
     - vctrl runs on Metal3 over a vss shield between the two groups. Inside each switch group, about 9 um a side, it is not over the shield, where the Metal2 strips join.
     - Extraction: about 0.51 fF a side from every driver line. ripple on the extracted core (run): 0.68 to 0.95 mV.
   * - C3
     - medium
     - The start-up sample row sampled tt alone on the false reason that the kit draws mismatch only there. ss_cold gives the weakest start.
     - The row startup_mc samples tt and ss_cold, and S1 above is corrected.
     - startup_mc (run), see S1.
   * - C4
     - medium
     - Seeds are dealt in netlist order, so the split and the flat extracted core draw new samples, and mismatch_mc can move by about 0.3 point with nothing wrong.
     - The corner rows were compared across the split (design notes). mismatch_mc runs on the extracted core.
     - Split at tt: every row figure equal, the pump current within 0.005 uA. mismatch_mc (run, extracted core): mean and 3 sigma -2.40 to +2.31%. ``make mc300`` on the extracted core: mean and 3 sigma -2.39 to +2.39% (design notes), against -2.43 to +2.49% for the first cut's schematic.
   * - V1
     - high
     - The static offset was held at vctrl 0.55 V only. With vctrl held elsewhere (extracted core) it read -17.1 ps at 0.65 V (ss_hot), -13.2 ps at 0.75 V (ss_cold) and +10.6 ps at 0.35 V (ff_cold), and jumped by up to 20 ps between neighbouring levels at the ss corners.
     - The transmission-gate switches handed over between their halves at different vctrl on the two sides (design notes). UP now steers with PMOS alone and DN with NMOS alone, and the split inverter trims the lag. This changes the plan's switch and wants the same review.
     - spo and the own row spo_range (run, extracted core), vctrl held at 0.35, 0.45, 0.55, 0.65 and 0.75 V at every corner: -2.93 to +9.98 ps, within the 10 ps target at every point. Before the bias cell was merged, ``signoff sim`` read up to +12.75 ps at ff_hot 0.35 V (design notes).
   * - V2
     - high
     - Power at lock was 293.7 uW against 300 uW, with the dump buffer taking about 105 of the 168 uA of the idle block.
     - A low-rest-current push-pull dump buffer with a source clamp, ota tails of 2 uA, bias legs of 2 and 0.5 uA, and a budget line for every consumer. The power bench read the replica loop's settling after the supply ramp (232 against 206 uW at tt) and now measures from 1 us.
     - power and power_margin (run, extracted core): 208.0 uW at tt. The 200 uW design target is missed after three recorded attempts and stands in signoff/pending. dump_hold at most 40.5 mV, step_recovery -2.9 to +2.8%, stability 53.9 and 69.3 degrees at the least (run).
   * - V3
     - medium
     - The model bench ran three decks side by side, so ``-j 8`` put up to 18 simulations on 8 cores, single runs took up to 361 s and CI 22 min 45 s.
     - Every command bench runs its decks one after another. The held benches integrate the charge in the circuit, the static offset comes from two stepped runs instead of a secant search, qsweep takes 100 ps steps beyond 500 ps, and the wake, model and pump benches run shorter (design notes, CI over 25 minutes).
     - Clean-clone CI of commit 109c415: 24 min 4 s, longest single run the model bench at ss_cold (217 s), qsweep at most 204 s. The run before, on nearly the same benches, took 28 min 8 s on a slower hour of the machine (design notes).
   * - N2
     - medium
     - The first budget left 40 uA for the dump buffer, both otas and their bias, less than the otas, bias lines and sense alone took.
     - A line for every consumer in the budget.
     - Supply current by consumer at rest (hand operating point, tt, datasheet): pump path 41.7, replica 10.4, dump output stage 55.2, dump ota 8.6, replica ota 4.7, bias lines 7.0 and start-up sense 0.8 uA, 128.4 uA in all. The switching current of the PFD and drivers makes up the rest of the 208.0 uW at lock.

   * - N3
     - medium
     - With the bias merely switched off, the long lv NMOS devices with a drain at vdd leak about 1.3 uA at ff_hot (XNdump_ref alone 166 nA), and an unclamped gate of the dump output stage floats to 0.30 V and draws 19 uA in the copy leg.
     - Series switches in the drains of the bias legs on vbn, clamps on the gates of the dump output stage, the ota bias lines and the start node, vbp pulled to vdd, and a power-down current row at every corner.
     - power_down (run, extracted core), en low and both clocks at 48 MHz: 0.0010 to 0.874 uA over the five corners, 0.020 uA at tt (row pd_current, 2 uA). The planted fault that clamps start to vss is refused by this row (run).
   * - N4
     - medium
     - A long discharge switch on vctrl leaks 9.3 nA at ff_hot with vctrl at 0.55 V, and two of them add about 9.6 ps of static offset.
     - Each discharge path is two 0.3/0.13 um NMOS devices in series.
     - Hand run at ff_hot: 0.23 nA for the pair. spo at ff_hot (``signoff sim``, extracted core): 4.16 ps, against 4.02 ps without the discharge devices and 3.39 ps before the power-down circuit. discharge: vctrl and C1 within 0.08 mV of vss 2 us after en falls from 0.55 V at every corner.
   * - N5
     - medium
     - After power-down the bench's 10 uA must charge about 4 pF on vbn, 154 to 207 ns, on top of a pump-up of up to 352 ns.
     - vbn is never cut. Only the legs that mirror it are opened, so the input diode keeps vbn at its level.
     - wake (run, extracted core): 96.8 to 405.3 ns over the five corners. wake_mc (run): 136.7 to 162.5 ns at tt and 360.3 to 444.1 ns at ss_cold in 10 samples each. A hand run with the bench current starting together with en took 302 ns at tt, against 147 ns with vbn held.
   * - D1
     - low
     - Offset and pump-up figures omitted their conditions: nominal devices, bias settled.
     - Conditions stated.
     - Hand runs, extracted, commit 3a406fd: spo on 40 samples at tt, 1.08 V, 4 beyond 20 ps; 20 ns supply ramp, 493 ns at ss_cold.
