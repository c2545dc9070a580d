# hibpump

hibpump is the phase-frequency detector, charge pump and loop filter of a microcontroller clock PLL on IHP SG13G2. It compares the 48 MHz reference with the divided feedback clock and pumps 40 uA into a second-order loop filter whose voltage tunes the VCO. The block runs from 1.08 to 1.32 V over -40 to 105 C and uses only 1.2 V sg13_lv MOS, rppd resistors and cap_cmim capacitors. Its main figure is the untrimmed UP/DN current mismatch, at most 2.5% over vctrl 0.35 to 0.75 V.

```
          +-----+ up  +------------------------------------------+ vctrl +---------------+
  ref --->|     |---->| charge_pump                              |------>| loop_filter   |--> VCO
          | pfd |     |  pump_core (drawn)                       |  c1   | 10k + 20p     |
  fb  --->|     |---->|   drivers: inverter + matched TG         |<------| 1.82p shunt   |
          +-----+ dn  |   steering switches + half compensation  |       +---------------+
                      |   always-on sources, replica units       |
                      |  pump_bias (schematic)                   |
                      |   replica ota on c1 (vbp), dump buffer   |
                      |   start-up  <- ibias 10 uA               |
                      +------------------------------------------+
```

## Results

Every figure below is from `signoff run signoff/hibpump.toml` on commit f1285c3 (clean clone, .ci/run), with the pump core extracted from its layout and every other block schematic with estimated wire loads, worst over the corners that the row names. signoff's own tables label these figures "schematic" because not every cell is drawn. The run ends SIGNOFF PASS, with every row met and each of the three planted faults refused by its row or check.

| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| Current mismatch, vctrl 0.35 to 0.75 V | within 2.5% | 0.048% | ff_hot | extracted core |
| Current mismatch, mean and 3 sigma of 40 samples at 1.08 V | within 6% | -2.40% | tt | extracted core |
| Current mismatch, vctrl 0.3 to 0.8 V (stretch) | within 1.5% | 0.054% | ff_hot | extracted core |
| Static phase offset, vctrl 0.55 V | within 20 ps | 5.0 ps | ss_cold | extracted core |
| vctrl ripple at the offset skew | at most 3 mV | 1.49 mV | ss_cold | extracted core |
| Reversals of charge from -2 to +2 ns | 0 | 0 | all | extracted core |
| Least gain of a 10 ps step within 100 ps | at least 50% | 69.0% | ff_hot | extracted core |
| Power at lock, 1.2 V, 27 C | at most 300 uW | 293.7 uW | tt | extracted core |
| Pump current at 1 ns either way, tt | 36 to 44 uA | 40.6 to 41.1 uA | tt | extracted core |
| Pump current at 1 ns either way | 34 to 46 uA | 39.4 to 41.9 uA | all | extracted core |
| Replica loop phase margin | at least 45 degrees | 54.1 degrees | ff_cold | extracted core |
| Dump buffer loop phase margin | at least 45 degrees | 65.0 degrees | ff_cold | extracted core |
| Pump-up from 0 V to 0.35 V | at most 400 ns | 352.3 ns | ss_hot | extracted core |
| Pump-up in 10 samples at tt and ss_cold | at most 400 ns | 374.1 ns | ss_cold | extracted core |
| Model agreement with the transistors | within 5% | 4.20% | ss_hot | model against extracted core |

The steering switches were changed after that run, and the static offset over the control range has its own row now. The figures of the change are in the design notes.

The power figure counts the vdd supply alone. The 10 uA reference at ibias comes from the bench and draws another 12 uW at 1.2 V, which the figure leaves out.

The project's own rows, from the same run: recovery of 1 ns pulses after a 15 ns pulse within -3.7 to +3.5% (limit 5%), single pulses in a free filter within -2.8 to +0.7% of the held charge (5%), the start-up device at most 3.3e-5 nA during those runs (10 nA) and at most 8.6 pA over vctrl 0.3 to 0.8 V (1000 pA), dump within 42.6 mV of vctrl during one-sided 10 ns pulses (50 mV), 1.992 to 2.050 pF of shunt capacitance at vctrl at tt (1.9 to 2.1 pF), and the pump measurement's known answer of 40 uA read as 39.86 to 39.90 uA. `signoff run signoff/pump_core.toml` ends SIGNOFF PASS: zero DRC errors, LVS matched, and the core alone gives a mismatch within 0.003% with an exact replica loop. The core measures 125.4 x 33.2 um. `make mc300` (300 samples at 1.08 V, extracted core) gives a mean and 3 sigma of -2.39 to +2.39%, and `make crossings` met every row at the eight crossing corners (design notes).

The datasheet, doc/datasheet.md, gives every row at every corner with the block's curves and the model's parameters. signoff/pending, the list of open items, is empty.

## Operation

The PFD is two resettable flops with D tied high and an AND reset whose delay comes partly from an rppd resistor, so the reset pulse spreads less over the corners than gate delay alone. Its up and dn outputs feed the pump core.

The pump core keeps its UP (PMOS) and DN (NMOS) sources on at all times and steers their currents at the drains, either into vctrl or into a dump node that a buffer holds at vctrl. A source node never floats, so no gate charge is dumped into vctrl when a switch opens. UP steers with PMOS switches and DN with NMOS switches. The UP drain sits above vctrl by the switch drop and the DN drain below it, so a larger drop raises the switch's own gate drive, and each switch stays in one regime over the whole control range. Transmission gates handed over between their halves at different vctrl on the two sides, which moved the static offset by up to 20 ps between neighbouring levels at the ss corners (design notes). Each PFD output is squared by an inverter pair and then split into an inverter and an always-on transmission gate, followed by a pair of equal inverters, so the UP and DN drivers are identical. The transmission gate is kept small on purpose, so the complement lags by about 24 ps at tt, and the split inverter trims that lag. Each switch to vctrl carries a compensating device of half its width, driven from the complementary node that feeds its own switch's driver, which cancels its charge injection and clock feed-through on the same edge.

The sources are long-channel unit devices, four for 40 uA against one of 10 uA. The 10 uA at ibias sets vbn through an NMOS diode unit. A replica branch of one PMOS and one NMOS unit, each behind an always-on unit switch, meets at node R. The replica ota drives vbp until R equals the loop filter's C1 node, which equals vctrl at lock and moves at most a few mV/ns, so the loop never has to follow a pump pulse. R is tied to C1 through 25 kOhm and a 5 pF blocking capacitor, so a move of C1 is carried to R without any help from vbp, and 2 pF on vbp makes it the dominant pole. A start-up device pulls vbp down while the UP current is below about a third of its nominal value, which can only happen near vctrl = 0 V, so the loop always pumps up from a discharged filter.

The dump buffer is an ota driving a common-source NMOS sink and a PMOS source in push-pull. A copy of the sink current is taken out of the source's mirror, so the source turns down as the sink turns up, and the buffer sinks or sources the full 40 uA of one side while the other is steered to vctrl, with 61 uA in each half at rest. Each ota has a bias line of its own.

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
| layout/pump_core.py | KLayout script that draws pump_core from the kit's PCells |
| model/ | real-number SystemVerilog model of the block, its self-checking testbench, the charge driver that the model bench runs, and the closed-loop testbench |
| benches/ | ngspice testbenches and the Tcl that measures their figures |
| signoff/ | sign-off configurations, the specification's locked limits and the pending list |
| long/ | configurations of the runs outside CI (crossing corners, fine charge sweep) |
| tests/ | tests of the measurement code with their cases, and the planted faults |
| doc/ | datasheet and its plots (doc/plots.tcl), design review, design notes and the layout picture |

## Use

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, KLayout, Icarus Verilog (iverilog and vvp), the IHP SG13G2 kit under PDK_ROOT and tclsh. `make plots` also needs gnuplot. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

- `make` runs the benches of every row at the typical corner and prints the table of figures.
- `make layout` draws the pump core into build/gds/pump_core.gds, and `make picture` writes doc/pump_core.png from it.
- `make review` runs the review benches at every corner (core_op on the schematic, since it reads device operating points).
- `make model_test` runs the model's own testbench in Icarus. `make unit` runs it and the tests of the measurement code.
- `make plots RUN=<signoff run folder> MC=<mc300 folder> MODEL=yes` draws the datasheet's curves into doc/ from a `signoff run` and `make mc300`.
- `make test` runs the unit tests, draws the core, then runs `signoff run` on every configuration in signoff/ and prints signoff/pending. It fails on SIGNOFF FAIL or SIGNOFF ERROR.
- Outside CI: `make mc300` (300 mismatch samples at 1.08 V), `make qsweep_fine` (10 ps steps over -2 to +2 ns at tt and ss_cold) `make crossings` (the shortest bench of each block at the crossing corners), and on the model `make model_linearity` (charge per cycle at 1 ps steps, MODEL_PARAMS names the parameter files of the corners) and `make model_loop` (a closed loop with a behavioural VCO).

Every script is Tcl except layout/pump_core.py, which is Python because KLayout runs no Tcl.

CI calls `make test` through .ci/run, which installs the Debian packages that the tests use.
