# semicap-trim

semicap-trim is a fully differential switched-capacitor capacitance-to-voltage readout for a
differential MEMS accelerometer, built on IHP SG13G2 with sg13_lv devices for 1.08 to 1.32 V and
-40 to 85 C. It cancels up to 240 fF of electrode mismatch by time-averaged charge tuning, so the
gain can stay at 12 mV/fF. A cap_cmim array of 9.3 fF units balances the two electrodes, and an
averaging counter alternates the array between two adjacent codes with a duty of d/16, which
interpolates between the coarse steps. A calibration search on the part's own comparator finds
the sign, the five-bit code and the four-bit duty.

```
            vref 0.6 V (50 ohm)        clk 1 MHz            ibias 10 uA
                 |                        |                     |
        +--------+--------+         +-----+-----+               |
 mass <-| excitation      |<--------| phases    |<--+           |
   |    | mass driver,    | phi1/2  | non-overlap|  | cal wrst  |
   |    | replicas, sense |  d      | reset gates|  | dec       |
 sense_p| switches, vcm   |         +-----+------+  |           |
 ------>|                 |--sum_p--+-----+-----+   |           |
 sense_n|                 |--sum_n--| feedback  |   |           |
 ------>+--------+--------+         | 50f/200f  |   |           |
   |             |                  +-----+-----+   |           |
   |    +--------+--------+         +-----+-----+---+-----------+
   |    | cal_array       |         | ota        |------------+---> out_p/out_n
   |    | 2 x 31 units    |         | folded casc.|           |     ADC 0.5 pF
   |    +--------+--------+         | SC CMFB    |            v
   |             |                  +------------+     +------------+
   |    +--------+--------+                            | comparator |
   +----| cal_switches    |<---- sel_p / sel_n ---+    | preamp,    |
        +-----------------+                       |    | StrongARM  |
                                           +------+----+-----+------+
                                           | trim_ctrl (SystemVerilog)|<- decision
                                           +--------------------------+
```

## How it works

The proof mass is the driven electrode. In phase 1 (clk high) the mass sits at 0 V and both sense
nodes are reset to `vcm` (0.45 V, three quarters of `vref`). In phase 2 the mass steps to `vref`
and each sense node is connected to its OTA summing node, so the differential output is
0.6 V x (C_P - C_N) / 50 fF, which is 12 mV/fF. A replica capacitor of 0.57 pF on each sense node
steps the other way and removes the common-mode charge of the mass step.

The array trims by adding capacitance to the smaller electrode. A selected unit has its bottom
plate switched to `mass` and receives the same 0.6 V step as the sensor. An idle unit has its
bottom plate shorted to its own sense node and holds no charge. The units are grouped as 1, 2 and
4 units and three groups of 8, so every code step swaps at most 7 units for 8. The sign picks the
side (sign 0 adds units to `sense_n`, for C_P > C_N).

In a calibration window the 50 fF and 200 fF capacitors integrate 16 transfers with their resets
held off: one reset cycle, 16 integrating cycles and one cycle in which the comparator is strobed
while the OTA holds its output. The search takes ten windows (180 us): the sign at code 0, five
coarse bits, then four duty bits between codes c and c + 1. Each bit is kept while the residual
stays on the side it started from. When the coarse search ends at code 31 the duty search is
skipped and `out_of_range` is raised.

## Results

<!-- results begin -->
Figures from the schematic (no block is drawn yet), from the whole run of `.ci/run` at commit
327630e and, for the readout at typical, from `signoff sim signoff/semicap_trim.toml readout` after
the clock fix of the next commit. The noise figure is an estimate from `.noise`. The codes bench hit
its 90-minute limit in that run, and the twelve trim runs had not finished after 45 CPU-minutes
each, so duty_transfer, residual_offset and trimmed_scale_factor have no figure yet.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| scale_factor (mV/fF) | 10.2 to 13.8 | 11.92 | 10.86 | 12.83 | met |
| settling (%) | at most 0.5 | | 0.044 | | met |
| supply_current (uA) | at most 400 | 209.9 | | | met |
| phase_margin_normal (deg) | at least 55 | 91.0 | no operating point | hold check fails | pending |
| phase_margin_calibrate (deg) | at least 55 | 82.1 | no operating point | hold check fails | pending |
| cm_phase_margin (deg) | at least 45 | 87.3 | no operating point | hold check fails | pending |
| startup (mV) | at most 20 | 7.74 | 16.48 | 13.79 | met |
| noise (fF) | at most 0.2 | 2.11 | no operating point | 3.90 | pending |
| coarse_step_min (fF), 10 samples | at least 7.8 | 8.95 | 9.79 | 8.00 | met |
| coarse_step_max (fF), 10 samples | at most 11 | 9.63 | 10.56 | 8.65 | met |
| trim_range (fF), 10 samples | at least 254 | 287.9 | 315.5 | 260.6 | met |
<!-- results end -->

## CPU time

CPU time of one ngspice run on one thread, from the whole run of `.ci/run` (16 jobs on 8 cores,
so the times include some contention) and, for `readout` at typical, from `signoff sim` after the
clock fix. The sign-off needs more than 700 CPU-minutes in all, above the 200 CPU-minutes it should take;
the twelve trim runs dominate, because the logic's co-simulation keeps ngspice at a transient
tolerance of 1 and every clock edge passes through about 30 standard cells.

| bench | runs in a sign-off | CPU per run (min) |
|---|---|---|
| `trim` | 12 (3 corners, 2 mismatch values, 2 samples) | more than 40 |
| `codes` | 1 (3 pair runs side by side) | more than 40 per pair |
| `readout` | 3 (3 passes each) | 8 to 14 |
| `loop` | 3 | 5 to 9 |
| `noise` | 3 | 3 to 5 |
| `startup` | 3 | 3 |
| `steps` | 30 (3 corners, 10 samples) | 1.3 to 1.6 |

## Tools

The project needs these tools on the machine:

| tool | used for |
|---|---|
| `signoff` | the sign-off command; it judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and ivlng | every bench; the calibration logic runs inside ngspice through Icarus |
| Icarus Verilog | compiles `rtl/` for the co-simulation |
| IHP SG13G2 under `$PDK_ROOT` | device models and standard cells |
| Python 3 with venv, make | the sizing tables, the bench generator and the tests |

## Commands

Each command sets up what it needs on a fresh machine:

| command | what it does |
|---|---|
| `make trim` | builds the logic and the sizing tables, then runs the whole circuit at typical with 200 fF of mismatch: it prints the code, duty, residual and scale factor |
| `make test` | builds everything and runs the project's own tests (pytest) |
| `make signoff` | the whole sign-off, `signoff run signoff/semicap_trim.toml` |
| `make results` | rewrites the results table above from the last sign-off run |

CI runs `.ci/run`, which installs what it uses, runs `make test`, prints `signoff/pending` and runs
`signoff run` on each configuration in `signoff/`.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf cell, and the top `semicap_trim` that only wires them |
| `rtl/` | the calibration logic and its co-simulation wrapper |
| `benches/` | plain ngspice decks, one per bench of the sign-off configuration |
| `scripts/` | gm/ID tables from ngspice sweeps, the `steps` deck generator, the README table |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | pytest tests; `tests/cases/` holds decks the project wrote for them |
