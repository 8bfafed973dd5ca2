# Disloc

Disloc is an under-voltage lockout hard macro on SKY130 for a wearable chip powered from one Li-ion cell. Its output `vok` stays low until the cell rises above 3.00 V and falls again about 93 mV lower (the mean at tt with the core extracted, in the Results below). The decision is a current comparison at one high-impedance node, with no bandgap, comparator or amplifier in a loop. A PTAT current from a 1:8 pair of pnp_05v5 composite diodes over R2 is compared with a supply-tracking current from a divider tap through R1. Each composite diode is an NMOS follower in its own isolated p-well over a pnp emitter, because the kit's vertical pnp has its collector in the substrate. A five-bit trim ladder in the divider sets the threshold, and twin segments in R1 keep the temperature null at every code. The macro draws 0.885 uA at 3.6 V (the same run, tt).

The pnp array and the resistor array are the drawn core of the macro (layout/disloc_core.tcl), and every row in the results below is simulated with that core extracted from its layout.

Below about 1.3 V the sense currents are picoamps and the decision node is undefined, so a low-supply hold in the buffer keeps `vok` in lockout. The hold compares a copy of the mirror current I2 with a sink whose gates sit on `g`. At picoamp sense currents the sink wins, because MN2 has a pnp under it and the sink does not, and the hold lets go only once the mirror carries more than the sink, between 1.6 and 2.3 V depending on the corner and always below the lowest falling threshold. While it is engaged a clamp holds `d` low. After a fast fall `g` stays high for tens of microseconds, and a blocker NMOS from vdd to the mirror node then keeps the mirror idle, so the hold engages again and no surge reaches `d` when the supply returns. No window or delay in the decision path is timed by a current into a capacitor. The first stage regenerates at `d` with its own feedback, so the dip of `d` when the hysteresis switch closes cannot undo a release.

## Block diagram

```
 vdd ──┬──────────────────────────────────────┬───────────┬─────────┐
       │                                      MP1 ═══════ MP2        │
  [Rh][S4..S0] top segments (disloc_switch)   │           │ d        │
  [Rt]                                        │           ├─► disloc_buffer ─► vok
       ├── tap ─[Rh' T4..T0]─ R1 ─ g ─┬───────┼────┐      │    hold (share, g) ─► clamp on d
  [Rb]          twin segments         MN1     MN2  MN3 ───┘    lock to both hysteresis switches
       ├── lo                         │       │    R2
  [Rl]                                │       │    │
 vss ──┴──────────────────────────── Q1(1)  Q2(1) Q3(8)
```

| cell | file | holds |
| --- | --- | --- |
| disloc_core | circuits/disloc_core.spice (typed by scripts/core_units.py), layout/disloc_core.tcl | Q1, Q2, Q3 (1:1:8 W3p40L3p40 units), R1 with its twins, R2 and the divider with trim and hysteresis segments and the `lo` tap (no longer used outside the core), drawn |
| disloc_sense | circuits/disloc_sense.spice | MN1 to MN3 (40/20, bulk on source) with their p-well and deep n-well junctions, the PMOS mirror MP1 and MP2 (five 5/20 in series each), the copy of I2 on `share` and the blocker on the mirror node |
| disloc_switch | circuits/disloc_switch.spice | PMOS switches across the top segments and their twins, and one pin input subcircuit for each trim pin (inverters, keeper, and a pull-down that acts while the hold is engaged on a pin that reads low) |
| disloc_buffer | circuits/disloc_buffer.spice | low-supply hold (share against a sink on `g`) with its clamps, current-limited input stage with feedback at `d`, Schmitt second stage, `lock` and `vok` drivers, 43 devices |
| disloc | circuits/disloc.spice | the top, wiring the four leaves, with estimated wire loads between them |

## Results

Every figure below comes from runs of commit 2f7d3ac, whose circuits, benches and configuration are those of this file's commit. They were made on 2026-12-25 outside CI:
- extracted: `signoff run signoff/disloc.toml` (SIGNOFF PASS), with `disloc_core` extracted from its layout (capacitance only, series chains merged) and the other three blocks as schematics with estimated wire loads between blocks. signoff labels these figures "on the schematic" because three of the four blocks have no layout.
- schematic: `signoff sim signoff/disloc.toml threshold trim iq powerup step cycle brownout pins model --schematic`, the same benches with the core's schematic.
- model: the `model` bench of the extracted run. It fits the Verilog-A model at each corner and runs the `threshold` bench and the trim check on it (no mismatch). Rows on the output's timing, current and low-supply behaviour are not modelled.

Mismatch rows use 16 fixed-seed samples (8 for the trim rows). vth_rise and hysteresis show the mean minus and plus 3 sigma, vth_trimmed the range over every sample and temperature, and a row with one limit its worst figure. Corners are tt (3.6 V, 27 C), ss_cold (ss, high resistors, 4.4 V, 0 C) and ff_hot (ff, low resistors, 4.4 V, 85 C). The table is typed by `python3 scripts/results_table.py signoff/disloc.toml schematic VALUES.csv extracted VALUES.csv model RUN` from the runs' spec/values.csv and the model bench's log.

| row | limit | netlist | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| vth_rise (V) | 2.75 to 3.25 | schematic | 2.911 to 3.098 | 2.928 to 3.12 | 2.896 to 3.079 |
|  |  | extracted | 2.909 to 3.099 | 2.926 to 3.121 | 2.892 to 3.08 |
|  |  | model | 2.991 | 3.01 | 2.973 |
| vth_trimmed (V) | 2.955 to 3.045 | schematic | 2.985 to 3.007 | 2.986 to 3.011 | 2.99 to 3.01 |
|  |  | extracted | 2.984 to 3.011 | 2.99 to 3.014 | 2.989 to 3.01 |
|  |  | model | 2.985 to 2.993 | 3 to 3.01 | 2.991 to 2.996 |
| hysteresis (V) | 0.07 to 0.13 | schematic | 0.0902 to 0.09558 | 0.09042 to 0.09706 | 0.08986 to 0.09518 |
|  |  | extracted | 0.08949 to 0.09667 | 0.09 to 0.09725 | 0.08918 to 0.09578 |
|  |  | model | 0.09162 | 0.09188 | 0.091 |
| iq (uA) | at most 2 | schematic | 0.885 |  |  |
|  |  | extracted | 0.885 |  |  |
|  |  | model | not modelled | not modelled | not modelled |
| lockout_hold (V) | at most 0.2 | schematic | 7.03e-08 | 1.01e-07 | 8.44e-08 |
|  |  | extracted | 7.02e-08 | 1.01e-07 | 8.44e-08 |
|  |  | model | not modelled | not modelled | not modelled |
| response (us) | at most 50 | schematic | 33.8 | 38.3 | 30.5 |
|  |  | extracted | 33.4 | 38 | 30 |
|  |  | model | not modelled | not modelled | not modelled |
| model_agreement (mV) | at most 10 | schematic | 1.78 | 1.79 | 2.36 |
|  |  | extracted | 1.96 | 0.9 | 1.66 |
|  |  | model | 1.96 | 0.9 | 1.66 |
| vth_drift (mV), stretch | at most 15 | schematic | 10.6 | 13.4 | 7.31 |
|  |  | extracted | 12.9 | 16 | 9.51 |
|  |  | model | 7.65 | 9.59 | 5.33 |
| function_typical | at most 0 | schematic | 0 |  |  |
|  |  | extracted | 0 |  |  |
|  |  | model | not modelled | not modelled | not modelled |
| function | at most 0 | schematic | 0 | 0 | 0 |
|  |  | extracted | 0 | 0 | 0 |
|  |  | model | not modelled | not modelled | not modelled |
| brownout_hold (V) | at most 0.2 | schematic | 6.03e-06 | 1.04e-05 | 4.37e-06 |
|  |  | extracted | 6.11e-06 | 1.05e-05 | 4.36e-06 |
|  |  | model | not modelled | not modelled | not modelled |
| iq_above_falling (uA) | at most 2 | schematic | 0.704 | 0.616 | 0.877 |
|  |  | extracted | 0.703 | 0.629 | 0.869 |
|  |  | model | not modelled | not modelled | not modelled |
| pin_current (uA) | at most 1 | schematic | 5.25e-05 | 1.12e-05 | 0.00126 |
|  |  | extracted | 1.05e-05 | 0.00109 | 0.000865 |
|  |  | model | not modelled | not modelled | not modelled |

Every row is met with the core extracted, and `signoff run signoff/disloc_core.toml` ended SIGNOFF PASS on the same commit. The stretch row vth_drift reads 15.96 mV in one of 24 extracted samples (ss_cold sample 2), over its 15 mV. Its figures carry the simulator's missing resistor temperature coefficient, about 0.17 mV/K at vdd from the `core` bench (doc/failures.md), which silicon should not show. The model's vth_drift is the spread of its trimmed threshold between 0 and 85 C at the code the trim procedure picks.

The row on the core alone comes from that `signoff run signoff/disloc_core.toml` (configuration disloc_core, kind analog, on Magic's extraction of every unit, 20 samples at each corner) and, for the schematic, from `signoff sim signoff/disloc_core.toml ratios --schematic` on commit 5182116, whose core is unchanged since:

| row | limit | netlist | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| core_ratio_error (mV) | at most 28 | schematic | 5.64 | 6.53 | 9.05 |
|  |  | extracted | 9.89 | 8.08 | 13 |

The `cycle` bench behind the function rows ramps to the corner supply, dips to 1.0 V for 1 ms, comes back and falls to 0 V, so four output edges are expected where the row's description counts two. Four rows are the project's own: brownout_hold (fast falls to 1.2 V and 1.0 V and a return to 2.5 V, from the corner supply and from 2.95 V released and 2.6 V in lockout, must leave `vok` low), iq_above_falling (the static current 10, 5 and 2 mV above the falling threshold after a release), pin_current (the current into a trim pin driven high at any supply) and function_typical.

The extracted run prints listed figures that no row judges:

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| powerup, highest vok from 1.2 V on 10 us, 1 ms and 100 ms ramps (V) | 6.4e-6, 7.0e-8, 7.3e-9 | 9.6e-6, 1.0e-7, 8.1e-9 | 7.2e-6, 8.4e-8, 1.2e-8 |
| powerup, hold release on the same ramps (V) | 3.60, 2.07, 1.89 | 4.40, 2.28, 2.09 | 4.32, 1.58, 1.49 |
| powerup, release edges on each ramp | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| powerup, highest d - vdd (V) | under 1e-14 | under 1e-14 | under 1e-14 |
| iq at 3.6 V (uA) | 0.885 | 0.749 | 1.103 |
| iq, highest static current over a 0 to 4.4 V staircase (uA) | 1.13 at 4.4 V | 0.96 at 4.4 V | 1.39 at 4.4 V |
| iq, 10 mV below the rising threshold (uA) | 0.788 | 0.702 | 0.909 |
| model, falling-threshold error (mV) | 0.51 | 0.40 | 1.45 |

On the 10 us ramp the hold lets go at or near the top of the ramp, which only delays the release.

The crossings of the ranges (ss and ff at a 2.6 V supply, ss with low and ff with high passives, sf and fs at 0 C and 85 C) are a third configuration, signoff/crossings.toml, which includes disloc.toml. It runs outside CI because of its length. Its run on the circuits, benches and configuration of commit 2f7d3ac (core extracted) ended SIGNOFF PASS: all 12 rows at all eleven corners (the stretch row vth_drift aside, as above) and both faults caught. doc/crossings.md holds that run. scripts/crossings_table.py wrote it after the run and names the commit checked out then, 6c9fb6f, which differs from 2f7d3ac only in documents, signoff/pending, the Makefile's sweeps target and the page and plot scripts.

The datasheet (doc/datasheet.md) states these figures as a chip team reads them, with the curves of `make sweeps` (doc/sweeps.md). The longer mismatch run of `make sweeps` (32 samples at each corner) met vth_rise in every sample and hysteresis in all but one, ss_cold sample 26, where ngspice's measure read the falling threshold 73 mV high while the waveform shows a clean fall and 92.8 mV of hysteresis (doc/failures.md, still open). Two effects of a sagging Schmitt output remain open as well: an early release of up to 7 mV at some points of the temperature sweep, and a spread of 2.6 mV between benches at ss_cold (doc/failures.md).

Open items are listed, with their reasons, in signoff/pending: the stretch row vth_drift and the p-well junctions, both held by the simulator (their reasons start with `tool:`).

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd | supply | the cell, 0 to 4.4 V |
| vss | ground | substrate and ground |
| trim4..trim0 | input | static code in two's complement at vdd or vss levels. 00000 (also open pins) is untrimmed. One step is 0.62 % of the threshold by the ladder's resistor values, 18.7 mV at 3.00 V, from -16 to +15 steps. |
| vok | output | high above the threshold, low in lockout. Load 1 pF. |

The macro has no clocked logic, so there is no RTL, logic testbench or OpenROAD flow.

## Layout core

![drawn core](doc/layout.png)

`disloc_core` is drawn by one Magic script from the PDK's device generators (`make layout`, then `make layout-png` for the picture). The cell is 180 by 308 um. Every resistor is res_xhigh_po at w = 1.41 um in these units:

| unit | length (um) | count | used in |
| --- | --- | --- | --- |
| long | 187.21 | 57 and 4 dummies | R1 (31), R_bot (9 above `lo`, 13 below), R_t (2), R2 (2) |
| eight | 266.98 | 3 and 2 dummies | the 16-step (2) and 8-step segments |
| hysteresis, four, two, step | 166.85, 133.48, 66.74, 33.37 | 1 or 2 each, 2 hysteresis dummies | the hysteresis segment, 4, 2 and 1 steps, the remainders of R_bot and R_t |
| twins | 0.637 of their segment | 7 | one for each top segment |

- The long units sit in one row of strips, interdigitated so that R1, R2, the long units of R_t and those of R_bot all have their centroid on the centre strip, with two dummies at each end.
- The trim and hysteresis segments and their twins are single strips in two shorter rows, each ending on dummies. Only the long units of the top share the bottom's centroid. A sheet-resistance gradient of 1 %/mm moves the rising threshold by at most 0.56 mV through this (doc/design_review.rst, L2).
- The ten pnp units form a 6 by 5 array with Q1 and Q2 side by side in the centre row, Q3's eight units in the rows above and below, and dummies around. One p+ ring ties the substrate to vss.
- Every port is a metal2 pad on the bottom edge.

`signoff run signoff/disloc_core.toml` (configuration disloc_core, kind analog) checks the layout with zero DRC errors in the PDK's KLayout deck and Magic's rules, an LVS match against the unit schematic, and its own row on the core alone: the rising threshold moved by the core's divider ratio, branch ratio and PTAT pair against their design values, at most 28 mV over 20 mismatch samples at each corner. A layout fault (one Q3 unit tied off as a dummy) must fail that row.

The simulated netlists hold each series chain of units as one instance of the same resistance (`make netlists`, scripts/merge_units.py), for the schematic and for Magic's extraction alike. With every unit simulated, ngspice left the links between units at kilovolts in about one start-up in twenty, a false state of the PDK's resistor model (doc/failures.md).

## Model

model/disloc.va is a continuous Verilog-A view of the macro with the macro's ports (vdd, vss, trim4 to trim0, vok), so it drops in for `disloc` in a chip-level deck. OpenVAF compiles it (`make model`, build/model/disloc.osdi). From the trim pins and its own output state it computes

VDD_TH = N · [V_F + ((R1 + R_th)/R2) · n_F · V_T · ln 8] + V_off

where N and (R1 + R_th)/R2 follow the code from the core's segment resistances, V_F falls linearly with temperature from its value at the corner, and V_T is the simulator's. The output state shorts the hysteresis segment and brings in its twin, so the falling threshold comes from continuous positive feedback of `vok` into N, with no event. V_off is the supply beyond the current balance at which `d` reaches the buffer's trip level, one value in lockout and one released, because the buffer switches only once `d` has climbed to about 2 V (doc/failures.md). Below v_hold (2.0 V) `vok` is held low, as the macro's hold does.

The `model` bench (`python3 -m disloc_model bench`, a command bench of signoff/disloc.toml) fits the parameters at each corner from block simulations on the same netlists: V_F, its slope and the crossing current of the two composite diodes at 0, 27 and 85 C (n_F from I_c R2), every segment of the extracted core from a forced current, the buffer's trip level of `d` on the buffer alone, and the supply at which `d` of the core and the sense reaches it, with the core's ports tied as the switches tie them at code 00000. It writes model.params, runs the slow triangle of the `threshold` bench on the model and on the transistors, and prints the magnitude of the rising-threshold difference as vth_error_mv. It also prints the difference on the falling threshold and, at the code the trim procedure picks for the part, on the rising threshold at 0 and 85 C.

Figures from the `model` bench of `signoff run signoff/disloc.toml` on commit 2f7d3ac (core extracted, no mismatch):

| corner | V_F (V) | V_F slope (mV/K) | n_F | V_off rising, falling (mV) | model rising (V) | transistors rising (V) | vth_error_mv (limit 10) | falling error (mV) | trimmed error at 0 and 85 C (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.3444 | -3.472 | 1.0153 | 9.5, 10.1 | 2.9906 | 2.9926 | 1.96 | 0.51 | 1.58, 1.46 (code +0) |
| ss_cold | 1.4495 | -3.494 | 1.0165 | 10.5, 11.4 | 3.0097 | 3.0088 | 0.90 | 0.40 | 1.74, 0.53 (code +0) |
| ff_hot | 1.1341 | -3.446 | 1.0141 | 9.8, 10.6 | 2.9728 | 2.9744 | 1.66 | 1.45 | 0.97, 2.01 (code +1) |

At the eleven corners of the crossings configuration (`signoff run signoff/crossings.toml` on the same commit) vth_error_mv reads 0.49 to 2.88 mV, worst at sf_hot, and the falling error 0.01 to 1.67 mV. The model's falling threshold sat 10 to 15 mV above the transistors' until the buffer's feed pair was given its window (doc/failures.md): left on once released, it put the falling trip of `d` about 0.4 V under the rising one, which the model, with one trip level of `d` fitted each way from a static sweep, did not follow. A twin switch with the wrong sense (tests/faults/twin_switch_sense.patch) moves the transistors' threshold by about 30 mV while the model, whose ratios come from the core alone, does not move, so model_agreement fails.

## Commands

The project needs the `signoff` command of this machine, with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure is on the pending list.

```
make            # thresholds, hysteresis and quiescent current at tt, extracted core, no mismatch
make layout     # the drawn core, build/layout/disloc_core.gds
make netlists   # the simulated netlists of the core, schematic and extracted
make layout-png # doc/layout.png
make model      # the Verilog-A model, build/model/disloc.osdi
make test       # the Python tests, then signoff run on signoff/disloc.toml and signoff/disloc_core.toml
make crossings  # signoff run signoff/crossings.toml, then doc/crossings.md (outside CI)
make sweeps     # the datasheet's sweeps and a longer mismatch run, then doc/sweeps.md (outside CI)
make datasheet-plots  # the datasheet's curves in doc/ from the sweeps' run folders (needs matplotlib)
```

signoff, crossings and sweeps each rebuild the layout first, so they must not run at the same time. The command benches `trim` and `model` and the sweeps are Python (3.11 or later) with no package beyond the standard library. The plots need matplotlib, which CI does not install because no check uses it.

CI runs `.ci/run`, which installs what it uses, prints signoff/pending and calls `make test`. In a fresh clone of commit ccf5a63 with an empty HOME it passed 147 tests and ended SIGNOFF PASS on both configurations in 43 min 54 s, while the crossings and the sweeps ran on the same machine. The two `signoff run` commands alone, on the circuits of 2f7d3ac beside the schematic run and the sweeps, took 27 min 56 s. No run on an idle machine has been timed since the brownout, pins and iq benches grew. The commits after ccf5a63 change only the documents and signoff/pending.

## Trim procedure

The production trim is the Python package `disloc_trim` (`python3 -m disloc_trim`, or the `disloc-trim` command after `pip install .`). It measures the rising threshold once at 27 C at code 00000 and predicts every code's threshold as VTH0 · N(code)/N(00000) · (1 - p + p · S(code)/S(00000)), where N is the divider ratio, S is R1 + R_th, both computed from the ladder's own resistor values in circuits/disloc_core.spice, and p = 0.430 is the PTAT share of the bracket from the `core` bench at tt. It picks the code whose prediction is nearest 3.000 V, applies and checks it, and reports the error before and after trim. Under signoff it is the `trim` bench, which also runs codes 10000 and 01111 at 0, 27 and 85 C as listed cases.

## Documents

- doc/design_review.rst holds the reviews of the plan and of the first circuit, and the run or test that covers each fault.
- doc/failures.md holds each design failure met so far, with its cause and fix.
- doc/crossings.md holds the last run of the crossings configuration, written by scripts/crossings_table.py.
- doc/datasheet.md is the macro's datasheet, with its curves (doc/*.png, drawn by scripts/datasheet_plots.py).
- doc/sweeps.md holds the last run of `make sweeps`, written by scripts/sweeps_table.py.
