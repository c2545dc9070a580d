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

## Benches

**Static-offset search in a dead zone.** A plain secant search diverged where the net charge is flat or reversed near zero. The search now steps outward until two points bracket the null, and then takes secant steps or bisects.

**Timestep too small.** A transient that stopped exactly on a clock edge ended with ngspice's "timestep too small". Runs now stop 1 ns after the last window.

**Integer division.** The least-gain figure divided two integers and lost its fraction. Found by a known-answer test.

**Power-up state of the flops.** A flop that powers up set on the lagging side pairs every edge with the next period's edge. At a fixed skew longer than the reset pulse this never clears in open loop, and a held-vctrl bench reads about 20 ns of wrong charge a cycle. The first fix dropped the lagging clock's first edge. That put a whole period of one-sided current into the filter or the holding source, which moved vctrl to 0.68 to 0.75 V in the pump bench and disturbed the bias nodes for several cycles. The disturbance changed sign with the skew, so the static-offset search landed on the jump at zero skew, and the ripple window caught the filter's settling tail. Every whole-circuit bench now starts with three nearly aligned cycles, which clear any state in the first reset and put almost no charge in. The held benches skip 6 cycles and the ripple bench 8.

**Coincident edges.** Nearly aligned cycles with the fb edge at exactly the instant of ref's ended some runs with a timestep too small. The fb edges of those cycles come 5 ps late.

**Glitches in the driver bench.** The current in the vctrl source crosses 20 uA three to five times in each 1 ns pulse, because of the switching spikes, so a width timed at half current was undefined. core_drive now times each pulse by its charge divided by the current on the flat top of a 5 ns pulse.

**Tables in the wrong folder.** The command benches first ran ngspice from the project's root, so wrdata wrote its tables there and a later run could read an earlier run's file. ngspice now runs in the run's own folder.

**Charge sweep read one cycle too early near zero.** The first 50 ps sweep measured one cycle at each skew. In runs that held one skew for many cycles (schematic, tt), the charge at -80 ps settled at -4.733 fC, but the first cycle after the step from -90 ps read -4.67 fC. That 0.06 fC error is large against the 0.4 fC of a 10 ps step, and it moved min_gain_pct from 87.1 to 101.1. Skews within 100 ps of zero, and every multiple of 500 ps, are now held two cycles and measured in the second, and settling_fc reports the largest change between the two.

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
