# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures are from the schematic at tt unless a corner is named.

## PFD

**Reset pulse too short at ff_cold.** The first reset path was gate delay alone. It gave 95.7 ps at ff_cold and 234 ps at ss_hot, a spread of 2.45 times, while the plan's window of 100 to 250 ps allows only 2.5. Gate delay follows the corner more than an RC does, so we put an rppd resistor (0.5 x 9 um) in front of the reset driver's gate and made the gate loop faster. The pulse then spread 1.93 times, 115 to 222 ps over the five corners.

**Wrong edge pairing after power-up.** A flop that powers up set on the lagging side pairs every edge with the next period's edge. At a fixed skew longer than the reset pulse this never clears in open loop, and a held-vctrl bench reads about 20 ns of wrong charge a cycle. The whole-circuit benches therefore let the leading clock set the state first. The held benches drop the lagging clock's first edge, and the pump bench starts with three aligned cycles. Our first version of the pump bench also dropped the first edge, which put a whole period of UP current into the filter, moved vctrl to 0.68 to 0.75 V and left a settling tail in the measured cycles (43.5 and 46.5 uA). Aligned cycles put no such charge in.

## Pump core

**Low ota gain and a short input range.** A plain complementary five-transistor ota had a gain of about 30, because the kit's lv NMOS reaches an intrinsic gain of only 30 to 50 at these lengths. Its NMOS half also stopped working at 0.8 V, and one mismatch sample at 1.08 V reached 10% mismatch. The ota now sums the currents of its NMOS and PMOS pairs in diodes, with cascoded NMOS mirrors.

**ota offset.** A systematic offset of 2.5 mV came from unequal current densities in the ota's diodes. Halving the single-current diodes brought it to 1.5 mV.

**Replica loop phase margin of 11 degrees.** Slow mirrors and a misplaced nulling resistor caused it. The mirrors were shortened to L = 1 um and the loop compensated with 2.4 pF of Miller capacitance and a 23 kOhm nulling resistor, which gives 75.6 degrees at tt and 61.0 at ff_cold.

**Weak drivers.** The first driver chain had edges of 350 ps and swallowed pulses of 150 ps. The chain was resized.

**Inverter and TG edges of different shape.** With the two edges matched at mid-rail, their shapes still differed, which cost -3.9 fC on each UP pulse and -7 fC on each pulse pair (about -170 ps of static offset). A pair of equal inverters after the split now makes up_true and up_bar, and the TG was tuned on the pulse-pair charge. The pair's net charge is within 0.7 fC at all five corners.

**Coupling into vbn.** The ota tails were biased from vbn and carried the dump ota's swings into the DN sources. The tails now hang on an ota bias diode of their own.

**Slow dump recovery.** With 2 uA tails the dump ota could not restore the dump node between pulses. Its tails were tripled and its capacitor raised to 3.75 pF.

## Benches

**Static-offset search in a dead zone.** A plain secant search diverged where the net charge is flat or reversed near zero. The search now steps outward until two points bracket the null, and then takes secant steps or bisects.

**Timestep too small.** A transient that stopped exactly on a clock edge ended with ngspice's "timestep too small". Runs now stop 1 ns after the last window.

**Integer division.** The least-gain figure divided two integers and lost its fraction. Found by a known-answer test.
