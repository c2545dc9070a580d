# Design notes

Each entry is a failure met while the block was built, with its cause and the fix, followed by the records that the design review asked for. Figures are from the schematic, at tt unless a corner is named. They come from `signoff sim` runs of the bench named, on the version of that step, except where an entry says hand runs, which are plain ngspice decks of the same netlists.

## PFD

**Reset pulse too short at ff_cold.** The first reset path was gate delay alone. It gave 95.7 ps at ff_cold and 234 ps at ss_hot (pfd_reset), a spread of 2.45 times, while the plan's window of 100 to 250 ps allows only 2.5. Gate delay follows the corner more than an RC does, so we put an rppd resistor (0.5 x 9 um) in front of the reset driver's gate and made the gate loop faster. The pulse then spread 1.93 times, 115 to 222 ps over the five corners.

**Reset pulse too short for the pump.** With a reset pulse of 138 to 153 ps the pump's switches did not open fully on the short side of each cycle, so the reset-width pulses were mostly lost. The pump bench read 47.3 uA with ref leading and 41.3 uA with fb leading, and the charge gain near zero phase error was about twice Icp. We doubled the reset resistor to 0.5 x 18 um. The pulse is now 171 to 311 ps over the five corners, longer than the planned 100 to 250 ps at the ss corners, because a shorter pulse brings the loss back there. The cost is a little more offset from mismatch times pulse width (under 0.2 ps at 0.05% mismatch) and a little more noise.

## Pump core

**Low ota gain and a short input range.** A plain complementary five-transistor ota had a gain of about 30, because the kit's lv NMOS reaches an intrinsic gain of only 30 to 50 at these lengths. Its NMOS half also stopped working at 0.8 V, and one mismatch sample at 1.08 V reached 10% mismatch. The ota now sums the currents of its NMOS and PMOS pairs in diodes, with cascoded NMOS mirrors.

**ota offset.** A systematic offset of 2.5 mV came from unequal current densities in the ota's diodes. Halving the single-current diodes brought it to 1.5 mV.

**Replica loop phase margin of 11 degrees.** Slow mirrors and a misplaced nulling resistor caused it. The mirrors were shortened to L = 1 um and the loop compensated with 2.4 pF of Miller capacitance and a 23 kOhm nulling resistor, which gives 75.6 degrees at tt and 61.0 at ff_cold.

**Weak drivers.** The first driver chain had edges of 350 ps and swallowed pulses of 150 ps. The chain was resized.

**Inverter and TG edges of different shape.** With the two edges matched at mid-rail, their shapes still differed, which cost -3.9 fC on each UP pulse and -7 fC on each pulse pair (about -170 ps of static offset). A pair of equal inverters after the split now makes up_true and up_bar, and the TG was tuned on the pulse-pair charge. The pair's net charge was then within 0.7 fC at all five corners.

**Coupling into vbn.** The ota tails were biased from vbn and carried the dump ota's swings into the DN sources. The tails now hang on an ota bias diode of their own.

**Slow dump recovery.** With 2 uA tails the dump ota could not restore the dump node between pulses. Its tails were tripled and its capacitor raised to 3.75 pF.

**Switch spikes and ripple of 5 mV.** vctrl jumped by about +5 mV as the switches turned on and -5 mV as they turned off, because up_bar and dn_bar lagged up_true and dn_true by 22 ps on the leading edge and 14 ps on the trailing one (hand runs), and each compensating device followed the opposite line. We tried three fixes in turn:

- Larger always-on TGs aligned the edges to within 9 ps and halved the spike charge, but the net charge at zero phase error then moved with the corner (+3.4 fC at ff_hot, -0.2 fC at ss_hot, hand runs with vctrl held). A stronger DN input inverter cancelled it at tt only. That skew grew from 10 ps at tt to 40 ps at ss_cold, and the static offset read +28 to +43 ps at the ss corners and -25 to -47 ps at the ff corners.
- With the compensating devices re-driven and 2/4 um unit switches, the offset held everywhere but the ripple read 3.0 to 4.1 mV, from the channel charge of the switches.
- The version built keeps the TG small, so up_bar lags up_true by about 24 ps at tt and the vctrl and dump paths overlap at both edges. Each compensating device is driven from the input of the inverter that drives its own switch, so it cancels that switch's feed-through on the same edge. The unit switches are halved to 1/2 um, which drops at most 43 mV at the headroom end of each source. The offset is -2.7 to +7.5 ps and the ripple 1.0 to 1.5 mV over the five corners.

Three other levers were measured in hand runs and dropped. The dump switch width moves the net charge by the same ratio at every corner, so it cannot correct tt and ff_hot apart. Dummies on the drain nodes left -3.7 fC and spikes of about 10 fC. The compensating device width only trades the positive spike for the negative one.

**Static offset moved with the held level.** The signed-off core held the static offset at vctrl 0.55 V only. With vctrl held at the other levels of the control range (spo bench, extracted core) it read -17.1 ps at 0.65 V at ss_hot, -13.2 ps at 0.75 V at ss_cold and +10.6 ps at 0.35 V at ff_cold, and it jumped by up to 20 ps between neighbouring levels at the ss corners (-2.8 to -13.2 ps from 0.65 to 0.75 V at ss_cold, +2.8 to -17.1 to +3.9 ps from 0.55 to 0.75 V at ss_hot). The current mismatch at the held level (0.032% at ss_hot 0.65 V, -0.006% at ss_cold 0.75 V) and the dump node error (under 1 mV at those points) are far too small to explain it. The cause is the transmission-gate steering switch:

- At 1.08 V in the ss corners, Vtn + |Vtp| of a 0.13 um switch is close to the supply, so a gate has a dead band in the middle of the range. Each drain sits away from vctrl by the switch drop, the UP drain above and the DN drain below, by up to 78 and 235 mV at ss_cold 0.65 V against the 45 mV that the plan assumed.
- As vctrl rises, each switch hands its current over from the NMOS half to the PMOS half. Because the two drains sit on opposite sides of vctrl, the UP switch hands over at a lower vctrl than the DN switch. At ss_hot 0.55 V the UP switch carried 89% of its vctrl charge in the PMOS half and the DN switch 83% in the NMOS half, at 0.65 V 99% and 22%, at 0.75 V both 100% PMOS.
- The halves are driven by lines 28 to 36 ps apart at the ss corners (the bar lag). An NMOS half makes before it breaks on the leading edge and breaks before it makes on the trailing one, a PMOS half the other way round, and each half reaches its threshold at a different point of an edge of 45 to 80 ps. A side that steers through one half therefore has a different effective window than a side that steers through the other. Between the two hand-over levels UP and DN steer with different halves, and the offset jumps.
- The drain moves by 50 to 60 mV during the gap on the leading edge (ss_hot 0.65 V) and has not settled when the 290 ps reset pulse ends, and what is left goes to the dump node.
- At ff_cold 0.35 V only the NMOS halves conduct. The gap on the trailing edge sends more of their channel charge into vctrl than they take from it on the leading edge, with the same sign on both sides, so the offset there moved by about 5 ps for each ps of lag.

We made UP steer with PMOS alone and DN with NMOS alone, compensation and replica copies to match. A drop across such a switch raises its own gate drive (Vsg of the UP PMOS is the UP drain voltage, Vgs of the DN NMOS is vdd less the DN drain voltage), so each switch stays in one regime over the whole range, and the offset now moves smoothly with vctrl. The figures, the attempts before it and the final runs are under Records.

## Large-signal repairs

Figures in this section are from `signoff sim signoff/hibpump.toml BENCH --corner C --samples 0`, one bench at one corner, on the schematic of pump_bias with the pump core as the run names.

**Replica loop still moved after the C1 reference.** Referencing the replica ota to C1 removed the slewing, but the 2.4 pF Miller capacitor sat between vbp and R. When R followed C1 after a 15 ns pulse, the capacitor coupled most of that move onto vbp, and the UP current ran 12.4% high (core_step, tt). A cancelling capacitor from C1 to R took it to 6.2% at tt and 8.5% at ff_cold, with 48.8 degrees of margin at ff_cold; smaller Miller capacitors (8.8% at 57.9 degrees, 6.5% at 39 degrees) and other nulling resistors (5.6 to 6.9% at about 43 degrees) did no better. We took the Miller capacitor off R, tied R to C1 through 25 kOhm and a 5 pF blocking capacitor, and made 2 pF on vbp the dominant pole. The blocking capacitor keeps the ota offset from flowing into C1. step_error_pct is now within about 4% at every corner, with the pump core extracted (README).

**Start-up slowed by the C1 reference.** C1 trails vctrl by the drop across the filter resistor during pump-up, so the start-up device carried the pump-up, which took 381 ns at ss_cold, and 3 of 10 ss_cold samples missed 400 ns. The start-up device is now 10 um wide and trips at about a third of the UP current (30% since the entry on the start-up device below). The margin is thin (see the start-up rows).

**Start-up leakage at ff_hot.** With 2.5 pF on vbp the ota slewed vbp too slowly as vctrl passed 0.3 V during pump-up, and the start-up device carried 1.1 nA at ff_hot (row startup_off, 1000 pA). A larger blocking capacitor (20 kOhm and 7.5 pF) made it 1.5 nA. With 2 pF on vbp and 25 kOhm and 5 pF it reads 0.70 nA, against 0.42 nA before the repair, so the margin is smaller.

**Dump buffer with an AC-coupled source gate.** A 100 kOhm and 1 pF network to the PMOS source of the class-A dump buffer cut its error by about 10%, but left a 140 ns settling tail, and the source then averaged 136 uA at lock, so power read 337 uW.

**Dump loop gain read 394 degrees.** A break at the dump ota's output left the Miller capacitor closing a positive loop around the ota. The injection now sits at the ota input, behind a 2 kOhm series resistor.

**Power at lock over its limit.** The class-A dump buffer's 80 uA source took the power at tt to 315.6 uW against 300 uW (signoff run on a clean clone, extracted core). A 60 uA source brought it under the limit, but dump_hold then read 52.5 mV at ss_hot and 53.9 mV at ff_hot against 50 mV (signoff sim, one corner each). The dump node sagged for about 8 ns at the start of a one-sided pulse, while the ota moved the sink gate by about 50 mV (hand run, ss_hot). We then tried, each with `signoff sim` at the named corners and the core extracted:

- a 0.6 pF Miller capacitor with the 60 uA source: dump_hold 52.8 mV at ss_hot, and the buffer margin fell to 27.3 degrees at ff_cold;
- a sink of twice the width with the 60 uA source: 49.8 mV at ss_hot and 57.0 mV at ff_hot;
- 7.5 pF on dump with the 60 uA source: 38.6 and 41.9 mV, 45.1 degrees at ff_cold, and with a 1.4 pF Miller capacitor 61 degrees, but step_recovery then read 5.8% at ss_hot, and with a 7.5 kOhm nulling resistor 10.1% at ff_hot, because dump overshot after the 15 ns pulse and the next pulse shared that error with the drain capacitance;
- a push-pull output, in which a copy of the sink current is taken out of the source's mirror, so the source turns down as the sink turns up. With I_B set for about 57 uA at rest, a 1.4 pF Miller capacitor and 3.75 pF on dump, dump_hold read 52.2 mV at ff_hot. With 5.5 pF on dump, 46.8 mV and step_recovery 5.1% at ff_hot. Three tails per ota pair instead of two made dump_hold worse (55.3 mV at ff_hot) and the power 292 uW.

The buffer is now the push-pull version with 61 uA in each half at rest, a 1.4 pF Miller capacitor and 5.5 pF on dump. A signoff run of the whole configuration (extracted core) read 292.97 uW at tt, dump_hold at most 42.6 mV (ff_hot), step_recovery -3.8 to +3.4% and a buffer margin of at least 65.0 degrees. The output transconductance is about 1.8 times that of the sink alone, and this, not the rest current, is what holds dump. At tt the supply carries 168 uA with the PFD idle (hand run, operating point, schematic core) and 244 uA on average at lock, so about 76 uA is the switching current of the drivers and the PFD.

**Start-up device still on at vctrl 0.3 V.** The crossings run of the push-pull circuit read 3.9 nA in the start-up device at ff_hot with wcs passives (row startup_off, 1000 pA), as vctrl passed 0.3 V during pump-up. The device was still switching off there, falling about a decade every 13 mV of vctrl. A sense current of 0.64 uA (trip at about 27%) made it 1.2 pA, but the pump-up at ss_cold took 355 ns against 335 ns. The sense device is now 6.5 um long (0.74 uA, trip at about 30%): 139 pA at ff_hot_wcs, 338 ns at ss_cold and at most 374 ns in the 10 ss_cold samples (signoff sim, core_startup). The clean-clone signoff run of commit 6b4a263 then read 352.3 ns at ss_hot (335.8 ns before the trim), the thinnest start-up margin at the five corners.

**ota offset at ss_hot.** At 0.75 V and ss_hot the 8 um NMOS input pair ran at 50 to 100 mV of Vds and gave a 15 mV systematic offset. The pair is now 3 um wide.

**core_step too slow.** A 10 ps tstep forced a 10 ps maximum step and the run took over 4 minutes. 100 ps brought it to about 100 s.

## Power at lock

The specification allows 300 uW at lock (tt), and the design target is 200 uW. Before this work the power bench read 293.7 uW, and an operating point of the idle block (hand run, tt, vctrl held at 0.55 V, up and dn low) put 81.3 uA in the dump output stage, 18.5 uA in the dump ota and 11.2 uA in the two bias lines. Figures below are from `signoff sim signoff/hibpump.toml BENCH --corner C --samples 0 -j 1` with the pump core extracted, unless an entry says hand run.

**The power bench reads the replica loop settling.** The bench ramps vdd over 100 ns and averages from 204 to 412 ns. A hand run of the same deck with the device currents saved shows the UP sources at 82 uA against 42.5 uA in the DN sources through that window, with c1 rising from 0.54 to 0.64 V, and the previous circuit gives 77 uA. The dump sink takes the difference. A hand run of 2.1 us of an early form of the first attempt below (dump ota at 1.5 uA per pair) read 152.9 uW in its last 10 periods, where UP and DN both carry 42.6 uA and c1 has settled at 0.661 V, against 202.3 uW from the bench. The bench figure is the row's figure, so every power figure below is the bench's, but a stage whose source turns off while the sink takes 34 uA looks cheaper in the bench than at lock.

**The bench now measures at lock.** We moved the power bench's window to ten periods from 1 us, with a 100 ps step. One run of the merged circuit (tt, extracted core before the single-type steering, low-power bias with the power-down devices) printed the window average at several starts: 232.25 uW from 0.2 us, 206.98 from 0.6 us, 206.44 from 1.0 us and 206.45 from 2.2 us. The earlier figures in this section were taken with the old window and are kept as they were measured.

**Output stage.** The push-pull stage keeps its form: the ota drives the NMOS sink, and a copy of the sink current is taken out of I_B in the diode that drives the PMOS source. With a copy ratio n and a source-to-diode ratio k, the source carries k (I_B - I_sink / n), so the rest current is k I_B / (1 + k / n), the source can reach k I_B, and the copy leg costs I_sink / n. The old stage had k = 8 and n = 9.7, so both halves had to rest at 61 uA to source 110 uA. With k much larger than n the rest current is close to n I_B and the source reach is k I_B, so a small I_B gives a small rest current and a large reach. The sink is wide (20/0.5 um) so that it stays in weak inversion, where it has the most transconductance for its current.

We tried, each judged on dump_hold, core_step and stability:

- Rest current about 12 uA (k = 30, n = 5), 15 pF on dump, a 1.4 pF Miller capacitor and a dump ota of 1 uA per pair: power 192.35 uW, dump_hold 36.35 mV at ff_hot, buffer margin at least 76.7 degrees, but step_recovery -7.50% at tt. The buffer's unity gain fell to 3.4 MHz (tt), and dump lagged vctrl as vctrl relaxed towards c1 after the 15 ns pulse. The shunt capacitance at vctrl also rose, from 177 to 200 fF of the pump's own share (core_step). A second capacitor from dump to the source gate, and one from the sink gate to the source gate, each cost the buffer its margin (16 and -18 degrees at ff_hot, hand AC runs), the second because it closes a positive loop through the copy mirror.
- Rest current 31.6 uA (k = 107, n = 20), 5.5 pF on dump, a 1 pF Miller capacitor with 5 kOhm, a dump ota of 2 uA per pair: unity gain 14 MHz and 66.6 degrees at ff_hot (hand AC run), dump_hold 40.13 mV at ff_hot, power 205.27 uW, but step_recovery +8.02% at tt. During the 15 ns DN pulse the copy current passed I_B, dump_src rose to vdd and the source turned off, and it took 20 ns to come back because only the 0.3 uA of the diode pulled dump_src down.
- The same with a clamp that holds dump_src at the level of a few uA in the source: step_recovery 4.05% at tt, 2.76% at ss_hot and 9.14% at ff_hot, power 211.43 uW. With the rest current at 41 uA, -2.11% at tt and 6.41% at ff_hot, power 219.37 uW. With the rest current at 50 uA, 3.78% at ff_hot. A smaller Miller capacitor (0.73 pF) at 41 uA rang, 9.42% at ff_hot. A stiffer clamp at a higher level did not help (6.93% at ff_hot at 41 uA), because the UP pulses after the long pulse were off by as much as the DN pulses. A limiter in series with the copy device, tried before the clamp to keep the source on, took the copy device's drain too low and moved n with it (hand runs).

The stage built is the last one: a rest current of 50 uA in each half (tt), I_B 3 uA, the clamp, a 1 pF Miller capacitor with 5 kOhm, 5.5 pF on dump and a dump ota of 2 uA per pair. Its power is 229.78 uW at tt, so the design target of 200 uW is missed and stands in signoff/pending. The figures of the stage built, one bench at one corner each:

| Row (bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| dump_hold (mV) | 37.29 | 35.98 | 30.36 | 39.02 | 37.85 |
| step_recovery (%) | -2.74 | -2.19 | -1.91 | -3.71 | 3.85 |
| free_gain (%) | -2.44 | 1.00 | -0.57 | -2.99 | -2.12 |
| startup_quiet (nA) | 3.7e-10 | 8.3e-17 | 1.1e-07 | 9.9e-13 | 3.3e-05 |
| stability_buffer (degrees) | 79.42 | 85.61 | 83.35 | 69.00 | 71.14 |
| buffer unity gain (MHz) | 12.34 | 6.34 | 5.99 | 20.23 | 12.79 |
| stability_replica (degrees) | 58.18 | 58.07 | 59.88 | 54.41 | 55.57 |
| startup (ns) | 296.9 | 350.3 | 363.2 | 233.8 | 252.4 |
| startup_off (pA) | 2.2e-05 | 2.5e-12 | 0.028 | 2.3e-08 | 2.67 |
| mismatch (%) | 0.028 | 0.030 | 0.030 | 0.036 | 0.047 |
| function (uA) | 40.30 to 40.84 | 40.63 to 40.99 | 41.86 to 41.87 | 39.23 to 40.04 | 40.20 to 41.09 |

startup_mc reads 267.6 to 310.2 ns in 10 samples at tt and 307.1 to 379.7 ns at ss_cold. The spo bench reads -0.05 ps at tt, and the ripple bench 1.172 mV at tt and 1.062 mV at ss_hot. shunt_cap reads 1.989 to 2.039 pF at tt. Outside the rows this work had to hold, model_agreement reads 3.226% at tt and 3.751% at ss_hot (2.427% and 4.202% before), and qsweep reads no reversal and a least gain of 85.7% at tt and 83.9% at ss_cold. A 2.3 us hand run of the power deck reads 205.2 uW over its last 10 periods, with UP and DN at 42.65 uA and the output stage resting at 52.7 uA at vctrl 0.662 V, so the design target is missed at settled lock too.

**Bias legs of 0.5 uA.** Each ota has its own line of three legs, from one NMOS leg on vbn. With legs of 0.5 uA (0.5 um NMOS) on the replica line, the pump-up at ss_cold took 363.6 ns against 338.2 ns before (core_startup), and the start-up device carried 0.39 uA at the start against 0.49 uA. Legs of 1 uA, with every diode at the density of the one it replaces, give XNsense and the replica ota tails what they carried before (0.708 uA and 0.697 uA at ss_cold, hand operating point), and the pump-up takes 350.3 ns. The remaining 12 ns were not traced. The dump line keeps legs of 0.5 uA.

## Drawn core

**pSD spacing.** The PMOS units sit 0.24 um apart, under the 0.31 um implant spacing (pSD.b, 6 errors). One pSD now covers the whole row.

**Bias loop of core_dc found a false solution.** With an unbounded behavioural loop setting vbp, the bench settled at vbp of 3.5 kV, where gate current fed R. The bench now clamps vbp to the rails.

## Drawn PFD

The PFD is drawn by layout/pfd.py in one row, 46.72 x 15.99 um (747 um2). From the bottom it holds the rppd of the reset delay, the vss rail, a channel for the NMOS drains, the NMOS row, a channel for the gates, the PMOS row, a channel for the PMOS drains and the vdd rail. Each gate is one column with its NMOS below and its PMOS above on one poly line. Nets run on Metal2 tracks in the channels and are joined across the rows by Metal3 lines.

- The ref half lies left of the axis and the fb half is its mirror image, with the same tracks and Metal3 positions, so up and dn see the same wiring.
- Each half of the reset AND holds the three devices that its own flop drives: the PMOS and the top NMOS of one stack and the bottom NMOS of the other.
- The reset driver sits on the axis, with the en delay chain beside it. The rppd lies across the axis under the vss rail, and its ends run on Metal2 under the rail to Metal3 lines near the axis.
- ref and fb enter on Metal2 at the left and right edges. up, dn and en leave on Metal3 at the top edge, up and dn at the same distance from the axis.

**PCell width of fingered devices.** The first LVS run found XMrst_n, XMrst_p and XMrst_hold_n at a half, a half and a third of their widths. The PCell's w is the total over its fingers, and the script had given the finger width. It now gives the total.

**Metal2 and Metal3 area.** DRC found 13 Metal2 tracks under the 0.144 um2 minimum area (tracks with one pin) and 2 lone via pads on Metal3 at the resistor ends. Every track is now at least 0.5 um long, and the resistor ends run on Metal2 with no Metal3 pad.

**Notches at the via pads.** DRC found 32 Metal2 notches (M2.b), 5 nm steps where 0.31 um via pads stood on 0.3 um tracks. Tracks and Metal3 lines are now 0.31 um wide.

**Skew from the reset AND's line.** The first clean layout read +0.41 ps at tt (pfd_edges, extracted, first form of the bench below). The Metal3 line of both_b stood 2.7 um from up's line and 11.5 um from dn's, and the extraction gave 0.183 fF from both_b to up against 0.015 fF to dn. both_b falls as up and dn rise, so it slowed up alone. The line now stands on the axis (0.029 and 0.015 fF), and the skew reads 0.003 ps at tt.

The bench benches/pfd_edges.sp drives ref and fb from one pulse source through two sg13g2_buf_2 on the bench supply, with 5 fF of wire on each input. Each output carries 4 fF and a copy of the pump core's input inverter (3/0.13 and 6/0.13 um), which drives a copy of the core's second stage (6/0.13 and 12/0.13 um) with its output open, so the inverter's gate sees the core's Miller charge. The first two edges clear the power-up state. The bench prints the worst of the next four edges, because the row bounds every cycle, and the four agree within 0.0001 ps. A run takes about 10 s.

**Skew rounded to 0.01 ps.** The first bench took the skew as the difference of two crossing times, which meas keeps to 7 digits, so at 40 to 110 ns the skew came in steps of 0.01 ps (0.10 ps at ss_hot against 0.023 ps now). The skew is now one trig and targ measure from dn to up.

`signoff run signoff/pfd.toml -j 2` at commit f88bbc4 ends SIGNOFF PASS (extracted PFD):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| skew_ps | 0.0028 | 0.0272 | 0.0225 | -0.0046 | -0.0037 |
| skew_ps, fault pfd_long_up | 5.54 | 8.68 | 9.07 | 3.65 | 4.06 |

The planted fault takes up out at the ref edge along a lower track across the whole ref half, which adds 1.8 fF to up (4.03 fF against 2.21 fF on dn). LVS sees the same circuit, and the row refuses it at every corner.

Wiring capacitance from `signoff extract signoff/pfd.toml pfd`, each net's sum over all its neighbours:

| Net | fF | Net | fF |
|---|---|---|---|
| up | 2.22 | dn | 2.21 |
| q_ref | 5.83 | q_fb | 5.83 |
| qb_ref | 4.30 | qb_fb | 4.30 |
| rst | 20.05 | both_b | 10.77 |
| pfd.wiring_fF | 118.43 | | |

The schematic's wire loads came to 38 fF. rst is the largest switching net, because its gate track runs across both halves to the arming latches. At 1.2 V and 48 MHz the 80 fF of extra wiring can cost at most about 5.5 uW if every net switched every cycle.

The whole-circuit benches ran on commit 552afa0 (the same layout) with `signoff sim signoff/hibpump.toml BENCH --corner tt --samples 0 -j 1`, the pump core extracted, and pfd_reset also at ss_hot and ff_cold. "Before" is the last clean CI run with the PFD schematic and its wire loads, or for pfd_reset the run in Normal operation with the power-down devices.

| Bench | Before | PFD extracted |
|---|---|---|
| spo, offset_ps | 6.04 | 4.24 (4.18, 4.24, 2.06, 0.32 at 0.35, 0.45, 0.65, 0.75 V) |
| ripple, ripple_mv | 0.759 | 0.808 |
| power, power_uw | 208.00 | 210.75 |
| pump, icp_ua | 41.32, 41.674 | 40.94, 41.17 |
| pfd_reset, reset_ps (tt, ss_hot, ff_cold) | 219.66, 295.84, 171.1 | 244.21, 338.82, 183.3 |

The reset pulse is 11 to 15% longer, because rst and both_b carry more wire than the schematic's estimate (4 and 1 fF). The power at lock rose by 2.75 uW and stays over the 200 uW design target (signoff/pending). core_pulse drives the core directly and holds no PFD, so its figures do not move.

## Power-down

With en low the PFD holds its reset and stops both clocks at its input gates, and pump_bias turns off every bias leg except the input diode, so vbn keeps its level from the bench current. Every power-down device has a name that starts with its role (gate, en_delay, rst_hold in the PFD; sleep, cut, off and discharge in pump_bias) and sits in its own section of the netlist.

| Device | W/L (um) | Acts on | Why |
|---|---|---|---|
| XMref_gate_ne, XMref_gate_nc, XMref_gate_pe, XMref_gate_pc, XMref_gated_n, XMref_gated_p (and the fb copies) | 1/0.13, 1/0.13, 0.6/0.13, 0.6/0.13, 0.6/0.13, 1.2/0.13 | ref_gated and fb_gated, the clocks of the arming latch and edge gate | NAND with en and an inverter, so a running clock moves no node behind the input gate |
| XMen_delay1 to XMen_delay4 (n and p) | 0.3/0.13, 0.6/0.13 | en_hold | releases the reset four inverters after the clock gates open, so a clock that is high when en rises is not an edge |
| XMrst_hold_n | 6/0.13 | in series under XMrst_n | the reset driver becomes a NAND of both_d and en_hold |
| XMrst_hold_p | 0.5/0.13 | rst to vdd | holds the reset while en is low |
| XPsleep, XNsleep | 0.6/0.13, 0.3/0.13 | sleep | en inverted, for the NMOS clamps and discharge devices |
| XNcut_rep_bp | 2/0.13 | drain of XNrep_bp (replica ota bias, 2 uA) | cuts a leg on vbn |
| XNcut_dump_bp | 2/0.13 | drain of XNdump_bp (dump ota bias, 2 uA) | cuts a leg on vbn |
| XNcut_dump_ref | 4/0.13 | drain of XNdump_ref (dump output stage, 14 uA) | cuts a leg on vbn, with 24 mV across it at ss_cold (53 mV across the two 2 uA switches), which leaves XNdump_ref 239 mV above its Vdsat (operating point of the core_op deck, hand run) |
| XPoff_vbp | 1/0.13 | vbp | turns off the UP sources, the replica and the start-up sense |
| XPoff_rep_vbp, XPoff_dump_vbp | 0.5/0.13 | rep_vbp, dump_vbp | turns off the PMOS tails and bias legs of both otas |
| XPoff_dump_src | 0.5/0.13 | dump_src | turns off the PMOS half of the dump output stage |
| XPoff_start | 0.5/0.13 | start | holds XPstart off, which would otherwise pull vbp down against XPoff_vbp (631 uA at ff_hot) |
| XNoff_dump_out | 0.3/0.13 | dump_out | turns off the dump sink and its copy, whose gate would float to about 0.3 V |
| XNoff_rep_vbn, XNoff_dump_vbn | 0.3/0.13 | rep_vbn, dump_vbn | turns off the NMOS tails of both otas |
| XNoff_rep_vcn, XNoff_dump_vcn | 0.3/0.13 | rep_vcn, dump_vcn | turns off the cascodes of both otas |
| XNdischarge_vctrl_top, XNdischarge_vctrl_bottom | 0.3/0.13 each | vctrl to vss | discharges the filter, so the loop restarts from the state the start-up rows cover |
| XNdischarge_c1_top, XNdischarge_c1_bottom | 0.3/0.13 each | c1 to vss | as above |

Each discharge path is two short devices in series because its leakage enters vctrl in every cycle of normal operation. A hand run at ff_hot with 0.55 V across each device gave 0.23 nA for the pair, 0.65 nA for one 0.3/0.13 um device and 9.25 nA for one 0.15/1 um device. The clock gates keep the up and dn skew, because ref and fb pass identical gates.

The figures below come from `signoff sim signoff/hibpump.toml BENCH --corner C --samples 0`, with the pump core extracted and the other cells schematic.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pd_current_ua (power_down) | 0.0211 | 0.00110 | 0.0615 | 0.0280 | 0.975 |
| pd_vctrl_mv (discharge) | 0.00071 | 0.0110 | 0.0320 | 0.0015 | -0.0037 |
| pd_c1_mv (discharge) | 0.0026 | 0.0282 | 0.0719 | 0.00073 | -0.00088 |
| wake_ns (wake) | 146.6 | 395.4 | 307.9 | 94.2 | 103.2 |
| wake_ns, 10 samples (wake) | 138.3 to 177.6 | 367.6 to 485.5 | | | |

The planted fault start_held_on clamps start to vss in power-down, which leaves the start-up device pulling vbp down against XPoff_vbp. On a patched copy the power_down bench read 138.4 uA at tt, 244.5 uA at ff_hot and 82.4 uA at ss_cold, and the row pd_current refused it.

An operating point of the power_down deck at ff_hot with en low (schematic, hand run) gave 0.916 uA from vdd. The largest leakage paths are the inverters of the pump core's drivers (up to 81 nA a device), the dump copy leg (98 nA through XNdump_copy, a 3.5/0.5 um device with its gate at vss), the dump ota's output device into the dump_out clamp (31 nA), the reset stack of the PFD (31 nA) and the replica ota's output stack (27 nA).

**Power at lock rose by 4.6 uW.** The clock gates now charge the clock inputs of both flops from vdd, where the bench buffers charged them before. The power bench read 298.30 uW against 293.67 uW on the last commit before the change (tt). The row is still met, but the margin to the specification's 300 uW is 1.7 uW until the rest current of pump_bias and the otas is cut.

**Operating point in power-down at -40 C.** Three of ten mismatch samples of the wake bench at ss_cold (seeds 2, 5 and 7) stopped with "Transient op failed, timestep too small", and so did the power_down bench at the crossing of ss with 1.32 V and -40 C. In power-down many nodes carry only femtoamps at -40 C. With `.option rshunt=1e12` every wake sample converged (seeds 2, 5 and 7 read 367.6, 411.3 and 386.8 ns in hand runs of the signoff decks). The power_down bench takes 1e13, so that the shunts add at most about 0.03 nA to its figure. It then converged at the crossing and read 0.00110 uA at ss_cold against 0.00103 uA without the option.

**A primed start-up device overshot.** The restart takes about 100 ns at ss_cold before XPstart acts. The ota bias lines start within 50 ns, and then the 0.74 uA of XNsense pulls start down from vdd in about 70 ns (hand run, wake deck, ss_cold). We tried holding start at vss in power-down with XPstart cut at its vss end by a 4/0.13 um switch on en, so that XPstart pulls at once when en rises. wake_ns fell to 24.8 ns at ss_cold, but XPstart pulled vbp to 0.41 V before XNsense was biased, the UP current ran at several times 40 uA, and vctrl reached 0.90 V at 120 ns with C1 at 0.16 V (hand run, ss_cold). We kept start clamped to vdd. Leaving the replica ota's bias lines unclamped, so that they restart from a subthreshold level, gained only 9 ns (386.3 ns at ss_cold) for 42 nA more at ff_hot (1.017 uA), and was not kept either.

**Wake slowed by the 1 uA replica legs.** On the merged circuit (low-power bias with the power-down devices ported onto its legs), wake at ss_cold read 432.1 ns against 395.4 ns with the 2 uA legs (`signoff sim`, extracted core before the single-type steering). The bias line has to pull its PMOS gates down from vdd and its NMOS gates up from vss before XNsense acts, and half the current takes about twice as long. The replica line is back at 2 uA legs (the dump line keeps 0.5 uA): wake 399.7 ns at ss_cold, and wake_mc 367.6 to 493.0 ns in the 10 ss_cold samples, a margin of 7 ns. The clamp of the dump source, new in the low-power bias, needed its own cut (XNcut_clamp_ref) and a pull-up on its gate (XPoff_clamp_g), because with dump_src pulled to vdd and clamp_g low XPclamp would conduct from vdd to vss.

### Normal operation with the power-down devices

Each bench was run at the named corner on the last commit before the change and on this version, with the pump core extracted. The rows marked as the datasheet run take the figure before the change from the datasheet's clean-clone run.

| Bench, corner | Before | After |
|---|---|---|
| spo, ff_hot | offset_ps 3.39, reset_ps 169.5 | 4.16, 168.7 (4.02 without the discharge devices) |
| power, tt | power_uw 293.67 | 298.30 |
| pump, tt | icp_ua 40.596 to 41.061 | 40.614 to 41.076 |
| pfd_reset, tt | reset_ps 218.67 | 219.66 |
| pfd_reset, ss_hot | reset_ps 294.2 | 295.84 |
| pfd_reset, ff_cold | reset_ps 170.59 | 171.1 |
| dump_hold, tt | dump_error_mv 28.65 | 28.82 |
| dc_mismatch, tt | mismatch_pct 0.02723 | 0.02719 |
| model, tt | agreement_pct 2.427 (datasheet run) | 2.517 |
| model, ss_hot | agreement_pct 4.202 (datasheet run) | 3.891 |
| core_step, tt | step_error_pct -2.41, free_gain_pct -1.99 (datasheet run) | -2.386, -1.987 |
| vctrl_cap, tt | shunt_pf 1.992 to 2.050 (datasheet run) | 1.992 to 2.051 |
| core_startup, five corners | startup_ns 275.5, 338.2, 352.3, 222.3, 240.7 (datasheet run) | 277.0, 341.5, 354.2, 224.0, 242.8 |
| stability, five corners | replica_pm_deg 58.01, 57.38, 59.94, 54.13, 55.64 (datasheet run) | 58.02, 57.45, 59.91, 54.21, 55.61 |
| stability, five corners | buffer_pm_deg 75.89, 84.38, 80.38, 64.98, 68.94 (datasheet run) | 75.76, 84.29, 80.29, 64.84, 68.78 |
| dump_hold, ss_hot and ff_hot | dump_error_mv 39.87, 42.55 (datasheet run) | 39.97, 42.80 |

The discharge devices move the static offset at ff_hot by 0.14 ps, in line with the 0.46 nA of the two pairs. The other 0.63 ps come from the rest of the change, whose parts (the clock gates, the series switches in the bias legs, the clamps) were not run apart. The pump-up from a discharged filter is 1.5 to 3.3 ns slower at every corner. The likely cause is the capacitance that the clamps add to vbp and start, which was not run apart either.

### Hand runs

Plain ngspice decks of the signoff netlists at tt, with the pump core extracted, hibpump in its filter and the bench's clock buffers.

- en falls 4.7 ns into a 10 ns UP pulse, with vctrl at 0.63 V. up falls 672 ps after en, because in power-down the reset is pulled up by XMrst_hold_p alone. No DN pulse follows (dn stays under 11 uV), and no UP pulse either. dump falls to 0.38 V in 20 ns as the DN sources take it down. vbn dips by 15.8 mV (from 362.6 mV) about 110 ns after en, while the DN sources enter triode and their channels take charge from it, and is back at 361.8 mV 330 ns after en. vctrl is at 5.9 mV and C1 at 16.9 mV 330 ns after en.
- en rises with both clocks running, fb 15 ns behind ref, while fb is high and ref is low. The reset is released 261 ps after en, and the first edge counted is the next ref edge (UP 4.1 ns after en). UP is 15.22 ns wide, DN lasts only the 204 ps reset pulse, and the next UP is 15.22 ns again. The high level of fb at wake is not taken as an edge.
- en rises at the moment the bench current into ibias steps from 0 to 10 uA, ref running and fb absent. vbn reaches 90% of its level 107 ns after en, and vctrl reaches 0.35 V 302 ns after en, against 147 ns with vbn held through power-down (wake bench, tt). The start-up device acts as it does at power-up.

## Drawn bias cell

pump_bias is drawn by layout/pump_bias.py in 125.0 x 106.0 um (13,250 um², pump_bias.area_um2). The five MIM capacitors set the size, and every device and wire of the cell sits under them on Metal1 to Metal3. XCdump and XCfollow lie along the bottom edge, XCbn, XCdump_comp and XCbp along the top, and the top plates land on Metal5 in the gap between the two rows. Each bottom plate is on its low-impedance net: vss (XCbn, XCdump), vdd (XCbp), c1 (XCfollow) and dump (XCdump_comp). The top plate of XCdump lands on a Metal5 tab of XCdump_comp's bottom plate, which is dump too.

The devices stand in five rows, each with its rail and taps below it and a channel of Metal2 tracks above it. Nets that leave a row go on Metal3 columns, and every port runs on its column to the top edge (en, ibias, vbn, vbp, r, dump, vctrl and c1, with vss and vdd on the side straps). The dump half of the cell is on the left and the replica half on the right, so each ota sits under its own bias line:

| Row, from the bottom | Dump half | Replica half |
|---|---|---|
| ota NMOS | dump ota | replica ota |
| ota PMOS | dump ota | replica ota |
| PMOS bias | bias legs, output source, copy mirror, clamp, pull-ups, sleep inverter PMOS | bias legs, XPsense, XPstart, pull-ups |
| NMOS bias | tail, legs on vbn, sink and copy, power-down switches | tail, legs on vbn, XNsense, power-down switches, c1 discharge |
| resistors | XRbias, XRdump, XRdump_comp, sleep inverter NMOS, vctrl discharge | XRfollow, XRrep |

In each ota the NMOS and PMOS input pairs are drawn as halves in the order ABBA between dummies, and LVS merges the halves back into the schematic's devices. Each mirror keeps its single finger, with the diode of two currents between its two copies and a dummy at each end. XPstart is drawn as two halves of 5 um, so that it does not set the height of its row. The cell holds 16 shorted dummies, which LVS drops.

Two schematic changes came with the layout. XCdump_comp now has dump as its second terminal, so its bottom plate is on the low-impedance side. The cparasitic wire loads are gone from spice/pump_bias.sp and spice/ota.sp, because LVS refuses ideal elements.

The lanes of each channel and the Metal3 column of each net are tables in the script. The whole-circuit benches simulate the cell from its extraction, so the two planted circuit faults in pump_bias (replica_on_vctrl and start_held_on) change the layout tables with the schematic, and their entries rebuild the layout. Each patched copy passes LVS. With start_held_on, power_down read 139.4 uA at tt (`signoff sim`, all four cells extracted).

**Mirrors split into unit fingers.** The first layout drew each ota mirror as unit devices (XNc as two 0.5 um fingers, XPa as two 1 um fingers). The bias_offset row then read 6.16 mV at ss_cold and 5.64 mV at ss_hot against 5 mV (`signoff run signoff/pump_bias.toml`, commit b443f08, extracted). Hand runs of the schematic deck at ss_cold put the cause in the mirrors: split XNc moved the offset from 0.56 to 4.76 mV and split XPa to 1.89 mV, while split input pairs moved it by under 0.01 mV. The ota's systematic offset is balanced with the narrow-width effect of its single fingers, so each mirror is now drawn as the schematic has it.

**DRC.** LVS matched from the first run. The DRC errors met were:

- M2.b (4): Via1 pads of 0.31 um on 0.3 um tracks left 5 nm notches between neighbouring pins of one net. Pads on a track or column are now the line's width.
- M2.d (1): a track from a single pin to its port column was 0.38 um long. Tracks are now at least 0.5 um.
- M3.b (2): two columns on one x ended 0.1 um apart. Columns on one x now keep 1 um between their ends.
- TM1.b (1): the TopMetal1 of the vbp landing came within 1.64 um of XCfollow's top plate. The landing moved up by 1.5 um.

**Wiring of the first floor plan.** The first floor plan put the bias rows at the bottom and the otas above them, with one lane for each net in every channel at 0.6 um pitch. Its extraction (commit 7532e2a) moved three whole-circuit figures at tt: wake read 235.5 ns, the replica margin 53.96 degrees and the buffer margin 70.42 degrees (150.9 ns, 58.17 and 79.76 degrees before). Hand runs of the same decks with the cell's extracted capacitors removed net by net gave the causes. Without the 29.9 fF on start, wake read 153.7 ns, and without those on the replica bias line (rep_vbn, rep_vbp, rep_vcn) 190.6 ns. Without those on the otas' internal nodes (16 to 29 fF each), the replica margin read 58.59 degrees and the buffer margin 77.86 degrees. The fixes were the floor plan above, lanes shared between the two halves of a row at 0.8 um pitch, the power-down switches beside their bias legs and the lanes nearest the devices for start and the replica bias line. The cell's wiring fell from 950 to 707 fF, start from 29.9 to 9.1 fF and the otas' internal nodes to 14 to 19 fF.

The row's figure on the extracted cell, `signoff run signoff/pump_bias.toml -j 1` at commit 0cfed69 (SIGNOFF PASS), with the schematic before the layout (`signoff sim --schematic`, commit b50fcfc):

| bias_offset (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted | 0.999 | 0.559 | 0.886 | 1.120 | 1.723 |
| schematic | 1.001 | 0.562 | 0.889 | 1.120 | 1.726 |

The worst point is at 0.75 V at the ff corners and inside the range at the others. The bench's transients from a supply ramp read within 0.001 mV of the sweep at both ends.

Wiring capacitance from `signoff extract signoff/pump_bias.toml pump_bias` at commit 0cfed69, each net's capacitance to ground and to every other net:

| Net | vbp | r | dump | dump_out | dump_src | rep_out | start | whole cell (pump_bias.wiring_fF) |
|---|---|---|---|---|---|---|---|---|
| fF | 26.3 | 24.6 | 56.2 | 30.5 | 20.9 | 16.5 | 9.1 | 707.1 |

Whole-circuit benches with the cell extracted (`signoff sim signoff/hibpump.toml BENCH --corner C --samples 0 -j 1`, commit 0cfed69, pump core extracted, the other cells schematic). The figures before are from the last clean CI run, with pump_bias a schematic with wire loads.

| Figure (bench), tt | Before | Extracted |
|---|---|---|
| mismatch_pct (dc_mismatch) | 0.02421 | 0.02401 |
| replica_pm_deg (stability) | 58.17 | 54.21 |
| buffer_pm_deg (stability) | 79.76 | 72.61 |
| dump_error_mv (dump_hold) | 39.26 | 39.99 |
| wake_ns (wake) | 150.9 | 174.07 |
| pd_current_ua (power_down) | 0.0195 | 0.01939 |
| power_uw (power) | 208.00 | 207.98 |

At the other corners we ran the rows that the wiring moved most. Stability at ff_cold reads 49.38 degrees for the replica loop and 59.73 for the buffer (54.21 and 64.84 in the last recorded run with pump_bias a schematic, under Normal operation with the power-down devices), so the replica loop keeps 4.4 degrees over the 45-degree limit there, and the 60-degree design target is missed by more than before. dump_hold at ff_hot reads 40.02 mV. Wake at ss_cold reads 418.95 ns (399.7 ns recorded under Power-down), and wake_mc 390.1 to 448.1 ns in the 10 ss_cold samples, within the 500 ns limit. Most of the rest of the wake increase is the start node, whose 9.1 fF is over four times the schematic's estimate. On the layout of commit b1c0561 (start also 9.1 fF), a hand run of the wake deck at tt read 173.7 ns, and 142.9 ns with the capacitors of start removed.

## Benches

**Static-offset search in a dead zone.** A plain secant search diverged where the net charge is flat or reversed near zero. The search now steps outward until two points bracket the null, and then takes secant steps or bisects. That search has since given way to two stepped runs (Static-offset search over many runs, below).

**Timestep too small.** A transient that stopped exactly on a clock edge ended with ngspice's "timestep too small". Runs now stop 1 ns after the last window.

**Integer division.** The least-gain figure divided two integers and lost its fraction. Found by a known-answer test.

**Power-up state of the flops.** A flop that powers up set on the lagging side pairs every edge with the next period's edge. At a fixed skew longer than the reset pulse this never clears in open loop, and a held-vctrl bench reads about 20 ns of wrong charge a cycle. The first fix dropped the lagging clock's first edge. That put a whole period of one-sided current into the filter or the holding source, which moved vctrl to 0.68 to 0.75 V in the pump bench and disturbed the bias nodes for several cycles. The disturbance changed sign with the skew, so the static-offset search landed on the jump at zero skew, and the ripple window caught the filter's settling tail. Every whole-circuit bench now starts with three nearly aligned cycles, which clear any state in the first reset and put almost no charge in. The held benches skip 6 cycles and the ripple bench 8.

**Coincident edges.** Nearly aligned cycles with the fb edge at exactly the instant of ref's ended some runs with a timestep too small. The fb edges of those cycles come 5 ps late.

**Glitches in the driver bench.** The current in the vctrl source crosses 20 uA three to five times in each 1 ns pulse, because of the switching spikes, so a width timed at half current was undefined. core_drive now times each pulse by its charge divided by the current on the flat top of a 5 ns pulse.

**Model bench over five minutes.** The model bench ran its held sweep in the background beside its other decks, so a signoff run with `-j 8` put up to 18 simulations on 8 cores, and single runs took up to 322 s. Run one after another, its decks took 6 min 18 s at tt on a loaded machine (held sweep 158 s, edges 64 s, free pulses 58 s, dump 54 s, tables 9 s, power-down 3 s). A longer maximum step was tried first on the held sweep (hand runs of its deck at tt): 200, 300 and 500 ps moved single cycles by up to 0.23, 0.31 and 0.18 fC and saved only 16 to 25% of the run, so the step stays at 100 ps. We cut the decks in three ways instead. The held sweep takes 200 ps steps, and 20 ps steps within 100 ps of zero, with only zero and the whole ns held two cycles (39 cycles against 87). The free pulses come six periods apart instead of ten, because their charge is taken from both filter nodes: at tt the transistor charges of the six pulses moved by at most 0.03 fC. The edges deck drops the whole block and keeps the PFD with its two one-sided pumps, and the residue is taken from the held sweep at zero skew. The bench then took 4 min 32 s at tt and 4 min 27 s at ss_hot on the same machine, with model_agreement 2.64% and 3.56% (`signoff sim`, extracted core before the single-type steering). In the clean-clone CI run of commit 7262cd0 the model bench took at most 277 s (ff_cold), but the whole of .ci/run took 36 min 55 s against the 25 min target, and qsweep at ff_cold took 307 s against 5 min. The spo bench at 25 held levels and corners took 3754 s of the 10950 s of simulation in the spec check. Both targets stay open in signoff/pending.

**CI over 25 minutes.** Each attempt was measured by .ci/run on a clean clone, on this machine, whose speed varied by about a sixth between runs (the same qsweep deck took 249 to 291 s in one run and 285 to 341 s in the next).

1. The model bench's decks in sequence and cut (above): 36 min 55 s (commit 7262cd0), longest single run qsweep at ff_cold, 307 s.
2. The charge integrated in the circuit and the static offset from two stepped runs (above); wake runs that stop once vctrl passes 0.37 V, and the model bench's power-down deck stopped the same way; the model's free pulses with steps of up to 500 ps, its dump deck at 50 ps steps with the pulses 15 ns earlier, and its held sweep at 50 ps within 100 ps; qsweep holding only zero and the whole ns two cycles. 28 min 23 s (commit 97f7c00): the spec check took 1049 s with 8225 s of simulation, against 11242 s in the clean-clone run of commit 42b6144, and the faults 616 s. qsweep at ff_cold took 291 s.
3. The pump bench over 12 cycles a side instead of 20 (pump current at tt 41.32 and 41.67 uA, against 41.39 and 41.73 uA in the run of the second attempt, extracted core), and the model's current tables swept at their eleven points alone: 28 min 8 s (commit ddb9b17), but qsweep took 285 to 341 s on the grid of the second attempt. qsweep then took 100 ps steps beyond 500 ps, where the charge is a straight line (77 cycles against 107): 24 min 4 s (commit 109c415), with the spec check at 836 s (6549 s of simulation) and the faults at 568 s. The longest single run was the model bench at ss_cold, 217 s, and qsweep took 176 to 204 s.

The last run meets both targets, with a margin of under a minute against the 25 minutes. Two things set what is left. The faults check gives each of the three faults 2 of the 8 cores, so the model's fault runs the model bench at five corners in three rounds of 183 to 210 s, 568 s, over a third of the run. The spec check is bound by simulation: spo (25 held levels and corners), the model bench, qsweep and core_step (six pump copies) make up two thirds of its 6549 s. The third attempt's first run took 28 min 8 s on the same benches but qsweep, on a slower hour of the machine, so a slow machine can still take CI past 25 minutes.

**Tables in the wrong folder.** The command benches first ran ngspice from the project's root, so wrdata wrote its tables there and a later run could read an earlier run's file. ngspice now runs in the run's own folder.

**Charge sweep read one cycle too early near zero.** The first 50 ps sweep measured one cycle at each skew. In runs that held one skew for many cycles (schematic, tt), the charge at -80 ps settled at -4.733 fC, but the first cycle after the step from -90 ps read -4.67 fC. That 0.06 fC error is large against the 0.4 fC of a 10 ps step, and it moved min_gain_pct from 87.1 to 101.1. Skews within 100 ps of zero, and every multiple of 500 ps, are now held two cycles and measured in the second, and settling_fc reports the largest change between the two. The 0.06 fC was within the scatter of the charge integrated after the run (Charge integrated after the run scattered, below). With the charge integrated in the circuit, only zero and the whole ns are held two cycles.

**Plot script and the model's table.** doc/plots.tcl first rejected the model bench's table, whose header line reads "set skew_ps transistor_fc model_fc", as a garbled line, so `make plots` stopped. It now reads that header, and a test with such a table (plots_model_header) keeps it.

**Edge windows that cut off returning charge.** The model bench first took each side's on and off delays from the charge in a window from 1 ns before the state pulse to 1.5 ns after it. The charge that the dump sag lends to the buffer's input comes back later than that, so every pulse looked 1.1 to 1.4 fC short against a held cycle, and the lagging pulse 28 ps long at tt. The windows now run from the start of the cycle to its end.

**Windows outside the run.** The sixth deck of the model bench first looked for each state pulse over 10 ns after its start, past the 56 ns that the deck runs, and the 10 to 90% rise of the state was sought within half a period of the cycle's start, before the edge. Both stopped the bench with an error rather than a figure. The windows are now 5 ns and a whole cycle.

**Charge integrated after the run scattered.** The held benches took the charge per cycle from the trapezoid of the holding source's current over the run's time points (ngspice's integ). The simulator integrates the circuit's capacitors by Gear's method, so the two disagree wherever the current moves fast, and differently from cycle to cycle. In hand runs of the spo bench's deck (tt, extracted core, vctrl held at 0.35 V, zero skew for 12 cycles), 8 cycles read -0.34 fC and the other 4 read -0.38 to -0.45 fC, and adding one node to the deck moved every cycle to about -0.45 fC. A current-controlled source that copies the holding source's current into 1 pF, which the simulator integrates with the rest of the circuit, read -0.34 to -0.36 fC in the same run. The spo, ripple and qsweep benches and the model bench's held sweep now read the charge from that capacitor. It costs no time: 300 ns of the qsweep deck at tt (extracted core) with and without it took 41 to 48 s in two pairs of hand runs, with the same number of time points. In the clean-clone run of commit 42b6144 (extracted core) the skews that qsweep held two cycles had read -0.14 to +0.18 fC between their two cycles, with signs that did not follow the steps. With the capacitor they read at most 0.044 fC apart at tt, and the least gain of a 10 ps step at tt rose from 89.9 to 95.1% (clean-clone run of commit 97f7c00, extracted core). The model bench's edge and dump decks still take their charges with integ, which was not changed here.

**Static-offset search over many runs.** The secant search took 4 to 12 runs of 11 cycles at each held level and corner, 3754 s of the 10950 s of simulation in the clean-clone spec check of commit 7262cd0, and it needed that many because the single cycles scattered (above). The offset now comes from two runs of held vctrl that step the skew up one cycle at a time: 10 ps steps from -25 to +25 ps find the pair whose charges change sign, and 2 ps steps between them give the null by interpolation between the fine pair (23 cycles in all). A first form took the null from the 10 ps steps alone, with each skew held two cycles. At tt with vctrl at 0.35 V it read 6.10 ps (`signoff sim`, extracted core, charge integrated after the run), where hand runs held at 6.10 and 7.59 ps read -0.072 and -0.010 fC a cycle, because the charge near zero bends within a few ps as the two flops set close together. A fine run that began at 0 ps, with ref and fb rising at the same instant, stopped with a timestep too small (tt, 0.75 V), so every skew of both runs is now an odd number of ps. With the charge integrated in the circuit, the first cycle after a step was within 0.04 fC of the next at the five held levels at tt, and within 0.003 fC at ss_hot. At tt the offsets read 6.04, 7.01, 6.84, 2.45 and 0.31 ps at 0.55, 0.35, 0.45, 0.65 and 0.75 V (clean-clone run of commit 97f7c00, extracted core), against 5.97, 7.59, 6.98, 3.25 and 0.82 ps from the secant search on the charge integrated after the run (clean-clone run of 42b6144, extracted core). A run took 61 s on average in the first, against 156 s in the second.

**Single cycles still scatter at ss_cold.** With the charge integrated in the circuit, a hand run at ss_cold (extracted core, vctrl held at 0.55 V) held each of -115, -105, -95, -85, -75 and -65 ps for three cycles. The three cycles of one skew spread by up to 0.09 fC (-5.893, -5.802 and -5.842 fC at -115 ps), with no decay from the first cycle to the third, so holding a skew longer does not settle it. In the clean-clone run of commit 97f7c00 (extracted core) the least gain of a 10 ps step at ss_cold read 69.5% (a step of 0.29 fC from -100 to -90 ps, against 0.42 fC at 1 ns), and in that of 109c415, whose fine steps follow a coarser grid beyond 500 ps, 76.7%, against 77.8% from the second of two cycles with the charge integrated after the run. The row's limit is 50%.

**Clock edges that meet.** A hand run that held -100 ps for three cycles at ss_cold (extracted core) stopped with a timestep too small at the end of ref's rise, the instant at which fb's 100 ps rise ends and ref's begins. Skews of 0 and of plus or minus 100 ps put an edge of fb on an edge of ref. The qsweep bench and the model bench's held sweep take those skews, and they have run at every corner of every clean-clone run so far. The static-offset runs take odd skews only (above).

With all four cells extracted, the model bench's held sweep stopped with a timestep too small at ff_hot, at the instant where an fb edge met a ref edge at zero skew (`signoff run signoff/hibpump.toml` on commit 253f01c). Every skew of that sweep now lies 1 ps off its grid (-1999 to 2001 ps), which the model takes too, so the comparison is unchanged. The residue is fitted at 1 ps and the charge of reference at 1001 ps. A hand run of the bench then read 1.653% at ff_hot (`signoff sim`, all four cells extracted). qsweep still takes zero and plus or minus 100 ps. It ran at every corner in the same run, and its decks did not change afterwards.

**Step recovery with the bias cell extracted.** With all four cells extracted, the row step_recovery read 6.168% at ff_hot against its 5% limit, in the DN pulse of the second period after the 15 ns pulse (+3.34% for UP), and 1.46 to 2.84% at the other corners (`signoff run signoff/hibpump.toml` on commit f8ff845). With pump_bias a schematic it had read 2.81% at ff_hot (clean-clone run of commit 109c415). The extracted bias cell also lowered the buffer loop's phase margin at tt from 79.76 to 72.61 degrees, so we suspect the dump buffer's recovery from the long pulse, whose internal nodes and dump_src now carry the drawn wiring. No attempt on the row is recorded yet, and it stands in signoff/pending with its figure. Variants with XRdump_comp at 4 and 6 kOhm and with a clamp leg of 0.5 uA were drawn and passed DRC and LVS, but were not simulated.

**Start-up current in the drawn bias cell.** core_startup and core_step read the start-up device's drain current as @n.xdut.xbias.xpstart.nsg13_lv_pmos[ids]. The extraction renumbers the devices of the drawn bias cell, so the vector was missing and the rows startup, startup_mc, startup_off, step_recovery, startup_quiet and free_gain gave no value (same run). Each bench now holds a copy of XPstart (10/0.5 um) at the voltages of the drawn device's gate, drain and bulk through voltage-controlled sources, which load no node, and reads the copy's channel current. A first copy took its current through an ammeter at its drain, which added the displacement current of the moving nodes and read 8734 pA at tt on the schematic, where the device's own channel current had read 1.7e-5 pA. The copy's channel current read 1.55e-5 pA on the schematic and 1.79e-5 pA with the cells extracted (`signoff sim`, tt).

**Fault builds that removed each other's files.** In the clean-clone CI run of commit fdb54c1 the planted fault start_held_on was not judged: its `make layout` stopped with "No such file or directory: /tmp/bondpad_code_pre.py" and then "no PCell cmim". signoff builds the three faults' layouts at once, each in its own copy. On loading, the kit's PCell library writes each preprocessed module into the temporary folder under a fixed name, imports it and removes it, so one KLayout run can remove the file that another is about to import. The Makefile now gives KLayout a temporary folder in each checkout's build/. Four copies of the project running `make layout` at once failed 3 times in 20 builds without that folder, and not in 40 builds with it (hand runs).

## Model

**Icarus versions.** The model and its testbenches must run on Icarus 12 (the Debian package that CI installs) as well as 13. Icarus 12 has no break, continue or return in tasks and cannot read a line into a string with $fgets, so the parameter reader and the event loop avoid them.

**Unknown check through generate scopes.** $isunknown reported known bits as unknown through generate scopes in Icarus 13, so the model's testbench tests each output for x by comparison instead.

**Drain charge from stale values.** The first drain terms of the model took vctrl and dump as they stood at the last update, up to one 50 ps refresh step before the switch moved, so a share at a closing edge could miss up to 0.35 mV of sag (0.015 fC at tt). The close and open tasks now bring vctrl and dump up to the edge before they take the charge. The model bench's figures read the same to three decimals at all five corners before and after.

**An edge during reset is lost.** One hand run of hibpump (tt, extracted core, vctrl held at 0.55 V) showed that a ref edge 150 ps after fb, arriving while UP had stayed set for a period, gave no UP after the reset, and the next period carried a DN pulse of -9.5 fC. The model's PFD loses such an edge too. The same run gave 258.6 ps from clock to state for the leading flop and 277.1 ps for the trailing one, which the first parameter set of the model did not separate.

## Drawn loop filter

The filter is drawn by layout/loop_filter.py as a cell of 155.4 x 120.2 um (18,674 um2), of which the MIM covers 78%. C1 is four 57.68 um plates in a 2 x 2 array. Their Metal5 bottom plates abut, so the MIM edges stand 1.2 um apart, and the TopMetal1 top plates are joined by a 12 um bridge across each of the four gaps. C2 (34.85 um) and the resistor (rppd 1 x 38.65 um, one straight bar) fill a column on the west side of the array. Each resistor end rises through a via stack to TopMetal1, which runs to the top plate of C2 (vctrl) and of the north-west C1 plate (c1). The bottom plates reach down over a Metal1 rail with substrate ties along the south edge and are tied to it by a via stack every 10 um.

| Port | Layer | Place |
|---|---|---|
| vctrl | Metal3 | west edge, 41.4 um from the south edge |
| c1 | Metal3 | west edge, 89.25 um from the south edge |
| vss | Metal1 | south rail over the whole width |

The west edge faces the pump, so vctrl and c1 leave the cell from the ends of their via stacks with about 12 um of Metal3 each. The schematic lost its two wire loads (10 fF on c1, 5 fF on vctrl) and is otherwise unchanged, since every MIM already had its top plate first.

The benches of the whole circuit simulate the filter from its extraction, which Magic writes from the layout even where LVS fails, so a fault planted in the schematic alone would never reach them. The uncounted_shunt fault therefore resizes C2 in both the schematic and layout/loop_filter.py, and its entry in signoff/hibpump.toml rebuilds the layout (build = "make layout"). On a patched copy, vctrl_cap read 2.147 to 2.192 pF at tt, so shunt_cap refuses it (`signoff sim`, extracted core and filter).

**DRC and LVS.** Both passed at the first run, so no failure was met. TopMetal1 that crosses a MIM edge into its own top plate is not flagged by MIM.e, so the bridges and the plate straps are legal. The kit's density rules run only on finished tiles and were not run here. This cell alone has Metal5 over 83% and TopMetal1 over 76% of its area, against global maxima of 60% (M5.k) and 70% (TM1.d), so the fill of the chip must bring both down. Its 14,522 um2 of MIM is well within the recommended chip total of 174,800 um2 (MIM.gR).

**Time constant bench.** benches/filter_ac.sp drives a 1 A AC current into vctrl, with c1 left to the filter, and reads the admittance Y = 1/v(vctrl). For the ideal network Y = jwC2 + jwC1 / (1 + jw tau). C2 is taken from the susceptance at 1 GHz, where the series branch adds C1 / (w tau)^2, about 13 aF. At 100 kHz, an eighth of the zero at 796 kHz, tau = G / (w (B - w C2)) holds exactly, and an error in C2 moves tau by only that error over C1. A first version took C2 at 100 MHz, where the branch still adds 1.2 fF, and read a known 180 ns network as 180.014 ns. The same run holds an ideal network of 12 kOhm, 15 pF and 2.5 pF, and the deck prints tau_ns only if that network reads 180 ns within 0.5%. It reads 180.0002 ns. tests/test_filter_ac.tcl runs the deck on ideal filters (200, 150 and 15 ns, C2 doubled) and checks that a wrong known network withholds the figure.

Parasitics do not bias the reading. Hand runs of the extracted deck at 10 kHz, 100 kHz and 1 MHz read 200.456, 200.454 and 200.454 ns. Each MIM model has 55 mOhm in series, about 0.3 fs on tau. rppd's own capacitance is lumped at its two ends in the model, so the half at c1 counts in C1: the schematic reads C1 as 20.0016 pF against 19.9988 pF for the four plates alone. R alone reads 9.9999 kOhm at DC, which gives 199.985 ns for the bare parts against 200.013 ns from the bench on the schematic. The extracted filter reads 200.454 ns, because the wiring on c1 adds to C1 (0.2%).

| Figure at tt | Schematic | Extracted |
|---|---|---|
| filter_tau (ns) | 200.013 | 200.454 |
| R (kOhm) | 9.9999 | 10.0021 |
| C1 (pF) | 20.0016 | 20.0411 |
| C2 (pF) | 1.8301 | 1.8424 |

The extracted figures come from `signoff run signoff/loop_filter.toml` at commit 9e32f2c, which ended SIGNOFF PASS. The row is held at tt only.

**Wiring capacitance.** `signoff extract signoff/loop_filter.toml` gives loop_filter.wiring_fF = 60.8 fF:

| Nets | fF |
|---|---|
| c1 to vss | 41.70 |
| vctrl to vss | 9.89 |
| c1 to vctrl | 2.25 |
| resistor body to vss | 6.82 |
| resistor body to c1, and to vctrl | 0.075 each |

Most of the capacitance on c1 is fringe from the edges of the C1 top plates to the margin of Metal5 around them. Magic extracts the body of the rppd as a node of its own, which the netlist leaves floating through 1e15 Ohm, while the model already carries the body's capacitance.

**Whole circuit with the drawn filter.** Runs of `signoff sim signoff/hibpump.toml BENCH --corner tt --samples 0`, with the pump core and the filter extracted and the other cells schematic with wire loads, against the last clean CI run with the filter's schematic:

| Row (bench) | Before | After |
|---|---|---|
| shunt_cap (vctrl_cap), pF | 1.968 to 2.013 | 1.973 to 2.018 |
| pump_measure (lf_measure), uA | 39.876 to 39.879 | 39.876 to 39.879 |
| step_recovery (core_step), % | -1.9 | -1.944 |
| free_gain (core_step), % | -1.08 | -1.073 |

shunt_cap rises by 5 fF, the 12 fF of extracted wiring at vctrl less the 5 fF wire load that was removed, so C2 keeps its size.

## Records

### Split of the pump

The pump was split into pump_core, pump_bias and their parent charge_pump with no device or net changed. The row benches were run at tt with `signoff sim signoff/hibpump.toml BENCH --corner tt --samples 0`, once on the last commit before the split and once after it, on the schematic.

| Bench | Before | After |
|---|---|---|
| dc_mismatch | mismatch_pct 0.04264, mismatch_mid_pct 0.0353 | the same |
| spo | offset_ps 7.03, reset_ps 211.9 | the same |
| ripple | ripple_mv 1.147 | the same |
| qsweep (250 ps steps) | reversals 0, min_gain_pct 87.1 | the same |
| power | power_uw 172.33 | the same |
| pump | icp_ua 41.244 to 42.349 | 41.249 to 42.353 |
| stability | replica_pm_deg 75.92, buffer_pm_deg 83.08 | the same |
| core_startup | startup_ns 94.71 | the same |

Every row figure reads the same, except the pump current, which moved by 0.005 uA, and the charges of the qsweep points beyond 100 ps, which moved by up to 0.05 fC. Both are within the simulator's relative tolerance (reltol = 1e-4), and the new equation order of the flattened netlist explains them. The mismatch samples are dealt to devices in netlist order, so the sampled rows draw new samples after the split and are compared with `make mc300` instead (below).

### rppd warnings

The rppd models print "voltage is greater than specified by vmax" in many logs. We sorted every such warning in 30 logs (dc_mismatch, stability and core_startup at the five corners and at the crossings, run with line-buffered output) and found each one between the start and the end of dynamic gmin stepping, or in the first plain Newton attempt of an operating point that then went to gmin stepping. None comes after a converged operating point, in a DC sweep point, an AC analysis or a transient. The kit's model card leaves vmax at the r3_cmc default of 9.9e9 V, so only a diverging iteration can reach it. The warnings were left as they are. The devices that print them are xrdump, xrcomp, xrrep and xrbias in pump_bias and xrdelay in the PFD.

### Schematic and extracted core

Runs of `signoff sim signoff/hibpump.toml BENCH --corner C --samples 0` on the circuit before the replica and dump buffer repairs: "loaded" is the schematic with its estimated wire loads, "extracted" uses the drawn core. The repaired circuit's extracted figures are in the README.

| Corner | mismatch_pct loaded / extracted | offset_ps | ripple_mv | icp_ua |
|---|---|---|---|---|
| tt | 0.0426 / 0.0426 | 7.03 / 6.45 | 1.147 / 1.038 | 41.25-42.35 / 41.00-41.96 |
| ss_cold | 0.0968 / 0.0968 | 0.63 / 7.62 | 1.491 / 1.292 | 41.21-42.45 / 41.42-41.92 |
| ss_hot | -0.0781 / -0.0781 | 6.40 / 6.42 | 1.011 / 0.926 | 42.54-43.48 / 42.14-42.67 |
| ff_cold | 0.0550 / 0.0550 | 7.50 / 2.04 | 1.223 / 1.091 | 41.04-42.19 / 40.59-42.06 |
| ff_hot | 0.0532 / 0.0531 | -2.69 / -6.49 | 1.193 / 0.823 | 40.29-42.16 / 39.86-41.87 |

The offset moves by up to 7 ps against the loaded schematic, and the ripple falls at every corner. The bar lines carry about 1.1 fF more wiring than the true lines, because they run on to the outer inverter, which may explain part of the offset shift.

### Coupling in the drawn core

Wiring capacitance between nets, in fF, from `signoff extract signoff/pump_core.toml` (the devices' own overlap capacitance is in the models).

| Net | up_true | up_bar | dn_true | dn_bar | up_split_n | up_split_p | dn_split_n | dn_split_p |
|---|---|---|---|---|---|---|---|---|
| up_drain | 0.172 | 0.156 | 0 | 0 | 0.005 | 0.015 | 0 | 0 |
| dn_drain | 0 | 0 | 0.184 | 0.165 | 0 | 0 | 0.032 | 0.012 |
| vctrl | 0.144 | 0.139 | 0.144 | 0.139 | 0.107 | 0.118 | 0.107 | 0.118 |

The true-bar imbalance on a drain is 0.016 fF (UP) and 0.019 fF (DN), against the 0.2 fF of the offset budget's wiring term. vctrl sees about 0.51 fF a side from the driver lines, against the 1.6 fF that would reach the ripple limit.

### Crossings

`make crossings LONG_JOBS=3` on commit 7262cd0 (single-type steering switches, low-power dump buffer, power-down circuit), pump core extracted and the rest schematic, run niced beside the clean-clone CI run of the same commit. Every row that it ran was met. spo ran with the row spo_range too, so its held levels are given.

| Bench figure | ff_low_hot | ss_high_cold | ss_cold_bcs | ff_hot_wcs | sf_typical | fs_typical | sf_low_cold | fs_low_cold |
|---|---|---|---|---|---|---|---|---|
| dc_mismatch mismatch_pct | 0.030 | 0.021 | 0.010 | 0.039 | 0.024 | 0.024 | 0.014 | 0.016 |
| pfd_reset reset_ps | 205.4 | 229.5 | 276.8 | 196.8 | 212.4 | 227.2 | 249.5 | 269.8 |
| lf_measure icp_ua | 39.86-39.87 | 39.89-39.90 | 39.87 | 39.88-39.89 | 39.88 | 39.87-39.88 | 39.88 | 39.87-39.88 |
| stability replica / buffer (deg) | 55.0 / 71.9 | 55.9 / 86.5 | 54.5 / 78.3 | 59.7 / 79.4 | 58.0 / 79.3 | 58.4 / 79.9 | 55.8 / 79.4 | 56.2 / 80.4 |
| core_startup startup_ns | 266.0 | 309.2 | 300.4 | 281.1 | 295.9 | 285.8 | 295.9 | 283.9 |
| core_startup startup_leak_pa | 2.4 | 2.3e-12 | 1.3e-12 | 23.4 | 7.5e-5 | 7.8e-6 | 1.6e-9 | 2.4e-11 |
| core_step step_error_pct | 3.45 | -2.97 | 1.72 | 2.30 | -1.93 | -1.99 | 2.21 | -1.98 |
| core_step free_gain_pct | -1.03 | -1.24 | 1.18 | -0.75 | -0.72 | -1.34 | 1.06 | 1.17 |
| core_step startup_peak_na | 3.1e-5 | 8.3e-17 | 8.2e-17 | 3.2e-5 | 2.1e-9 | 6.1e-11 | 8.6e-14 | 8.3e-16 |
| dump_hold dump_error_mv | 35.1 | 42.7 | 37.4 | 35.4 | 34.6 | 42.6 | 33.5 | 39.6 |
| power_down pd_current_ua | 0.743 | 0.0021 | 0.0015 | 0.873 | 0.020 | 0.026 | 0.0033 | 0.0053 |
| wake wake_ns | 141.7 | 159.3 | 362.2 | 102.3 | 129.8 | 188.6 | 230.3 | 307.2 |
| spo offset_ps at 0.35 / 0.45 / 0.55 / 0.65 / 0.75 V | | | 0.20 / 1.61 / 5.00 / 2.40 / -1.94 | | | | | 3.48 / 3.72 / 5.12 / 2.69 / -1.13 |

The run that follows is the record of the earlier circuit.

### Crossings of the circuit before the power-down input

`make crossings LONG_JOBS=3` on commit c452091's circuit (push-pull dump buffer, start-up trip at 30%), with the pump core extracted from its layout and the rest schematic. Every row that it ran was met. The run before the bias repairs (schematic core) also met every row that it ran, without core_step and dump_hold. The first run on the push-pull circuit read 3.9 nA for startup_off at ff_hot_wcs, which the start-up trim mended (entry above). The case stays in the table as the row startup_off at that crossing.

| Bench figure | ff_low_hot | ss_high_cold | ss_cold_bcs | ff_hot_wcs | sf_typical | fs_typical | sf_low_cold | fs_low_cold |
|---|---|---|---|---|---|---|---|---|
| dc_mismatch mismatch_pct | 0.039 | 0.031 | 0.030 | 0.048 | 0.029 | 0.027 | 0.049 | 0.026 |
| pfd_reset reset_ps | 204.6 | 228.5 | 275.2 | 196.7 | 211.5 | 226.1 | 248.3 | 268.4 |
| lf_measure icp_ua | 39.86-39.87 | 39.89-39.90 | 39.87 | 39.88-39.89 | 39.88 | 39.87-39.88 | 39.88 | 39.87 |
| stability replica / buffer (deg) | 55.3 / 70.3 | 56.1 / 78.3 | 55.2 / 75.5 | 59.7 / 77.9 | 57.9 / 75.6 | 58.1 / 76.2 | 56.3 / 76.5 | 56.2 / 79.0 |
| core_startup startup_ns | 254.1 | 287.5 | 299.0 | 264.4 | 286.4 | 281.9 | 292.6 | 273.0 |
| core_startup startup_leak_pa | 0.76 | 2.5e-12 | 1.4e-12 | 139.4 | 5.5e-5 | 2.0e-5 | 1.7e-9 | 2.1e-11 |
| core_step step_error_pct | 4.32 | -2.63 | -2.19 | 2.21 | -2.65 | -2.28 | -3.00 | -2.13 |
| core_step free_gain_pct | -1.29 | -3.41 | 0.89 | -1.22 | -1.66 | -2.39 | -0.60 | -0.51 |
| core_step startup_peak_na | 3.1e-5 | 8.9e-17 | 8.4e-17 | 3.3e-5 | 2.2e-9 | 6.4e-11 | 8.8e-14 | 8.8e-16 |
| dump_hold dump_error_mv | 42.8 | 28.4 | 27.1 | 40.2 | 28.3 | 28.9 | 27.6 | 27.9 |
| spo offset_ps | | | 6.34 | | | | | 4.69 |

spo runs at ss_cold_bcs, which has the slowest switch edges against a reset pulse shortened by bcs passives and the least pump current, and at fs_low_cold, which has the slowest PMOS halves and the slowest dump buffer.

### Crossings of the power-down benches

`signoff sim long/crossings.toml BENCH --corner CROSSINGS --samples 0`, pump core extracted.

| Crossing | pd_current_ua | wake_ns |
|---|---|---|
| ff_low_hot | 0.831 | 143.5 |
| ss_high_cold | 0.00225 | 153.7 |
| ss_cold_bcs | 0.00148 | 352.4 |
| ff_hot_wcs | 0.974 | 102.9 |
| sf_typical | 0.0205 | 127.3 |
| fs_typical | 0.0292 | 184.3 |
| sf_low_cold | 0.00331 | 226.0 |
| fs_low_cold | 0.00547 | 301.0 |

### Monte Carlo of 300 samples

`make mc300` (300 mismatch samples of dc_mismatch at tt, 1.08 V, 27 C, pump core extracted, on the commit with the push-pull dump buffer and before the start-up trim, which leaves the start-up device off in this DC bench): sigma 0.80% at vctrl 0.55 V, mean and 3 sigma -2.39 to +2.39%, worst sample -2.29 to +2.39% at 0.55 V and -2.29 to +2.65% over 0.35 to 0.75 V. The UP current spread is 0.39 uA (sigma) and the DN current 0.26 uA. The 40-sample row of the signoff run read -2.40 to +2.31% on the same extracted core, and the first cut's 300 samples on the schematic read -2.43 to +2.49%. A second run on commit f1285c3, after the start-up trim, gave the same figures at 0.55 V: samples from -2.29 to +2.39%, mean -0.002%, sigma 0.80%, mean and 3 sigma -2.39 to +2.39%.

A third run on commit 7262cd0 (single-type steering switches, low-power dump buffer, power-down circuit), while the signoff run of the same commit ran beside it: sigma 0.84% at vctrl 0.55 V, samples from -2.36 to +2.58%, mean and 3 sigma -2.61 to +2.42%, worst over 0.35 to 0.75 V -2.45 to +2.85%. The UP current spread is 0.39 uA (sigma) and the DN current 0.25 uA. The 40-sample row of the signoff run read -2.87 to +2.46% (mean -0.21%, sigma 0.89%).

### Model agreement

Each attempt is one run of the model bench at each corner (`signoff sim signoff/hibpump.toml model --corner C --samples 0 -j 1`, extracted core), worst gap between the model's and the transistors' charge as a share of the held charge at 1 ns. Attempt 1 is the bench of commit 1b10637, and its figures are those of its signoff run. Attempts 2 and 3 were made on a branch that was never merged and is no longer in the repository; their figures are the ones noted when they ran. Attempt 4 is commit 46d2276, and its figures are its five `signoff sim` runs.

| Corner | Attempt 1 | Attempt 2 | Attempt 3 | Attempt 4 |
|---|---|---|---|---|
| tt | 8.87 | 10.72 | 3.46 | 2.43 |
| ss_cold | 4.69 | 1.58 | not run | 1.71 |
| ss_hot | 5.97 | 4.35 | not run | 4.20 |
| ff_cold | 13.64 | 14.77 | 6.83 | 1.46 |
| ff_hot | 12.38 | 13.56 | not run | 1.50 |

- Attempt 1: current tables, delays, reset pulse, residue and filter parts. Single pulses in a free filter carried 2 to 5% less charge in the transistors than in the model. A hand run at tt showed dump 49 mV below vctrl at the reset after a free 2 ns UP pulse, and the lagging side's drain shares that charge with vctrl when it joins it. Held charge beyond 100 ps also sat 0.4 to 2.3 fC above a linear model.
- Attempt 2 added the trailing flop's clock-to-state (277.3 against 258.9 ps at tt), blended over the state node's rise (149 ps) so that the charge stays continuous through zero. It mended the held sweep (1.58% at ss_cold, 4.35% at ss_hot), but the free pulses still set the figure.
- Attempt 3 added a dump node to the model: a first-order node pulled towards vctrl by the buffer (11.6 ns at tt) and loaded by the side steered to it (5.8 pF), with the charge that each side's drain brings from dump on its on and off edges (65.5 and 44.4 fF on, 12.2 and 5.7 fF off at tt), all measured by the bench with dump forced by a bench source. tt met 5% (3.46%) and ff_cold did not (6.83%).
- Attempt 4 rebuilt attempts 2 and 3 on main and added what they lacked. Two hand runs at tt (extracted core; five pump cores beside one another, vctrl held by sources) showed the cause of the free-pulse gap. A free 0.5 ns UP pulse raised vctrl by 9.6 mV, while dump fell 3.5 mV from the imbalance and the buffer did not answer within the pulse. The leading side's drain follows vctrl while it conducts, which takes 77 fF times the rise (UP at tt, measured with vctrl ramped by 50 mV inside a pulse), and the lagging side's drain brings dump's level when it closes at the reset, which shares 44 fF (DN) times the difference (measured with dump forced 50 mV low). The transistors therefore delivered 1.3, 2.1 and 4.0 fC less than with vctrl held at 0.5, 1 and 2 ns. With vctrl held, dump still sags 12.4 mV during a 2 ns pulse (6.9 mV/ns at first, 41.7 uA into 5.6 pF), and the lagging side shares that sag. The model now has a dump node (c_dump and tau_dump, from two slopes of that sag), the drain charge of each side as it closes, conducts and opens (c_on, c_drain, c_off), and the trailing flop (clk_q_trail, blended over clk_q_ramp, the 10 to 90% rise of the state). The bench measures all of them at each corner in a sixth deck. The on and off delays now take the charge of a whole cycle rather than of a window that closed 1.5 ns after the pulse. The sag lends charge to the dump buffer's input pair at vctrl (a PMOS of 16/2 um) during the pulse, and it comes back over the next 20 to 30 ns: +1.1 fC after a 2 ns pulse with vctrl held (hand run). A held cycle and a settled free pulse carry it, but the window did not. Every corner now meets 5%. The largest gap is at ss_hot (4.20%, a free 2 ns DN pulse). There the model's charge is 1.0 to 1.6 fC short on both sides of zero, because the lagging side's pulse, which lasts only the reset, delivers 17 to 25 ps of current less than the long-pulse delays give (dn_short_extra_ps and up_short_extra_ps, printed by the bench). The model does not have that term.

The signoff run of commit 7262cd0 (single-type steering switches, low-power dump buffer, power-down circuit, the model bench with its decks one after another and the shorter sweep, and the model's en input) read 1.73% at tt, 1.49% at ss_cold, 2.57% at ss_hot, 1.34% at ff_cold and 1.00% at ff_hot, extracted core. The ss_hot gap is still the lagging side's short pulse, now 7 ps (UP) and 3 ps (DN) short of the long-pulse delays. The model's fault (replica ota on vctrl) was refused by the row in the same run.

### Charge per cycle at 1 ps steps

`make model_linearity` with the parameters that the model bench measured at each corner in attempt 4 (model, vctrl held at 0.55 V, 4001 skews from -2 to +2 ns, 69 s on one core):

| Corner | Reversals | Least gain of a 10 ps step within 100 ps | Anywhere | Q(1 ns) |
|---|---|---|---|---|
| tt | 0 | 110.3% | 98.0% | 41.884 fC |
| ss_cold | 0 | 121.4% | 97.2% | 40.883 fC |
| ss_hot | 0 | 116.4% | 97.3% | 41.571 fC |
| ff_cold | 0 | 97.8% | 97.8% | 42.836 fC |
| ff_hot | 0 | 99.3% | 99.3% | 41.966 fC |

The gain near zero exceeds 100% where the trailing flop is slower than the leading one, because that extra delay grows from zero over clk_q_ramp (65 to 144 ps). The transistor sweeps of the signoff run read 69.0 to 97.7% within 100 ps (row dead_zone), so the model is the smoother of the two there.

### Closed loop on the model

`make model_loop` with tests/cases/model_params_tt.txt (model; currents from the dc_mismatch tables of the signoff run of commit cac9f16 at tt, timing and residue from one hand run at tt, R and C1 at their design values, C2 2.02 pF from vctrl_cap and a VCO load of 0.067 pF). The behavioural VCO has Kvco = 200 MHz/V with 480 MHz at 0.55 V, and the divider divides by 10.

| Figure | Model | Third-order analysis |
|---|---|---|
| acquisition from vctrl = 0 V (VCO within 200 kHz of 480 MHz) | 1729 ns | |
| settling after a 48 to 50 MHz reference step | 1160 ns | 552 ns (Ts) |
| natural frequency fn | 1.069 MHz (fit to the step response) | 1.028 MHz |
| damping | 0.504 (rms fit error 0.0076) | 0.646 |
| vctrl after the step | 0.650 V | |

The same run with the parameters that the model bench measured at tt in attempt 4 (dump node, drain charge and trailing flop included) gave an acquisition of 1770.9 ns, the same 1160 ns after the step, fn 1.046 MHz and damping 0.492 (rms fit error 0.0075).

The analysis column uses the s-domain model of Toihria et al., "Analysis of a Third-Order Charge-Pump Phase-Locked Loops used for Wireless Sensor Transceiver", section 3 (equations 7, 8 and 10), with Icp 41.7 uA, R 10 kOhm, C1 20 pF, Kvco 200 MHz/V and N = 10. Its natural frequency agrees within 4%. Its damping leaves out the third pole of C2 and the VCO load (2.09 pF against 20 pF), which we expect to lower the damping and lengthen the settling as the fit shows. We have not checked that further.

### Fine charge sweep

`make qsweep_fine` (schematic, before the repairs, 10 min 35 s on 2 cores): no reversal at tt or ss_cold. The least gain of a 10 ps step within 100 ps of zero is 84.4% (tt) and 108% (ss_cold), and 74.7% (tt) and 59.6% (ss_cold) anywhere over -2 to +2 ns. From 100 to 350 ps, where the pulses pass the reset width, the gain is 80 to 121% at tt and 65 to 130% at ss_cold.

### Static offset over the control range

Hand runs for this record are plain ngspice decks built from the spo bench's deck in its run folder: the same hibpump, clock buffers, bias and VCO load, with the core from that folder (extracted unless a line says schematic). The far terminal of every steering and compensating device is moved behind a zero-volt source, so each device's charge per cycle can be integrated. Each skew is held for two cycles and the second is measured, after six lead cycles. The offset estimate interpolates the net charge between skews of -19, 1 and 21 ps. On the signed-off core it read within 2 ps of the bench: -16.5 against -17.1 ps at ss_hot 0.65 V, -12.9 against -13.2 ps at ss_cold 0.75 V and +12.4 against +10.6 ps at ff_cold 0.35 V. The screens of five held levels put one hibpump per level in a deck, each with its own clock buffers.

Signed-off core, hand runs at skews near zero. The drain figures are the drain less vctrl with the side on the dump path. The effective window is the side's vctrl charge divided by its current, against the PFD pulse at mid-rail.

| Corner, vctrl | Net charge at zero skew | Zero of the 5 ps sweep | UP drain, DN drain | dump less vctrl | NMOS share of the vctrl charge, UP / DN | Effective window less PFD pulse, UP / DN |
|---|---|---|---|---|---|---|
| ss_hot 0.55 V | -0.18 fC | +3 ps | +98, -112 mV | -0.3 mV | 11% / 83% | -22.8 / -18.0 ps |
| ss_hot 0.65 V | +1.10 fC | -18 ps | +57, -101 mV | -0.9 mV | 1% / 22% | -15.7 / -38.3 ps |
| ss_hot 0.75 V | -0.21 fC | +5 ps | +31, -50 mV | -5.3 mV | 0% / 0% | -13.9 / -8.0 ps |
| ss_cold 0.65 V | | | +78, -235 mV | +0.9 mV | 0% / 65% | -11.2 / -15.6 ps |
| ss_cold 0.75 V | +0.74 fC | -13 ps | +41, -61 mV | -0.2 mV | 0% / 0% | -4.1 / -20.5 ps |
| ff_cold 0.35 V | -0.63 fC | +10 ps | +9, -12 mV | -1.6 mV | 100% / 100% | -13.5 / +2.8 ps |

The charge gain near zero was 0.057 to 0.065 fC/ps at the ss corners. The bar lag was 28.5 ps on the leading edge and 17.6 ps on the trailing one at ss_hot, 35.8 and 22.5 ps at ss_cold, 10.2 and 6.1 ps at ff_cold. The true line's edges took 42 to 49 ps (10 to 90%) at the ss corners and the bar line's 64 to 80 ps. The current mismatch printed by the spo bench at the held level was 0.032% (ss_hot 0.65 V) and -0.006% (ss_cold 0.75 V), and the hand runs gave 40.39 against 40.35 uA at ff_cold 0.35 V. The dump error of -5.3 mV at ss_hot 0.75 V is the dump ota's offset at that input level, and with about 120 fF of drain capacitance on the two sides it is worth about +10 ps there. The ota is left as it is.

Attempts, hand-run estimates in ps. Each line changed the signed-off core as stated.

| Attempt | ss_hot 0.65 V | ss_cold 0.75 V | ff_cold 0.35 V | ss_hot 0.45 V | Other points |
|---|---|---|---|---|---|
| signed-off core, extracted | -16.5 | -12.9 | +12.4 | +10.4 | |
| signed-off core, schematic | -11.7 | -1.2 | +36.0 | +6.4 | the schematic is no proxy at the ff and ss_cold points |
| every switch half and compensation twice as wide, schematic | -5.2 | | | +8.5 | ss_hot 0.75 V +30.0 |
| the same with the true and bar inverters twice as wide, schematic | -13.2 | | | -12.7 | ss_hot 0.75 V -13.0 |
| UP NMOS and DN PMOS halves twice as wide, schematic | -4.0 | +30.4 | +67.8 | -4.8 | |
| true and bar inverters twice as wide, schematic | -10.6 | -9.8 | +10.1 | +10.8 | true pulse 73 ps shorter than the PFD pulse |
| driver after the input inverter twice as wide, schematic | -4.9 | +30.2 | -14.2 | +1.2 | lag 1.6 ps on the leading edge |
| make before break for both halves: wide and narrow windows from skewed inverters, four gate lines, schematic | +82.1 | +126.9 | +217.8 | +48.6 | the dump switch's channel charge passes through the vctrl switch that is on |
| every switch half and compensation twice as wide | -12.4 | +5.0 | +48.2 | +2.1 | vctrl_cap 2.094 pF |
| PMOS halves twice as wide | -12.4 | +6.6 | +26.5 | +6.7 | |
| split_n inverter 2/4 um (no lag) | -17.3 | -17.6 | -45.4 | +14.4 | |
| PMOS halves twice as wide, split_n 2.5/5 um | -14.3 | -7.0 | -2.1 | +8.1 | ss_cold 0.65 V -27.8; spo bench -16.29 (ss_hot 0.65 V) and -2.24 ps (ff_cold 0.35 V) |
| PMOS halves twice as wide, split_n 2.75/5.5 um | -13.7 | -0.9 | +13.3 | +8.1 | |
| the same as split_n 2.5/5 with true and bar inverters 12/24 um | -19.4 | | | | |
| the same as split_n 2.5/5 with the DN dump NMOS 0.7 times as wide | -23.7 | | | | |
| the same as split_n 2.5/5 with the DN dump NMOS 1.5 times as wide | -5.2 | +8.5 | +21.2 | -1.7 | ss_cold 0.65 V -33.1, ss_hot 0.75 V +20.4 |
| the same as split_n 2.5/5 with every DN NMOS half 1.5 times as wide | -15.8 | -7.3 | -5.7 | | |
| UP PMOS alone, DN NMOS alone, schematic | +4.3 | -0.8 | +6.8 | +7.7 | -5.1 to +9.9 at every corner and level |
| UP PMOS alone, DN NMOS alone, split_n 3/6 um | +8.2 | +2.0 | +6.7 | +13.7 | +1.8 to +13.7 at every corner and level |
| the same with split_n 4/8 um | | -7.8 | | | ss_hot +1.0 to +3.2, ss_cold -9.3 to -3.4, ff_hot +5.7 to +13.6 |
| the same with split_n 2.5/5 um | | +11.7 | | | up to +20.6 (ss_cold 0.55 V) |
| the same with split_n 3.5/7 um (built) | +2.2 | -4.7 | +9.0 | +7.7 | below |
| the same with every DN NMOS 1.5 times as wide | | | | | ff_hot +7.2 to +12.8 |

Wider switches help where a switch is weak but move the injection and the lag, and the ff_cold point then runs away. Trimming the lag trades the ff points against the ss points. The dump switch width is a strong lever at one level and the wrong one at the next. None of them removes the hand-over of the TG halves, which is why the built fix drops one half on each side.

Screen of the built circuit (UP PMOS alone, DN NMOS alone, split_n 3.5/7 um), hand-run estimates in ps:

| Corner | 0.35 V | 0.45 V | 0.55 V | 0.65 V | 0.75 V |
|---|---|---|---|---|---|
| tt | +7.9 | +7.7 | +7.3 | +3.7 | +1.5 |
| ss_cold | -5.1 | -0.7 | +1.8 | -1.5 | -4.7 |
| ss_hot | +5.6 | +7.7 | +7.1 | +2.2 | +3.5 |
| ff_cold | +9.0 | +7.5 | +6.3 | +3.6 | +1.9 |
| ff_hot | +12.7 | +11.7 | +9.7 | +8.2 | +7.3 |

The offset now changes by at most 5 ps between neighbouring levels. The ff_hot figures at 0.35 and 0.45 V stay above the 10 ps target. A lag trim that lowers them raises the ss_cold figures about as much, and a wider DN NMOS did not move them.

Final runs of the built circuit, `signoff sim signoff/hibpump.toml BENCH --corner C --samples 0 -j 1` (pump core extracted, the other blocks schematic). spo with `--at vhold=0.35,0.45,0.55,0.65,0.75`, offset in ps:

| Corner | 0.35 V | 0.45 V | 0.55 V | 0.65 V | 0.75 V |
|---|---|---|---|---|---|
| tt | +7.89 | +7.21 | +6.65 | +3.16 | +1.03 |
| ss_cold | -3.54 | -0.22 | +1.83 | -0.84 | -3.11 |
| ss_hot | +5.74 | +7.79 | +7.17 | +1.58 | +3.00 |
| ff_cold | +9.13 | +7.40 | +5.33 | +3.57 | +1.58 |
| ff_hot | +12.75 | +12.56 | +9.60 | +8.34 | +7.17 |

Every point meets the 20 ps limit. ff_hot at 0.35 and 0.45 V misses the 10 ps design target by 2.8 ps. Other rows from the same runs:

| Bench | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| dc_mismatch | mismatch_pct | 0.024 | 0.010 | 0.019 | 0.031 | 0.043 |
| ripple | ripple_mv | | 0.907 | 0.848 | 0.729 | |
| qsweep | reversals, min_gain_pct | | 0, 62.4 | 0, 88.1 | 0, 91.5 | |
| pump | icp_ua | 41.51 to 41.85 | 40.71 to 40.85 | 41.50 to 42.00 | 41.08 to 41.45 | 41.03 to 41.92 |
| core_step | step_error_pct | -1.79 | -1.34 | +3.08 | -2.66 | +2.66 |
| dump_hold | dump_error_mv | 27.98 | 25.41 | 38.67 | 37.68 | 42.78 |
| core_startup | startup_ns | 274.2 | 338.7 | 351.3 | 221.1 | 239.0 |

vctrl_cap reads 1.971 to 2.025 pF at tt, power 291.49 uW at tt, and `signoff run signoff/pump_core.toml -j 2` ends SIGNOFF PASS. Not run again after the change: stability, the model bench, the 40-sample mismatch row, wake and crossings.
