# hibpump

hibpump is the phase-frequency detector, charge pump and loop filter of a microcontroller clock PLL on IHP SG13G2. It compares the 48 MHz reference with the divided feedback clock and pumps 40 uA into a second-order loop filter whose voltage tunes the VCO. The block runs from 1.08 to 1.32 V over -40 to 105 C and uses only 1.2 V sg13_lv MOS, rppd resistors and cap_cmim capacitors. Its main figure is the untrimmed UP/DN current mismatch, at most 2.5% over vctrl 0.35 to 0.75 V.

```
          +-----+ up  +------------------------------------------+ vctrl +---------------+
  ref --->|     |---->| charge_pump                              |------>| loop_filter   |--> VCO
          | pfd |     |  pump_core                               |  c1   | 10k + 20p     |
  fb  --->|     |---->|   drivers: inverter + matched TG         |<------| 1.82p shunt   |
          +-----+ dn  |   steering switches + half compensation  |       +---------------+
                      |   always-on sources, replica units       |
                      |  pump_bias                               |
                      |   replica ota on c1 (vbp), dump buffer   |
                      |   start-up  <- ibias 10 uA               |
                      +------------------------------------------+
```

## Results

The PFD, pump_bias and the loop filter are now drawn too, and every row simulates all four leaf cells from their extractions. That circuit has not had a clean-clone run with records yet. In `signoff run signoff/hibpump.toml` on commit f8ff845 (all four cells extracted), step_recovery read 6.168% at ff_hot against its 5% limit and stands in signoff/pending, power_margin read 210.77 uW, the three planted faults were refused, and every other row was met (design notes, Benches). The tables below come from the run before the three cells were drawn.

Every figure below is from `signoff run signoff/hibpump.toml` on commit 109c415 (clean clone, .ci/run), with the pump core extracted from its layout and every other block schematic with estimated wire loads, worst over the corners that the row names. signoff's own tables label these figures "schematic" because not every cell is drawn. The run ends SIGNOFF OPEN: every row of the specification is met, each of the four planted faults is refused by its row or check, and the one open item is the project's own power target of 200 uW (below).

| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| Current mismatch, vctrl 0.35 to 0.75 V | within 2.5% | 0.039% | ff_hot | extracted core |
| Current mismatch, mean and 3 sigma of 40 samples at 1.08 V | within 6% | -2.87% | tt | extracted core |
| Current mismatch, vctrl 0.3 to 0.8 V (stretch) | within 1.5% | 0.045% | ff_hot | extracted core |
| Static phase offset, vctrl 0.55 V | within 20 ps | 6.0 ps | tt | extracted core |
| vctrl ripple at the offset skew | at most 3 mV | 0.95 mV | ss_cold | extracted core |
| Reversals of charge from -2 to +2 ns | 0 | 0 | all | extracted core |
| Least gain of a 10 ps step within 100 ps | at least 50% | 76.7% | ss_cold | extracted core |
| Power at lock, 1.2 V, 27 C | at most 300 uW | 208.0 uW | tt | extracted core |
| Pump current at 1 ns either way, tt | 36 to 44 uA | 41.3 to 41.7 uA | tt | extracted core |
| Pump current at 1 ns either way | 34 to 46 uA | 40.8 to 42.0 uA | all | extracted core |
| Replica loop phase margin | at least 45 degrees | 53.9 degrees | ff_cold | extracted core |
| Dump buffer loop phase margin | at least 45 degrees | 69.3 degrees | ff_cold | extracted core |
| Pump-up from 0 V to 0.35 V, with the bias settled, from the first UP edge | at most 400 ns | 358.4 ns | ss_hot | extracted core |
| Pump-up in 10 samples at tt and ss_cold, with the bias settled, from the first UP edge | at most 400 ns | 375.3 ns | ss_cold | extracted core |
| Model agreement with the transistors | within 5% | 2.78% | ss_hot | model against extracted core |

The static phase offset figures are for nominal devices. Random delay mismatch between the up and dn paths of the PFD and the switch drivers is not included, and on 40 mismatch samples of the extracted block at tt and 1.08 V, 4 exceeded 20 ps (spo bench on commit 3a406fd; datasheet, Results).

From a fast supply ramp the bias must start first, and at the ss corners vctrl then reaches 0.35 V later than 400 ns after the ramp (493 ns at ss_cold from a 20 ns ramp, hand run of commit 3a406fd, all four cells extracted; datasheet, Results).

The power figure counts the vdd supply alone, averaged over ten periods from 1 us, when the replica loop has settled. The 10 uA reference at ibias comes from the bench and draws another 12 uW at 1.2 V, which the figure leaves out.

The project's own rows, from the same run:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Static phase offset, vctrl held at 0.35, 0.45, 0.65 and 0.75 V | within 20 ps (target 10 ps) | 9.98 ps | ff_hot, 0.35 V |
| Power at lock (design target) | at most 200 uW | 208.0 uW, open | tt |
| Supply current with en low, clocks running | at most 2 uA | 0.87 uA | ff_hot |
| vctrl and C1 2 us after en falls from 0.55 V | within 20 mV | 0.07 mV | ss_hot |
| Wake from en to vctrl 0.35 V | at most 500 ns | 405.3 ns | ss_cold |
| Wake in 10 samples at tt and ss_cold | at most 500 ns | 444.1 ns | ss_cold |
| 1 ns pulses after a 15 ns pulse, against the DC current | within 5% | -2.9% | ff_cold |
| Single pulses in a free filter, against the held charge | within 5% | -2.1% | ff_cold |
| Start-up device during those runs | at most 10 nA | 3.3e-5 nA | ff_hot |
| Start-up device over vctrl 0.3 to 0.8 V | at most 1000 pA | 2.4 pA | ff_hot |
| dump less vctrl in one-sided 10 ns pulses | at most 50 mV | 40.5 mV | ff_cold |
| Shunt capacitance at vctrl, tt | 1.9 to 2.1 pF | 1.968 to 2.013 pF | tt |
| Known answer of the pump measurement, 40 uA | 39.6 to 40.4 uA | 39.86 to 39.90 uA | all |

The power target of 200 uW at tt is missed after three recorded attempts on the dump buffer (design notes, Power at lock) and stands in signoff/pending with its figure. `signoff run signoff/pump_core.toml` ends SIGNOFF PASS: zero DRC errors, LVS matched, and the planted layout fault refused. The core measures 125.4 x 33.2 um. `make mc300` (300 samples at 1.08 V, extracted core, commit 7262cd0) gives a mean and 3 sigma of -2.61 to +2.42%. `make crossings` on the same commit met every row that it ran at the eight crossing corners (design notes). The circuits have not changed since that commit; the spo, ripple, qsweep, pump, wake and model benches have, and were not run again at the crossings.

The datasheet, doc/datasheet.md, gives every row at every corner with the block's curves and the model's parameters. signoff/pending now holds the power target, the row step_recovery, the top level, which is not drawn yet, and the run time. .ci/run on a clean clone of commit 839005d passed (SIGNOFF OPEN for the whole circuit, SIGNOFF PASS for each of the four cells) but took 35 min 46 s against 30 min, and the model bench at ss_cold took about 317 s against 5 min. On a clean clone of 0edfc2a, which changes documents only, it took 47 min 15 s, and core_step at ff_cold about 409 s. .ci/run took 24 min 4 s on a clean clone of 109c415, against the 25 min target, and its longest single run (the model bench at ss_cold) 217 s, against 5 min. The margin is thin: the run before, on nearly the same benches, took 28 min 8 s on a slower hour of the machine (design notes, CI over 25 minutes).

## Operation

The PFD is two resettable flops with D tied high and an AND reset whose delay comes partly from an rppd resistor, so the reset pulse spreads less over the corners than gate delay alone. Its up and dn outputs feed the pump core.

The pump core keeps its UP (PMOS) and DN (NMOS) sources on at all times and steers their currents at the drains, either into vctrl or into a dump node that a buffer holds at vctrl. A source node never floats, so no gate charge is dumped into vctrl when a switch opens. UP steers with PMOS switches and DN with NMOS switches. The UP drain sits above vctrl by the switch drop and the DN drain below it, so a larger drop raises the switch's own gate drive, and each switch stays in one regime over the whole control range. Transmission gates handed over between their halves at different vctrl on the two sides, which moved the static offset by up to 20 ps between neighbouring levels at the ss corners (design notes). Each PFD output is squared by an inverter pair and then split into an inverter and an always-on transmission gate, followed by a pair of equal inverters, so the UP and DN drivers are identical. The transmission gate is kept small on purpose, so the complement lags by about 24 ps at tt, and the split inverter trims that lag. Each switch to vctrl carries a compensating device of half its width, driven from the complementary node that feeds its own switch's driver, which cancels its charge injection and clock feed-through on the same edge.

The sources are long-channel unit devices, four for 40 uA against one of 10 uA. The 10 uA at ibias sets vbn through an NMOS diode unit. A replica branch of one PMOS and one NMOS unit, each behind an always-on unit switch, meets at node R. The replica ota drives vbp until R equals the loop filter's C1 node, which equals vctrl at lock and moves at most a few mV/ns, so the loop never has to follow a pump pulse. R is tied to C1 through 25 kOhm and a 5 pF blocking capacitor, so a move of C1 is carried to R without any help from vbp, and 2 pF on vbp makes it the dominant pole. A start-up device pulls vbp down while the UP current is below about 30% of its nominal value, which can only happen near vctrl = 0 V, so the loop always pumps up from a discharged filter.

The dump buffer is an ota driving a wide common-source NMOS sink and a PMOS source in push-pull. A twentieth of the sink current is taken out of the 3 uA that feeds the source's diode, and the source is about 107 times that diode, so both halves rest at about 50 uA and the source can reach about 300 uA as the sink turns down. A clamp keeps the source gate from rising to vdd in a long sinking pulse, so the source comes back within a few ns. The buffer sinks or sources the full 40 uA of one side while the other is steered to vctrl. Each ota has a bias line of its own.

With en low the PFD holds its reset and gates ref and fb at its inputs, and pump_bias turns off every bias leg but the input diode, holds the start-up device off and discharges vctrl and C1 to vss. The bench current keeps vbn at its level through power-down, so the bias restarts at once when en rises and the pump charges the filter from 0 V.

The loop filter is an rppd of 10 kOhm in series with 20 pF of cap_cmim (four plates), with 1.82 pF of cap_cmim in shunt. The pump adds about 0.18 pF at vctrl, so the block presents 2 pF.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | one supply for every block |
| vss | ground | 0 V | |
| ref | input | CMOS | 48 MHz reference, rising edges compared |
| fb | input | CMOS | 48 MHz feedback from the divider |
| en | input | CMOS | high: the block runs; low: power-down |
| ibias | input | about 0.4 V | 10 uA sunk by the block |
| vctrl | output | 0.35 to 0.75 V | loop filter node, to the VCO control input |

## Files

| Path | Content |
|---|---|
| spice/hibpump.sp | top level: instances and wire loads between blocks |
| spice/pfd.sp | phase-frequency detector |
| spice/charge_pump.sp | parent of the pump core and its bias, with the wire loads between them |
| spice/pump_core.sp | the drawn core: drivers, switches, compensating devices, source and replica units, input diode |
| spice/pump_bias.sp, spice/ota.sp | replica loop, dump buffer, bias, start-up, power-down and their transconductance amplifier |
| spice/loop_filter.sp | second-order loop filter |
| layout/pfd.py, layout/pump_core.py, layout/pump_bias.py, layout/loop_filter.py | KLayout scripts, one a cell, that draw the leaf cells from the kit's PCells |
| model/ | real-number SystemVerilog model of the block, its self-checking testbench, the charge driver that the model bench runs, and the closed-loop testbench |
| benches/ | ngspice testbenches and the Tcl that measures their figures |
| signoff/ | sign-off configurations, the specification's locked limits and the pending list |
| long/ | configurations of the runs outside CI (crossing corners, fine charge sweep) |
| tests/ | tests of the measurement code with their cases, and the planted faults |
| doc/ | datasheet and its plots (doc/plots.tcl), design review, design notes and a layout picture of each cell |

## Use

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, KLayout, Icarus Verilog (iverilog and vvp), the IHP SG13G2 kit under PDK_ROOT and tclsh. `make plots` also needs gnuplot. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

- `make` runs the benches of every row at the typical corner and prints the table of figures.
- `make layout` draws every leaf cell into build/gds/CELL.gds, and `make picture` writes doc/CELL.png for each.
- `make review` runs the review benches at every corner (core_op on the schematic, since it reads device operating points).
- `make model_test` runs the model's own testbench in Icarus. `make unit` runs it and the tests of the measurement code.
- `make plots RUN=<signoff run folder> MC=<mc300 folder> MODEL=yes` draws the datasheet's curves into doc/ from a `signoff run` and `make mc300`.
- `make test` runs the unit tests, draws the cells, then runs `signoff run` on every configuration in signoff/ and prints signoff/pending. It fails on SIGNOFF FAIL or SIGNOFF ERROR.
- Outside CI: `make mc300` (300 mismatch samples at 1.08 V), `make qsweep_fine` (10 ps steps over -2 to +2 ns at tt and ss_cold) `make crossings` (the shortest bench of each block, and each drawn cell's own bench, at the crossing corners), and on the model `make model_linearity` (charge per cycle at 1 ps steps, MODEL_PARAMS names the parameter files of the corners) and `make model_loop` (a closed loop with a behavioural VCO).

Every script is Tcl except the layout scripts under layout/, which are Python because KLayout runs no Tcl.

CI calls `make test` through .ci/run, which installs the Debian packages that the tests use.
