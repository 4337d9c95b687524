# semicap-trim

semicap-trim is a fully differential switched-capacitor capacitance-to-voltage readout for a
differential MEMS accelerometer, built on IHP SG13G2 with sg13_lv devices for 1.08 to 1.32 V and
-40 to 85 C. It cancels up to 240 fF of electrode mismatch by time-averaged charge tuning, so the
gain can stay at 12 mV/fF. A cap_cmim array of 9.3 fF units balances the two electrodes, and an
averaging counter alternates the array between two adjacent codes with a duty of d/16, which
interpolates between the coarse steps. A calibration search on the part's own comparator finds
the sign, the five-bit code and the four-bit duty.

```
 vref 0.6 V (50 ohm)                                             ibias 10 uA
      |                                                               |
 +----v---------+  mass   +---------------+                    +------v-------+
 | excitation   |-------->| sensor        | sense_p, sense_n   | ota          |--+--> out_p, out_n
 | mass driver, |         | C_P, C_N      |------------------->| folded casc. |  |    (ADC 0.5 pF)
 | replicas,    |         +---------------+   summing nodes    | SC CMFB      |  |
 | vcm          |         +---------------+        ^   ^       +--------------+  |
 +----^---------+         | cal_array     |--------+   |                         |
      |  phi1, phi2       | cal_switches  |            |       +--------------+  |
      |                   +-------^-------+            +-------| feedback     |<-+
 +----+---------+                 | sel_p, sel_n               | 50f, 200f,   |  |
 | phases       | az, fbc, rst2   |                            | S_u, S_o     |  |
 | non-overlap, |-----------------|--------------------------->+--------------+  |
 | phase-1 skip |                 |                                              |
 |              | lclk    +-------+--------+  decision   +--------------+        |
 |              |-------->| trim_ctrl (SV) |<------------| comparator   |<-------+
 |              |<--------| search, dither |             | preamp,      |
 +----^---------+  hold,  +----------------+             | StrongARM    |
      |           cal, wrst                              +------^-------+
     clk 1 MHz                                                  | strobe (phases)
```

## How it works

The proof mass is the driven electrode, and the two stators sit directly on the OTA inputs, so
they are the summing nodes. In phase 1 (clk high) the mass is at 0 V and switch S_u closes each
summing node onto the opposite OTA output. The OTA is then in unity gain, and every capacitor on
a summing node stores the OTA's own input voltage, offset and low-frequency noise included. In
phase 2 S_u opens, the mass steps to `vref` and the charge of C_P - C_N flows onto the 50 fF
feedback capacitors, so the differential output is 0.6 V x (C_P - C_N) / 50 fF, or 12 mV/fF.
Because the summing nodes start phase 2 from the OTA's own input, offset and flicker noise reach
the output at gain 1 instead of the noise gain of about 40 (correlated double sampling). A
replica capacitor of 0.57 pF on each stator steps the other way and keeps the summing-node
common mode nearly still.

The array trims by adding capacitance to the smaller electrode. A selected unit has its bottom
plate switched to `mass` and receives the same 0.6 V step as the sensor. An idle unit has its
bottom plate shorted to its own stator and holds no charge. The units are grouped as 1, 2 and 4
units and three groups of 8, so every code step swaps at most 7 units for 8. The sign picks the
side (sign 0 adds units to `sense_n`, for C_P > C_N). The averaging counter of `trim_ctrl`
counts cycles modulo 16 and selects code c + 1 while the count is below the duty d, code c
otherwise, so the average is c + d/16 units.

### Modes

| mode | feedback | S_o (`fb` to output) | reset of the feedback capacitors |
|---|---|---|---|
| readout | 50 fF | closed | every phase 1, through S_u and S_o |
| calibration window | 50 fF + 200 fF | open in phase 1, so `fb` floats and keeps its charge | once, in the reset cycle (`wrst`) |

A calibration window is 18 cycles: one reset cycle, 16 integrating cycles and one decision
cycle. One cycle ahead of the decision cycle `trim_ctrl` raises `hold`. The phase generator
latches it at the `clk` edge and skips phase 1, so the integrator holds its output while the
comparator is strobed. The array and the averaging counter do not change on that edge. The
logic runs on `lclk`, a free-running clock that rises about 25 ns into phase 1 (22 to 34 ns over
the corners), or as long after the strobe where phase 1 is skipped, so the select lines always
change while the OTA sits in unity gain or holds.

The search takes ten windows (180 us): the sign at code 0, five coarse bits, then four duty bits
between codes c and c + 1. Each bit is kept while the residual stays on the side it started from.
When the coarse search ends at code 31 the duty search is skipped and `out_of_range` is raised.

## Cells

Every leaf cell is a hand-written SPICE subcircuit in `cells/`. The two top levels only wire
leaves: `semicap_trim_analog` holds the analog cells and the phase generator, and `semicap_trim`
adds the calibration logic.

| cell | ports | contents |
|---|---|---|
| `excitation` | mass sense_p sense_n vref vcm phi1 phi2 vdd vss | mass and replica plate drivers, 0.57 pF replicas, `vcm` divider, `vref` and `vcm` decoupling |
| `cal_array` | sense_p sense_n bp_p0..5 bp_n0..5 vss | 2 x 31 cap_cmim units of 9.3 fF in groups of 1, 2, 4, 8, 8, 8; drawn (see Layout) |
| `cal_switches` | bp_p0..5 bp_n0..5 sense_p sense_n mass sel_p0..5 sel_n0..5 vdd vss | per group, a gate from the bottom plate to `mass` and a short to its own stator |
| `ota` | inp inn outp outn vcm ibias phi1 phi2 vdd vss | PMOS-input folded cascode with gain-boosted NMOS cascodes and switched-capacitor CMFB |
| `feedback` | sense_p sense_n out_p out_n vcm az fbc cal rst2 vdd vss | 50 fF and 200 fF feedback, S_u (T-switch), S_o (transmission gate with dummies), connect and reset switches of the 200 fF |
| `comparator` | inp inn strobe out vdd vss | PMOS preamplifier and StrongARM latch with a set-reset output |
| `phases` | clk hold cal wrst phi1 phi2 az fbc rst2 strobe lclk vdd vss | non-overlapping phases with the phase-1 skip, switch controls, strobe and `lclk` |
| `trim_ctrl_cosim` | clk rst_n start decision load code_in0..5 duty_in0..3, sel_p0..5 sel_n0..5 cal wrst hold done out_of_range code0..5 duty0..3 vdd vss | `rtl/trim_ctrl.sv` in Icarus through d_cosim, with kit buffers on the lines that reach switches, and an internal node `alive` that the wrapper holds high |

## Layout

`cal_array` is the one drawn block. `layout/cal_array.py` draws it with gdstk: the 62 units and
2 spare units sit in an 8 x 8 checkerboard of the two sides inside a ring of 36 dummies, and
every group lies symmetrically about the centre. The top plates join the two summing-node buses,
a comb on TopMetal1, and each top plate covers its whole Metal5 bottom plate. The bottom plates
leave on Metal3 tracks between vss walls, over a vss plane on Metal4, and a substrate ring ties
the substrate to vss, so no bottom-plate net couples to another or to the other side's bus. The
unit is 2.39 um square, which with the 0.35 fF of top-plate fringe gives 9.3 fF.

![cal_array layout](doc/figures/cal_array.png)

`signoff/cal_array.toml` judges the drawn array alone: DRC in the kit's KLayout deck, LVS, a
capacitance-only extraction and two own rows from `benches/array_steps.sp` (every coarse step of
the extracted array within 7.8 to 11 fF, and the p and n totals at code 31 within 3 fF). Its
planted fault moves one unit's bottom plate to the wrong group, which LVS refuses.
`signoff/semicap_trim.toml` simulates the extracted array (`build/extracted/cal_array.spice`,
made by `make layout`) in every bench. Area 6011 um2 (70.6 x 85.1 um), from the run of
`signoff run signoff/cal_array.toml` at commit b1e1a13.

## Model

`model/` is a Python model of one part: the charge that each integrating cycle leaves on the
integrator (the mismatch, the array's group steps, S_u's injection and S_o's charge on `fb` in
windows, switch leakage, the OTA's offset and finite gain, the idle bottom plates' capacitance on
the summing nodes against their common-mode move), the comparator's offset and noise, and on top
the same search as `trim_ctrl`. The `model` bench (`benches/model_bench.py`) makes its parameters
at each corner from short block runs on the same netlists (the extracted array's steps with the
summing nodes held and the mass's own step, a readout and windows at code 0 with no mismatch and
+/-8 fF for the window's loss, the comparator's offset by bisection, the noise deck's `.noise`
runs for the OTA noise factor and the flicker term). It runs the model's search at +200 and
-150 fF, measures the summing nodes' common-mode move on transistors at the codes found, then
runs one calibration window at the model's final code and duty and holds the codes on the whole
circuit in fixed-code mode. The row `model_agreement` is the largest of the readout and window
differences between the model and the transistors, in fF. `make model-trims` puts the model's
own search beside nominal transistor trims at +200 and -150 fF at the three corners
(`doc/model_trims.rst`). `make histogram` runs the search for 200 parts across +/-240 fF with the
typical parameters and their spreads (`doc/figures/residual_histogram.png`). The planted circuit
fault draws the `sense_n` replica 19.0 um square in place of 19.4 um, which the coarse steps cannot see, so the model's
injection term moves and the row fails.

## Logic views

`trim_ctrl` has its own bench and flow, both command benches without corners. The `logic` bench
(`benches/logic_bench.py`) runs cocotb tests on Icarus with the model as comparator, on the
circuit's timing: both signs, every coarse bit set and cleared, the duty search against the
model's own search, code 31 with `out_of_range` and no wrap, no select change on an edge that
starts a decision cycle, `load` with its dither, `load` and `start` during a search (also on the
edge that starts a decision cycle, where they wait one edge), a `start` held high, and a reset in
the middle of a search. The model comparator's decision is unknown until its first strobe and
changes only at a strobe, as the comparator's output latch does. It then
runs an Icarus reset test that starts with every input unknown and counts any unknown output
after reset. `flow/flow.py` takes `trim_ctrl` through the stock OpenROAD flow of the ihp-sg13g2
platform, repairs at the slow and fast corners, and times the routed result in OpenSTA one corner
at a time with a 5% derate, at a 10 ns constraint on `lclk` (the select lines have more than
450 ns). Three planted logic faults aim at the bench: the trial code for 31 tested in the last
coarse window, the decision sampled on the edge before the strobe, and a `load` ignored during a
search.

## Whole-circuit runs

The benches that run the whole circuit with the logic (`trim`, `codes`, `drift`, the held runs of
`model`) are command benches in `benches/runner.py`, one ngspice run per pass, because the Icarus
co-simulation cannot start twice in one session. Each pass uses the damped trapezoidal rule
(`xmu` 0.4) at the transient tolerance of 1 that ngspice keeps with XSPICE devices, and a 20 ns
step limit.

| measure | why |
|---|---|
| breakpoints every 100 ps through both strobe edges of each decision cycle of a trim | over one long time step the solver can settle the StrongARM in either state, and at a looser tolerance it did |
| a pass that stops with a timestep too small runs once more with Gear | such stops come and go with small numerical changes; `passes_run_again` counts them |
| the compiled logic copied into each run folder and named there | ngspice lowercases the path in `sim_args` |
| a pause at 1.5 us that fails the deck unless the logic's `alive` node is high, and a stop as soon as Icarus cannot open its file | a pass never runs on without its logic |

`drift` places its code and duty from two held codes instead of searching, and `codes` averages
undithered settings over 4 cycles, dithered ones over 16. The design notes give the profile of a
cycle and the settings that were tried. A trim costs about 1400 Newton iterations a simulated
microsecond: `make trim` run alone at commit c8335c6 took 1002 s of ngspice CPU, 4.28 s a
simulated microsecond, against the 2 s that the plan aims at (listed in `signoff/pending`).

The `loop` bench (`benches/loop_bench.py`) runs `benches/loop.sp` on a copy of the netlist in
which each gain booster's output is parted from its cascode's gate by a 0 V source, so that
Tian's method measures each booster's own loop in both frozen phases (own row `booster_margin`,
with the trim rows' mismatch samples).

## Results

<!-- results begin -->
From the last whole run, `signoff run signoff/semicap_trim.toml` in a fresh clone of commit b552088 through `.ci/run` with an empty HOME, with the release bars (signoff 1.6c), verdict SIGNOFF PASS for `semicap_trim`. Each corner's column gives the value there, or its spread over mismatch samples and signals. Every bench simulates the extracted `cal_array` (`build/extracted/cal_array.spice`, from `make layout`) with the schematics of the other cells. The view column gives signoff's own label for that configuration, which is schematic. The noise row is an estimate from `.noise`. Rows that are not met are listed with their reasons in `signoff/pending`.

| Row | Limit | Unit | typical | slow_cold | fast_hot | View | Status |
|---|---|---|---|---|---|---|---|
| Scale factor, differential output per fF of electrode difference | at least 10.2, at most 13.8 | mV/fF | 11.94 | 10.88 | 13.14 | schematic | met on the schematic |
| Settling error 400 ns after a 360 mV output step, 0.5 pF ADC load | at most 0.5 | % |  | 0.01916 |  | schematic | met on the schematic |
| Supply current in readout, from a transient | at most 400 | uA | 211.5 |  |  | schematic | met on the schematic |
| Loop phase margin, 50 fF feedback, sensor and ADC load | at least 55 | deg | 90.14 | 90.62 | 90.2 | schematic | met on the schematic |
| Loop phase margin, calibration feedback with the 200 fF capacitor, sensor and ADC load | at least 55 | deg | 84.15 | 78.33 | 85.59 | schematic | met on the schematic |
| Common-mode feedback loop phase margin | at least 45 | deg | 87.45 | 87.28 | 87.93 | schematic | met on the schematic |
| Output common-mode error 10 us after the supply ramp, clock running | at most 20 | mV | 9.796 | 7.738 | 15.65 | schematic | met on the schematic |
| Input-referred noise, 1 Hz to 10 kHz, estimated from .noise | at most 0.2 | fF | 0.06435 | 0.06635 | 0.06545 | schematic | met on the schematic |
| Smallest coarse step, equivalent capacitance, with mismatch | at least 7.8 | fF | 9.007 to 9.319 | 9.836 to 10.14 | 8.071 to 8.388 | schematic | met on the schematic |
| Largest coarse step, equivalent capacitance, with mismatch | at most 11 | fF | 9.456 to 9.852 | 10.33 to 10.76 | 8.572 to 8.889 | schematic | met on the schematic |
| Fixed code pairs and duties against the computed charge, averaged over 16 cycles | at most 0.25 | fF | 0.0005985 |  |  | schematic | met on the schematic |
| Residual offset after trim, averaged over 16 cycles, whole circuit with mismatch | at most 1.5 | fF | 0.01792 to 0.1544 | 0.02084 to 0.3411 | 0.2802 to 0.6548 | schematic | met on the schematic |
| Scale factor for the 30 fF step after trim, whole circuit with mismatch | at least 10.2, at most 13.8 | mV/fF | 11.91 to 11.97 | 10.85 to 10.92 | 12.92 to 12.99 | schematic | met on the schematic |
| Trimmed offset shift from 27 C to 85 C without re-trim | at most 2 | fF | 0.0423 |  |  | schematic | met on the schematic (stretch) |
| Model residual offset against the transistors | at most 0.5 | fF | 0.1785 | 0.09377 | 0.492 | schematic | met on the schematic |
| Self-checking bench of the calibration logic around the model, failed checks | at most 0 |  | 0 |  |  | configured | met |
| Outputs unknown after reset in Icarus | at most 0 |  | 0 |  |  | configured | met |
| Routing violations of the calibration logic in the kit's OpenROAD flow | at most 0 |  | 0 |  |  | configured | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | ns | 4.435 |  |  | configured | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | ns | 0.0937 |  |  | configured | met |
| Smaller of the two signs' total equivalent capacitance at code 31, with mismatch | at least 254 | fF | 289.8 to 290.5 | 316.5 to 317.1 | 263.8 to 264.3 | schematic | met on the schematic |
| Settling error 400 ns after a 360 mV output step, 0.5 pF ADC load, outside slow_cold | at most 0.5 | % | 0.0321 |  | 0.155 | schematic | met on the schematic |
| Phase margin of the phase-1 unity-gain loop through S_u, sensor and ADC load | at least 45 | deg | 73.43 | 63.68 | 75.42 | schematic | met on the schematic |
| Smallest phase margin of the two gain-boost loops, phases 1 and 2 frozen, with mismatch | at least 45 | deg | 50.31 to 50.92 | 50.01 to 50.98 | 50.43 to 50.45 | schematic | met on the schematic |
| Largest on-resistance of S_o from 0.19 to 0.71 V | at most 10 | kohm |  | 3.613 |  | schematic | met on the schematic |
| Largest on-resistance of S_u from 0.19 to 0.71 V | at most 5 | kohm |  | 4.259 |  | schematic | met on the schematic |
<!-- results end -->

That run ended SIGNOFF PASS on both configurations with the release bars, so nothing of the
specification is open. The planted faults were all caught: the replica drawn short reads 2.38,
3.02 and 1.98 fF on `model_agreement` (typical, slow_cold, fast_hot), the long S_u
PMOS fails `s_u_resistance`, and the three logic faults fail `logic_bench`; `cal_array` caught
its LVS fault.

The twelve trims ended with residuals of 0.018 to 0.154 fF at typical, 0.021 to 0.341 fF at slow_cold and
0.280 to 0.655 fF at fast_hot. Eleven ran through on their first try; slow_cold -150 fF sample 2
stopped at 67.000 us and ran through with Gear (code 14, duty 15, -0.021 fF), and the `codes`
pair at c = 15 stopped at 45.504 us and ran through with Gear; both are listed in
`signoff/pending`. The model's search beside nominal transistor trims is in the datasheet. The
noise row is an estimate from two frozen-phase `.noise` runs (`benches/noise_estimate.py`); its
parts at typical are 0.0016 fF from the OTA spectrum through the sample's transfer, 0.062 fF
sampled at the end of phase 1 and 0.017 fF at the end of phase 2.

## CPU time

Every whole-circuit bench prints ngspice's own count of accepted and rejected time points and
the seconds of its transients (`benches/cost.py`), and the other decks print ngspice's total
analysis time (`rusage time`). `make cpu` (`scripts/cpu_table.py`) writes the table below from
the run folders of the last whole sign-off run, one ngspice run on one thread each. ngspice
takes these times from the clock while it analyses, so with every core busy they read above the
process CPU time.

<!-- cpu begin -->
From the same run through `.ci/run` at commit b552088, 8 jobs on 8 cores, with `make curves` and the residual histogram sharing two cores for about 10 minutes. The whole `.ci/run` took 97 minutes of wall time and 486 CPU-minutes (user and system of the whole process tree, from `/usr/bin/time -v`), against the 180 CPU-minutes aimed at and the 374 of the run at commit c8335c6, so it would not stay within 120 minutes on 2 cores. The trim of slow_cold -150 fF sample 2 and the `codes` pair at c = 15 count both of their tries. The logic bench and the flow run no ngspice, and the faults check's runs on patched copies are not in the table.

| bench | runs | CPU a run (min) | CPU in all (min) |
|---|---|---|---|
| `codes` | 1 | 34.8 | 34.8 |
| `drift` | 1 | 8.2 | 8.2 |
| `flow` | 1 | no ngspice run | |
| `logic` | 1 | no ngspice run | |
| `loop` | 9 | 0.6 to 1.0 | 6.2 |
| `model` | 3 | 25.1 to 36.0 | 87.8 |
| `noise` | 3 | 0.6 to 0.8 | 2.0 |
| `readout` | 3 | 2.6 to 2.9 | 8.3 |
| `startup` | 3 | 0.6 to 0.9 | 2.3 |
| `steps` | 30 | 0.4 to 0.6 | 14.5 |
| `switches` | 1 | 0.0 | 0.0 |
| `trim` | 12 | 20.5 to 45.6 | 300.4 |
| all ngspice runs | 66 | | 464.6 |
<!-- cpu end -->

## Tools

The project needs these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | the sign-off command; it judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and ivlng | every bench; the calibration logic runs inside ngspice through Icarus |
| Icarus Verilog | compiles `rtl/` for the co-simulation |
| IHP SG13G2 under `$PDK_ROOT` | device models and standard cells |
| Python 3 with venv, make | the sizing tables, the bench generator, the layout script (gdstk) and the tests |
| Magic, Netgen, KLayout | run by `signoff` for the extraction, LVS and DRC of the drawn array |
| OpenROAD-flow-scripts in `$FLOW_HOME`, OpenROAD, Yosys | the stock flow of the ihp-sg13g2 platform for `trim_ctrl` (`flow/flow.py`) |
| cocotb (from PyPI, in the project's venv) | the logic bench of `trim_ctrl` around the model, on Icarus |
| numpy, scipy, matplotlib (from PyPI) | the model, its histogram and the datasheet's curves |

## Commands

Each command sets up what it needs on a fresh machine:

| command | what it does |
|---|---|
| `make trim` | builds the logic and the sizing tables, then runs the whole circuit at typical with 200 fF of mismatch: it prints the code, duty, residual and scale factor |
| `make test` | builds everything and runs the project's own tests (pytest) |
| `make signoff` | the whole sign-off, `signoff run signoff/semicap_trim.toml` |
| `make results` | rewrites the results table above from the last sign-off run |
| `make cpu` | rewrites the CPU table above from the same run |
| `make layout` | draws `cal_array` (`build/layout/cal_array.gds`) and extracts it (`build/extracted/cal_array.spice`) |
| `make crossings` | each block's short benches at the crossings of the ranges, and one whole trim fast and hot at 1.08 V; writes `doc/crossings.rst` |
| `make range` | whole trims at +240 and -240 fF at slow_cold and fast_hot; writes `doc/range_runs.rst` |
| `make histogram` | the model's parameter runs at typical, then its search over 200 parts across +/-240 fF; writes `doc/figures/residual_histogram.png` |
| `make curves` | the datasheet's curves from short runs of their own (and the `codes` logs of the last sign-off run) |
| `make datasheet` | rewrites the generated tables of `doc/datasheet.rst` from a sign-off run folder |

CI runs `.ci/run`, which installs what it uses, runs `make test`, prints `signoff/pending` and runs
`signoff run --release` on each configuration in `signoff/`, so that nothing of the specification may be open.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf cell, and the top `semicap_trim` that only wires them |
| `layout/` | the gdstk script that draws `cal_array` |
| `runs/` | the configuration of the crossing corners, used by `make crossings` only |
| `rtl/` | the calibration logic and its co-simulation wrapper |
| `model/` | the Python model of the charge per cycle and the search, and its histogram |
| `flow/` | the OpenROAD flow script, its configuration and constraints for `trim_ctrl` |
| `benches/` | plain ngspice decks, the command benches (`runner.py`, `model_bench.py`, `logic_bench.py`) and the logic bench's cocotb tests (`benches/logic/`) |
| `scripts/` | gm/ID tables from ngspice sweeps, the `steps` deck generator, the README and datasheet tables, the datasheet's curves |
| `signoff/` | the configurations (`semicap_trim`, the whole circuit; `cal_array`, the drawn array), the copy of the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, run records and plots |
| `tests/` | pytest tests; `tests/cases/` holds decks the project wrote for them |
