# Disloc

Disloc is an under-voltage lockout hard macro on SKY130 for a wearable chip powered from one Li-ion cell. Its output `vok` stays low until the cell rises above 3.00 V and falls again about 105 mV lower (the mean at tt with the core extracted, in the Results below). The decision is a current comparison at one high-impedance node, with no bandgap, comparator or amplifier in a loop. A PTAT current from a 1:8 pair of pnp_05v5 composite diodes over R2 is compared with a supply-tracking current from a divider tap through R1. Each composite diode is an NMOS follower in its own isolated p-well over a pnp emitter, because the kit's vertical pnp has its collector in the substrate. A five-bit trim ladder in the divider sets the threshold, and twin segments in R1 keep the temperature null at every code. The macro draws 0.886 uA at 3.6 V (the same run, tt).

The pnp array and the resistor array are the drawn core of the macro (layout/disloc_core.tcl), and every row in the results below is simulated with that core extracted from its layout.

Below about 1.3 V the sense currents are picoamps and the decision node is undefined, so a low-supply hold in the buffer keeps `vok` in lockout. The hold compares a copy of the mirror current I2 with a sink whose gates sit on `g`. At picoamp sense currents the sink wins, because MN2 has a pnp under it and the sink does not, and the hold lets go only once the mirror carries more than the sink, between 1.6 and 2.3 V depending on the corner and always below the lowest falling threshold. While it is engaged a clamp holds `d` low. After a fast fall `g` stays high for tens of microseconds, and a blocker NMOS from vdd to the mirror node then keeps the mirror idle, so the hold engages again and no surge reaches `d` when the supply returns. No window or delay in the decision path is timed by a current into a capacitor. Once released, the first stage's current drops about 0.2 V across a 2 MOhm source resistor, which gives it hysteresis at `d`, so the dip of `d` when the hysteresis switch closes, and supply ripple, cannot undo a decision.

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
| disloc_buffer | circuits/disloc_buffer.spice | low-supply hold (share against a sink on `g`) with its clamps, current-limited input stage with a source resistor switched by the state, Schmitt second stage, `lock` and `vok` drivers, 44 devices |
| disloc | circuits/disloc.spice | the top, wiring the four leaves, with estimated wire loads between them |

## Results

Every figure below comes from runs of commit aa73e75, whose circuits, benches and configuration are those of this file's commit, made on 2026-12-26 outside CI:
- extracted and model: `signoff run signoff/crossings.toml` (SIGNOFF PASS, doc/crossings.md), whose tt, ss_cold and ff_hot are the corners and samples of signoff/disloc.toml, with `disloc_core` extracted from its layout (capacitance only, series chains merged) and the other three blocks as schematics with estimated wire loads between blocks. signoff labels these figures "on the schematic" because three of the four blocks have no layout. The model view is that run's `model` bench, which fits the Verilog-A model at each corner and runs the `threshold` bench and the trim check on it (no mismatch).
- schematic: `signoff sim signoff/disloc.toml threshold trim iq powerup step cycle brownout pins ripple model --schematic`, the same benches with the core's schematic.

Mismatch rows use 16 fixed-seed samples (8 for the trim rows). vth_rise and hysteresis show the mean minus and plus 3 sigma, vth_trimmed the range over every sample and temperature, and a row with one limit its worst figure. Corners are tt (3.6 V, 27 C), ss_cold (ss, high resistors, 4.4 V, 0 C) and ff_hot (ff, low resistors, 4.4 V, 85 C). The table is typed by `python3 scripts/results_table.py signoff/disloc.toml schematic VALUES.csv extracted VALUES.csv model RUN` from the runs' spec/values.csv and the run folder of the model bench.

| row | limit | netlist | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| vth_rise (V) | 2.75 to 3.25 | schematic | 2.915 to 3.046 | 2.932 to 3.066 | 2.899 to 3.027 |
|  |  | extracted | 2.908 to 3.056 | 2.925 to 3.077 | 2.891 to 3.038 |
|  |  | model | 2.989 | 3.008 | 2.971 |
| vth_trimmed (V) | 2.955 to 3.045 | schematic | 2.989 to 3.012 | 2.985 to 3.01 | 2.987 to 3.008 |
|  |  | extracted | 2.991 to 3.011 | 2.986 to 3.009 | 2.983 to 3.011 |
|  |  | model | 3.002 to 3.01 | 2.98 to 2.989 | 2.989 to 2.995 |
| hysteresis (V) | 0.07 to 0.13 | schematic | 0.1018 to 0.1079 | 0.1076 to 0.1136 | 0.09472 to 0.1004 |
|  |  | extracted | 0.1022 to 0.1076 | 0.1075 to 0.1139 | 0.0952 to 0.1002 |
|  |  | model | 0.1038 | 0.1095 | 0.0966 |
| iq (uA) | at most 2 | schematic | 0.886 |  |  |
|  |  | extracted | 0.886 |  |  |
|  |  | model | not modelled | not modelled | not modelled |
| lockout_hold (V) | at most 0.2 | schematic | 7.03e-08 | 9.97e-08 | 8.38e-08 |
|  |  | extracted | 7.04e-08 | 1.01e-07 | 8.47e-08 |
|  |  | model | not modelled | not modelled | not modelled |
| response (us) | at most 50 | schematic | 31.8 | 36.2 | 28.9 |
|  |  | extracted | 31.5 | 35.7 | 28.6 |
|  |  | model | not modelled | not modelled | not modelled |
| model_agreement (mV) | at most 10 | schematic | 1.65 | 1.77 | 2.36 |
|  |  | extracted | 1.59 | 2.13 | 2.38 |
|  |  | model | 1.59 | 2.13 | 2.38 |
| vth_drift (mV), stretch | at most 15 | schematic | 14 | 17 | 11 |
|  |  | extracted | 16.7 | 19.8 | 13.1 |
|  |  | model | 7.72 | 9.52 | 5.33 |
| function_typical | at most 0 | schematic | 0 |  |  |
|  |  | extracted | 0 |  |  |
|  |  | model | not modelled | not modelled | not modelled |
| function | at most 0 | schematic | 0 | 0 | 0 |
|  |  | extracted | 0 | 0 | 0 |
|  |  | model | not modelled | not modelled | not modelled |
| brownout_hold (V) | at most 0.2 | schematic | 6.02e-06 | 1.04e-05 | 4.38e-06 |
|  |  | extracted | 6.11e-06 | 1.05e-05 | 4.36e-06 |
|  |  | model | not modelled | not modelled | not modelled |
| ripple_edges | at most 0 | schematic | 0 | 0 | 0 |
|  |  | extracted | 0 | 0 | 0 |
|  |  | model | not modelled | not modelled | not modelled |
| iq_above_falling (uA) | at most 2 | schematic | 0.768 | 0.683 | 0.898 |
|  |  | extracted | 0.767 | 0.682 | 0.897 |
|  |  | model | not modelled | not modelled | not modelled |
| pin_current (uA) | at most 1 | schematic | 0.000527 | 0.000769 | 0.0994 |
|  |  | extracted | 0.079 | 0.000592 | 0.0841 |
|  |  | model | not modelled | not modelled | not modelled |

Every row is met with the core extracted. The stretch row vth_drift reads up to 19.8 mV over its 15 mV in some extracted samples (worst ss_cold sample 8, doc/crossings.md). Its figures carry the simulator's missing resistor temperature coefficient, about 0.17 mV/K at vdd from the `core` bench (doc/failures.md), which silicon should not show. The model's vth_drift is the spread of its trimmed threshold between 0 and 85 C at the code the trim procedure picks.

The row on the core alone comes from that `signoff run signoff/disloc_core.toml` (configuration disloc_core, kind analog, on Magic's extraction of every unit, 20 samples at each corner) and, for the schematic, from `signoff sim signoff/disloc_core.toml ratios --schematic` on commit 5182116, whose core is unchanged since:

| row | limit | netlist | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| core_ratio_error (mV) | at most 28 | schematic | 5.64 | 6.53 | 9.05 |
|  |  | extracted | 9.89 | 8.08 | 13 |

The `cycle` bench behind the function rows ramps to the corner supply, dips to 1.0 V for 1 ms, comes back and falls to 0 V, so four output edges are expected where the row's description counts two. Five rows are the project's own: brownout_hold (fast falls to 1.2 V and 1.0 V and a return to 2.5 V, from the corner supply and from 2.95 V released and 2.6 V in lockout, must leave `vok` low), ripple_edges (exactly one output edge each way on 10 V/s ramps through both thresholds, with no ripple and with 50 mV peak to peak at 1, 10, 30 and 100 kHz), iq_above_falling (the static current 10, 5 and 2 mV above the falling threshold after a release), pin_current (the current into a trim pin driven high at any supply) and function_typical.

The extracted run prints listed figures that no row judges:

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| powerup, highest vok from 1.2 V on 10 us, 1 ms and 100 ms ramps (V) | 6.3e-6, 7.0e-8, 6.1e-9 | 3.8e-3, 1.0e-7, 7.6e-9 | 7.1e-6, 8.5e-8, 1.2e-8 |
| powerup, hold release on the same ramps (V) | 3.60, 1.97, 1.71 | 4.40, 2.29, 1.94 | 4.40, 1.61, 1.32 |
| powerup, delay from the top of the 10 us ramp to the release (us) | 44.8 | 40.8 | 23.8 |
| powerup, release edges on each ramp | 1, 1, 2 | 1, 1, 2 | 1, 1, 1 |
| powerup, highest d - vdd (V) | under 1e-13 | under 1e-13 | under 1e-13 |
| step, lowest d after a release and highest d after a lockout (V) | 2.02, 1.42 | 1.93, 1.23 | 2.21, 1.77 |
| iq at 3.6 V (uA) | 0.886 | 0.750 | 1.103 |
| iq, highest static current over a 0 to 4.4 V staircase (uA) | 1.13 at 4.4 V | 0.96 at 4.4 V | 1.39 at 4.4 V |
| iq, 10 mV below the rising threshold (uA) | 0.788 | 0.702 | 0.909 |
| model, falling-threshold error (mV) | 0.38 | 0.33 | 1.55 |

On the 10 us ramp the hold lets go at the top of the ramp, and the release follows once `g` has settled. On the 100 ms ramp at tt and ss_cold `vok` follows vdd below 0.65 V and 0.87 V before the hold engages, which counts as a second release edge. It is low from there up, inside the specification's 1.2 V and its 1.0 V aim (doc/failures.md).

The crossings of the ranges (ss and ff at a 2.6 V supply, ss with low and ff with high passives, sf and fs at 0 C and 85 C) are a third configuration, signoff/crossings.toml, which includes disloc.toml. It runs outside CI because of its length (22 min on 8 cores). Its run on commit aa73e75 ended SIGNOFF PASS: all 13 rows at all eleven corners (the stretch row vth_drift aside, as above) and both faults caught. doc/crossings.md holds that run.

The low-supply hold, run alone on its block bench (`signoff sim signoff/crossings.toml hold` at tt, sf and fs at 0 and 85 C, and `signoff sim signoff/disloc.toml hold --at temp=85,0` for ss and ff, on the circuits of aa73e75):

| corner | engage (V) | release (V) | current once released at 4.4 V (nA) | engages again on a 0.1 V/ms fall (V) |
| --- | --- | --- | --- | --- |
| tt | 0.82 | 1.97 | 13.3 | 1.48 |
| ss, 0 C | 0.94 | 2.29 | 16.7 | 1.65 |
| ss, 85 C | 0.69 | 1.76 | 6.3 | 1.16 |
| ff, 0 C | 0.87 | 2.15 | 23.7 | 1.62 |
| ff, 85 C | 0.60 | 1.61 | 9.4 | 1.14 |
| sf, 0 C | 1.05 | 2.20 | 22.0 | 1.75 |
| sf, 85 C | 0.79 | 1.67 | 9.3 | 1.32 |
| fs, 0 C | 0.79 | 2.25 | 18.0 | 1.51 |
| fs, 85 C | 0.51 | 1.71 | 6.5 | none, `vok` stays under 10 uV down to 0.6 V |

The bench ramps to 4.4 V in 1 ms and falls at 0.1 V/ms. On slower ramps at 85 C the release comes lower, down to 1.12 V at fs (doc/design_review.rst, C1).

The datasheet (doc/datasheet.md) states these figures as a chip team reads them, with the curves of `make sweeps` (doc/sweeps.md, on the circuits of aa73e75). Its longer mismatch run (32 samples at each corner) met vth_rise and hysteresis in every sample.

Open items are listed, with their reasons, in signoff/pending: the stretch row vth_drift, held by the simulator (its reason starts with `tool:`). The hold's late or missing re-engagement at 85 C on a slow fall is open in doc/failures.md.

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

`disloc_core` is drawn by one Magic script from the PDK's device generators (`make layout`, then `make layout-png` for the picture). The cell is 249 by 313 um. Every resistor is res_xhigh_po at w = 1.41 um in these units:

| unit | length (um) | count | used in |
| --- | --- | --- | --- |
| long | 187.21 | 77 and 4 dummies | R1 (24), R1' (23), R_b2 (21), R_t (2), R_a (2), R2 (2), R2' (2), the hysteresis segment |
| eight | 266.98 | 3 and 2 dummies | the 16-step (2) and 8-step segments |
| four, two, step | 133.48, 66.74, 33.37 | 1 each | 4, 2 and 1 steps |
| top, tap2, branch, flag_branch | 135.03, 92.26, 181.17, 68.11 | 1, 1, 3 and 2 dummies, 1 | the remainders of R_t, R_a, R1 and R1', and the flag's hysteresis segment (2 branch units) |
| twins in R1 | 223.96, 160.27, 80.14, 40.07 | 1, 7, 1, 1 | th, t4 to t2, t1, t0 |
| twins in R1' | 212.92, 106.47, 53.25 | 7, 1, 1 and 2 dummies | u4 to u2, u1, u0 |

- The long units sit in one row of strips, mirrored about the hysteresis unit in the centre strip, with R2 and R2' on either side of it. R1 and R1', the long units of the top (the hysteresis unit and R_t) and those of the bottom (R_a and R_b2) all have their centroid on the centre strip. R_b2 and R1' have odd counts, so they trade places in three pairs of strips. Two dummies sit at each end.
- The other units are single strips in three rows, each ending on dummies. The first holds the 16-, 8- and 4-step segments with their twins on either side and th, the second the 2-step segment with its twins, the remainders and the flag's hysteresis segment, and the third, under the long row beside the pnp array, the one-step segment with its twins.
- The 20 pnp units form a 7 by 6 array inside a full ring of 22 dummies. Q1, Q2, Q1' and Q2' sit at the centre, with Q3 and Q3' (eight units each) around them. A half turn about the centre maps Q3 and Q3' each onto itself. Every emitter net of an array row has its own metal2 bar to its trunk. One p+ ring ties the substrate to vss.
- Every port is a metal2 pad on the bottom edge.

`signoff run signoff/disloc_core.toml` (configuration disloc_core, kind analog) checks the layout with zero DRC errors in the PDK's KLayout deck and Magic's rules, an LVS match against the unit schematic, and its own row on the core alone. The row takes, for each sense, the threshold moved by the core's divider ratio, branch ratio and PTAT pair against their design values, and the larger of the two must stay within 28 mV over 20 mismatch samples at each corner. A layout fault (one Q3 unit tied off as a dummy) must fail that row.

The simulated netlists hold each series chain of units as one instance of the same resistance (`make netlists`, scripts/merge_units.py), for the schematic and for Magic's extraction alike. With every unit simulated, ngspice left the links between units at kilovolts in about one start-up in twenty, a false state of the PDK's resistor model (doc/failures.md).

## Model

model/disloc.va is a continuous Verilog-A view of the macro with the macro's ports (vdd, vss, trim4 to trim0, vok), so it drops in for `disloc` in a chip-level deck. OpenVAF compiles it (`make model`, build/model/disloc.osdi). From the trim pins and its own output state it computes

VDD_TH = N · [V_F + ((R1 + R_th)/R2) · n_F · V_T · ln 8] + V_off

where N and (R1 + R_th)/R2 follow the code from the core's segment resistances, V_F falls linearly with temperature from its value at the corner, and V_T is the simulator's. The output state shorts the hysteresis segment and brings in its twin, so the falling threshold comes from continuous positive feedback of `vok` into N, with no event. V_off is the supply beyond the current balance at which `d` reaches the buffer's trip level, one value in lockout and one released, because the buffer switches only once `d` has climbed to about 2 V (doc/failures.md). Below v_hold (2.0 V) `vok` is held low, as the macro's hold does.

The `model` bench (`python3 -m disloc_model bench`, a command bench of signoff/disloc.toml) fits the parameters at each corner from block simulations on the same netlists: V_F, its slope and the crossing current of the two composite diodes at 0, 27 and 85 C (n_F from I_c R2), every segment of the extracted core from a forced current, the buffer's trip level of `d` on the buffer alone, and the supply at which `d` of the core and the sense reaches it, with the core's ports tied as the switches tie them at code 00000. It writes model.params, runs the slow triangle of the `threshold` bench on the model and on the transistors, and prints the magnitude of the rising-threshold difference as vth_error_mv. It also prints the difference on the falling threshold and, at the code the trim procedure picks for the part, on the rising threshold at 0 and 85 C.

Figures from the `model` bench of `signoff run signoff/crossings.toml` on commit aa73e75 (core extracted, no mismatch):

| corner | V_F (V) | V_F slope (mV/K) | n_F | V_off rising, falling (mV) | model rising (V) | transistors rising (V) | vth_error_mv (limit 10) | falling error (mV) | trimmed error at 0 and 85 C (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.3444 | -3.472 | 1.0153 | 7.7, -4.0 | 2.9889 | 2.9905 | 1.59 | 0.38 | 1.02, 0.39 (code +1) |
| ss_cold | 1.4495 | -3.494 | 1.0165 | 8.7, -8.0 | 3.0078 | 3.0099 | 2.13 | 0.33 | 1.34, 0.02 (code -1) |
| ff_hot | 1.1341 | -3.446 | 1.0141 | 8.1, 2.8 | 2.9706 | 2.9730 | 2.38 | 1.55 | 0.82, 1.89 (code +1) |

At the eleven corners of that run vth_error_mv reads 1.59 to 3.17 mV, worst at sf_hot, and the falling error 0.08 to 1.70 mV. The buffer's trip levels of `d`, one each way because the first stage has hysteresis at `d`, come from a slow triangle of `d` on the buffer alone with `share` tied to vdd, that is with the hold released. A DC sweep settled on either branch and put the model 7 to 23 mV off (doc/failures.md). A twin switch with the wrong sense (tests/faults/twin_switch_sense.patch) moves the transistors' threshold by about 30 mV while the model, whose ratios come from the core alone, does not move, so model_agreement fails.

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

CI runs `.ci/run`, which installs what it uses, prints signoff/pending and calls `make test`. In a fresh clone of commit e5a0d55 with an empty HOME, on an otherwise idle machine with 8 cores, it passed 147 tests and ended SIGNOFF PASS on both configurations in 7 min 57 s of wall time and 44 min 31 s of CPU time (user and system). The commits after e5a0d55 change only this paragraph.

## Trim procedure

The production trim is the Python package `disloc_trim` (`python3 -m disloc_trim`, or the `disloc-trim` command after `pip install .`). It measures the rising threshold once at 27 C at code 00000 and predicts every code's threshold as VTH0 · N(code)/N(00000) · (1 - p + p · S(code)/S(00000)), where N is the divider ratio, S is R1 + R_th, both computed from the ladder's own resistor values in circuits/disloc_core.spice, and p = 0.430 is the PTAT share of the bracket from the `core` bench at tt. It picks the code whose prediction is nearest 3.000 V, applies and checks it, and reports the error before and after trim. Under signoff it is the `trim` bench, which also runs codes 10000 and 01111 at 0, 27 and 85 C as listed cases.

## Documents

- doc/design_review.rst holds the reviews of the plan, of the first circuit, of the finished specification and of the second decision path, and the run or test that covers each fault.
- doc/failures.md holds each design failure met so far, with its cause and fix.
- doc/crossings.md holds the last run of the crossings configuration, written by scripts/crossings_table.py.
- doc/datasheet.md is the macro's datasheet, with its curves (doc/*.png, drawn by scripts/datasheet_plots.py).
- doc/sweeps.md holds the last run of `make sweeps`, written by scripts/sweeps_table.py.
