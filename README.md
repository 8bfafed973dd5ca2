# Disloc

Disloc is an under-voltage lockout hard macro on SKY130 for a wearable chip powered from one Li-ion cell. Its output `vok` stays low until the cell rises above 3.00 V and falls again about 100 mV lower. A second output, the brown-out flag `bod`, is asserted when the cell falls below 3.30 V, released about 92 mV above that, and asserted whenever `vok` is low, so firmware can save its state before the lockout. Neither output uses a bandgap, a comparator or an amplifier in a loop.

Each output is decided by a current comparison at one high-impedance node. A PTAT current from a 1:8 pair of pnp_05v5 composite diodes over R2 is compared with a supply-tracking current from a divider tap through R1. Each composite diode is an NMOS follower in its own isolated p-well over a pnp emitter, because the kit's vertical pnp has its collector in the substrate. The flag has its own sense of the same kind at a second tap, `tap2`, lower in the same divider, so it needs no reference of its own, and the trim that sets the rising threshold also sets V_BO. Each branch current loads the divider, and that load moves with the trim, so both loads are part of the design: the twins of the top segments in R1 and in R1' are sized with both senses in place, both temperature nulls include them, and the trim procedure predicts each code with them.

Below about 1.3 V the sense currents are picoamps, so a low-supply hold in each decision path keeps its output in lockout. The hold compares a copy of the mirror current with a sink whose gates sit on the sense's `g`, and lets go only once the mirror carries more than the sink, between 1.6 and 2.3 V. Above that, a floor in each sense keeps the decision node over the PTAT branch in lockout, so that branch carries its own current while the mirror settles, and a fast power-up that stops under a threshold leaves the output in lockout. A source resistor in each path's first stage gives it hysteresis at its decision node once released, so neither the dip of that node when the hysteresis switch closes nor supply ripple can undo a decision. The macro draws about 1.2 uA at 3.6 V.

## Results

Every row but flag_level is met with the core extracted, at tt (3.6 V, 27 C), ss_cold (ss, high resistors, 4.4 V, 0 C) and ff_hot (ff, low resistors, 4.4 V, 85 C). flag_level misses its 3.42 V on one sample, the first, at ss_cold and ff_hot (open items, below). Rows with mismatch use 16 fixed-seed samples (8 for vth_trimmed and the two power-up rows). vth_rise, hysteresis and flag_hysteresis show the mean minus and plus 3 sigma, vth_trimmed and flag_level the range over every sample and temperature, and a row with one limit its worst figure. The model view is the `model` bench, which fits the Verilog-A model at each corner and runs the same decks on it (no mismatch).

| row | limit | netlist | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| vth_rise (V) | 2.75 to 3.25 | extracted | 2.918 to 3.066 | 2.935 to 3.086 | 2.902 to 3.049 |
|  |  | model | 2.999 | 3.018 | 2.982 |
| vth_trimmed (V) | 2.955 to 3.045 | extracted | 2.986 to 3.011 | 2.985 to 3.011 | 2.989 to 3.008 |
|  |  | model | 2.995 to 3.001 | 2.99 to 2.998 | 3.002 to 3.005 |
| hysteresis (V) | 0.07 to 0.13 | extracted | 0.09899 to 0.1035 | 0.1055 to 0.1097 | 0.09068 to 0.09509 |
|  |  | model | 0.1004 | 0.1066 | 0.09219 |
| iq (uA) | at most 2 | extracted | 1.19 |  |  |
|  |  | model | 1.17 | 0.978 | 1.49 |
| lockout_hold (V) | at most 0.2 | extracted | 1.8e-07 | 2.49e-07 | 2.16e-07 |
|  |  | model | not modelled | not modelled | not modelled |
| response (us) | at most 50 | extracted | 33 | 39.4 | 29.2 |
|  |  | model | 33.2 | 39.3 | 29.2 |
| model_agreement (mV) | at most 10 | extracted | 1.81 | 1.69 | 2.41 |
|  |  | model | 1.81 | 1.69 | 2.41 |
| vth_drift (mV), stretch | at most 15 | extracted | 10.5 | 13.5 | 6.61 |
|  |  | model | 6.16 | 7.97 | 3.9 |
| function_typical | at most 0 | extracted | 0 |  |  |
|  |  | model | not modelled | not modelled | not modelled |
| function | at most 0 | extracted | 0 | 0 | 0 |
|  |  | model | not modelled | not modelled | not modelled |
| brownout_hold (V) | at most 0.2 | extracted | 1.45e-05 | 2.15e-05 | 1.15e-05 |
|  |  | model | not modelled | not modelled | not modelled |
| ripple_edges | at most 0 | extracted | 0 | 0 | 0 |
|  |  | model | not modelled | not modelled | not modelled |
| iq_above_falling (uA) | at most 2 | extracted | 1.04 | 0.862 | 1.23 |
|  |  | model | not modelled | not modelled | not modelled |
| pin_current (uA) | at most 1 | extracted | 0.000538 | 0.0164 | 0.0093 |
|  |  | model | not modelled | not modelled | not modelled |
| fast_powerup_hold (V) | at most 0.2 | extracted | 1.5e-05 | 0.00912 | 1.4e-05 |
|  |  | model | not modelled | not modelled | not modelled |
| model_defaults (mV) | at most 10 | extracted | 5.21 |  |  |
|  |  | model | not modelled | not modelled | not modelled |
| flag_level (V) | 3.18 to 3.42 | extracted | 3.266 to 3.416 | 3.261 to 3.434 | 3.252 to 3.421 |
|  |  | model | 3.299 | 3.292 | 3.307 |
| flag_hysteresis (V) | 0.07 to 0.13 | extracted | 0.08733 to 0.09691 | 0.08549 to 0.09561 | 0.09515 to 0.1044 |
|  |  | model | 0.09093 | 0.08926 | 0.09896 |
| flag_response (us) | at most 50 | extracted | 36.1 | 41.2 | 33 |
|  |  | model | 35.8 | 40.8 | 32.8 |
| flag_cycle | at most 0 | extracted | 0 | 0 | 0 |
|  |  | model | not modelled | not modelled | not modelled |
| flag_fast_powerup (V) | at most 0.2 | extracted | 0.00185 | 0.00303 | 0.00133 |
|  |  | model | not modelled | not modelled | not modelled |

The runs behind these figures, each with the page that records it:
- extracted and model: `signoff run signoff/disloc.toml` in CI's fresh clone of 6126f43 (the README's CI paragraph below)
- the core alone: `signoff run signoff/disloc_core.toml` in the same run
- crossings of the ranges, eleven corners: `make crossings`, doc/crossings.md, last written for aa73e75 before the flag; the run on d6f38b8 met every row it judged at its corners except vth_rise and hysteresis at ss_cold sample 1, whose threshold run crawled past 30 minutes with 200 us steps (doc/failures.md). The sense's floor was not run through the whole crossings configuration; its power-up, fast power-up and dip cases ran at sf and fs at 0 and 85 C (doc/failures.md). At sf and 0 C the hysteresis row fails: as simulated the falling threshold comes late, and with either card's resistor coefficient applied by hand a falling supply takes `vok` low only far under it.
- datasheet curves and a longer mismatch run: `make sweeps`, doc/sweeps.md

The rows from brownout_hold on are the project's own. brownout_hold asks that fast falls to 1.2 V and 1.0 V and a return to 2.5 V leave `vok` low. ripple_edges counts edges of `vok` and `bod` other than one each way on 10 V/s ramps through each level, with no ripple and with 50 mV peak to peak at 1, 10, 30 and 100 kHz. iq_above_falling holds the supply 10, 5 and 2 mV above the falling threshold, and pin_current drives a trim pin high at any supply. flag_level is V_BO falling after the trim of the rising threshold, at 0, 27 and 85 C, and flag_cycle counts wrong states of `bod` over a power cycle with a dip to 1.0 V. fast_powerup_hold and flag_fast_powerup ramp the supply from 0 V in 10 us (and 100 us for `vok`) to 20 mV and 50 mV under the trimmed part's own rising threshold or flag release and hold it there for 1 ms, where `vok` must stay low and `bod` asserted. model_defaults runs the Verilog-A model with no parameters on its card against the transistors at tt. signoff labels the extracted figures "on the schematic", because four of the five blocks have no layout.

The core alone (configuration disloc_core, kind analog, Magic's extraction of every unit, 20 samples at each corner) gives core_ratio_error, the larger of the two senses' threshold errors from the core's ratios, of at most 9.4, 7.4 and 12.5 mV at tt, ss_cold and ff_hot, against 28 mV.

Open items, with their reasons, are in signoff/pending. The stretch row vth_drift is missed in simulation: over the `trim` bench's 16 samples the drift after trim reaches 17.1 mV at ss_cold, against 15 mV, while the row's first 8 samples, which the table shows, stay within 13.5 mV. It is also uncertain on silicon, as is the drift of V_BO, because the simulator drops the resistors' temperature coefficient. flag_level misses its 3.42 V on the first of its 16 samples (3.4345 V at ss_cold, 3.4205 V at ff_hot), because V_BO after trim spreads with a sigma of about 40 mV where the budget took 28 mV. doc/design_review.rst lists the findings on the flag that are not fixed (F2 to F5).

## Block diagram

```
 vdd ──┬─────────────────────────────────────────┬──────────┬──────────┐
       │                                         MP1 ══════ MP2         │
  [Rh][S4..S0] top segments (disloc_switch)      │          │ d         │
  [Rt]                                           │          ├─► disloc_buffer ─► vok ─┐
       ├── tap ──[Th T4..T0]── R1 ── g ──┬───────┼───┐      │                         │
  [Ra]           twins                   MN1     MN2  MN3 ──┘                         ├─► disloc_flag ─► bod
       ├── tap2 ─[Fh U4..U0]── R1' ─ gb ─┬───────┼───┐  (second sense, db) ─► disloc_buffer ─► vokb ─┘
  [Rb]           twins                   MN1'    MN2' MN3'
       │                                 │       │    R2, R2'
 vss ──┴────────────────────────────── Q1, Q1' Q2, Q2' Q3, Q3' (8 each)
```

| cell | file | holds |
| --- | --- | --- |
| disloc_core | circuits/disloc_core.spice (written by scripts/core_units.py), layout/disloc_core.tcl | both senses' pnp units (1:1:8 W3p40L3p40 each), the divider with its trim and hysteresis segments and `tap2`, R1 and R1' with their twins, the flag's hysteresis segment, R2 and R2', drawn |
| disloc_sense | circuits/disloc_sense.spice | MN1 to MN3 (40/20, bulk on source) with their p-well and deep n-well junctions, the PMOS mirror MP1 and MP2 (five 5/20 in series each), the copy of I2 on `share`, the blocker on the mirror node and the floor on `d`; one instance for each output |
| disloc_switch | circuits/disloc_switch.spice | PMOS switches across the top segments, the twins in R1 and R1' and the two hysteresis segments, and one pin input subcircuit for each trim pin |
| disloc_buffer | circuits/disloc_buffer.spice | the decision path: low-supply hold (share against a sink on `g`) with its clamps, current-limited input stage with a source resistor switched by the state, Schmitt second stage, `lock` and output drivers, 45 devices; one instance for each output |
| disloc_flag | circuits/disloc_flag.spice | the NAND that asserts `bod` while either path is in lockout |
| disloc | circuits/disloc.spice | the top, wiring the leaves, with estimated wire loads between them |

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd | supply | the cell, 0 to 4.4 V |
| vss | ground | substrate and ground |
| trim4..trim0 | input | static code in two's complement at vdd or vss levels. 00000 (also open pins) is untrimmed. Codes run from -16 to +15 steps (step and range in doc/datasheet.md). |
| vok | output | high above the threshold, low in lockout. Load 1 pF. |
| bod | output | brown-out flag, high below V_BO and whenever `vok` is low. Load 1 pF. |

The macro has no clocked logic, so there is no RTL, logic testbench or OpenROAD flow.

## Layout core

![drawn core](doc/layout.png)

`disloc_core` is drawn by one Magic script from the PDK's device generators (`make layout`, then `make layout-png` for the picture). The cell is 248 by 362 um (89,700 um²). Every resistor is res_xhigh_po at w = 1.41 um, in the units of scripts/core_units.py, which writes the schematic from the same table:

| unit | length (um) | count | used in |
| --- | --- | --- | --- |
| long | 187.21 | 76 and 5 dummies | R1 (24), R1' (22), R_b2 (21), R_t (2), R_a (2), R2 (2), R2' (2), the hysteresis segment |
| eight | 316.80 | 3 and 2 dummies | the 16-step (2) and 8-step segments |
| four, two, step | 158.39, 79.18, 39.57 | 1 each | 4, 2 and 1 steps of 58.5 kOhm |
| top, tap2, branch, flag_branch | 28.66, 73.74, 70.46, 123.20 | 1 each, and 2 branch dummies | the remainders of R_t, R_a, R1 and R1' |
| flag_hysteresis | 171.09 | 2 | the flag's hysteresis segment |
| twins in R1 | 226.08, 191.27, 95.62, 47.79 | 1, 7, 1, 1 | th, t4 to t2, t1, t0 |
| twins in R1' | 252.73, 126.35, 63.16 | 7, 1, 1 and 2 dummies | u4 to u2, u1, u0 |

- The long units sit in one row of strips, mirrored about the hysteresis unit in the centre strip, with R2 and R2' on either side of it. R1, the top's long units and the bottom's have their centroid on the centre strip, and R1' its centroid 0.7 um from it. R_b2 has an odd count, so it trades places with R1' in three pairs of strips, and a dummy faces one unit of R1'.
- The other units are single strips in three rows, each ending on dummies. The first holds the 16-, 8- and 4-step segments with their twins on either side and th, the second the 2-step segment with its twins, the remainders and the flag's hysteresis segment, and the third, under the long row beside the pnp array, the one-step segment with its twins.
- The 20 pnp units form a 7 by 6 array inside a full ring of 22 dummies. Q1, Q2, Q1' and Q2' sit at the centre, with Q3 and Q3' (eight units each) around them, and a half turn about the centre maps Q3 and Q3' each onto itself.
- Every port is a metal2 pad on the bottom edge, and one p+ ring ties the substrate to vss.

`signoff run signoff/disloc_core.toml` checks the layout with zero DRC errors in the PDK's KLayout deck and Magic's rules, an LVS match against the unit schematic, and core_ratio_error. A layout fault (one Q3 unit tied off as a dummy) must fail that row. The simulated netlists hold each series chain of units as one instance of the same resistance (`make netlists`, scripts/merge_units.py), because with every unit simulated ngspice found false states of the PDK's resistor model on the links between units (doc/failures.md).

## Model

model/disloc.va is a continuous Verilog-A view with the macro's ports, so it drops in for `disloc` in a chip-level deck. OpenVAF compiles it (`make model`, build/model/disloc.osdi). From the trim pins and its own output states it computes

VDD_TH = N · [V_F + ((R1 + R_th)/R2) · n_F · V_T · ln 8] + I1' · R_top · R_b2/R_bot + V_off

V_BO = N2 · [V_F + ((R1' + R_th2)/R2') · n_F · V_T · ln 8] + I1 · R_top + V_off,BO

with N = (R_top + R_bot)/R_bot and N2 = (R_top + R_bot)/R_b2 following the code, each branch current I1 and I1' solved on the two-tap divider, and V_F falling linearly with temperature. The output states short the hysteresis segments, so both hysteresis loops come from continuous positive feedback with no event. V_off is the supply beyond the current balance at which the decision node reaches its buffer's trip, one value for each edge. Below v_hold (2.0 V) both outputs are held in lockout. Each trim pin draws what the pin input draws (a keeper fitted from a pin sweep, and its leakage), the supply current follows a function of the supply fitted on a 0 to 4.4 V staircase, and each output edge has a time constant fitted to the transistors' response to a 100 mV step.

The `model` bench (`python3 -m disloc_model bench`) fits the parameters at each corner from block simulations on the same netlists, writes them as a card (model.params), runs the `threshold` and `flag` decks on the model and on the transistors, and prints vth_error_mv (the model_agreement row) and, as listed figures, the errors of the falling threshold, V_BO, the flag's release, the trimmed levels at 0 and 85 C, the quiescent current, the pin current and the four response times. The model's defaults are the card of tt, written into model/disloc.va by scripts/model_defaults.py (`make model-defaults`), and at tt the bench also runs a card with no parameters at codes 10000, 00000 and 01111 against the transistors (the model_defaults row). A twin switch with the wrong sense (tests/faults/twin_switch_sense.patch) moves the transistors' threshold by about 30 mV while the model, whose ratios come from the core alone, does not move, so model_agreement fails.

## Trim procedure

The production trim is the Python package `disloc_trim` (`python3 -m disloc_trim`, or the `disloc-trim` command after `pip install .`). It measures the rising threshold and V_BO once at 27 C at code 00000. It predicts every code's levels by solving the two-tap divider with both branch currents, from the ladder's own resistor values in circuits/disloc_core.spice and the composite diode's crossing current, forward voltage and log slope from the `core` bench at tt, and scales the measured threshold by the predicted ratio. It picks the code whose prediction is nearest 3.000 V, applies and checks it at 0, 27 and 85 C, and reports the rising threshold and V_BO before and after trim. Under signoff it is the `trim` bench. On the first seed of each corner that bench also runs codes 10000 and 01111 at 0, 27 and 85 C, the flag's hysteresis at 01111 and 85 C and at 10000 and 0 C, and the whole procedure on two parts at the ends of the untrimmed window (untrimmed near 2.77 V and 3.23 V, made with an offset in the main sense's PTAT branch), as listed cases.

## Commands

The project needs the `signoff` command of this machine, with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure is on the pending list.

```
make            # thresholds, hysteresis and quiescent current at tt, extracted core, no mismatch
make layout     # the drawn core, build/layout/disloc_core.gds
make netlists   # the simulated netlists of the core, schematic and extracted
make layout-png # doc/layout.png
make model      # the Verilog-A model, build/model/disloc.osdi
make model-defaults  # the model bench at tt, then its card as the defaults of model/disloc.va
make test       # the Python tests, then signoff run on signoff/disloc.toml and signoff/disloc_core.toml
make crossings  # signoff run signoff/crossings.toml, then doc/crossings.md (outside CI)
make sweeps     # the datasheet's sweeps and a longer mismatch run, then doc/sweeps.md (outside CI)
make datasheet-plots  # the datasheet's curves in doc/ from the sweeps' run folders (needs matplotlib)
python3 scripts/flag_sizing.py --solve  # the sizes of both branches and their twins (outside CI)
```

signoff, crossings and sweeps each rebuild the layout first, so they must not run at the same time. The command benches `trim` and `model` and the sweeps are Python (3.11 or later) with no package beyond the standard library. The plots need matplotlib, which CI does not install because no check uses it.

CI runs `.ci/run`, which installs what it uses, prints signoff/pending and calls `make test`. In a fresh clone of commit 6126f43 with an empty HOME, on a machine with 8 cores, it passed 289 tests (one listed miss, an expected failure in tests/test_trim_pick.py), ended SIGNOFF OPEN on signoff/disloc.toml, whose one failure, flag_level, is on the pending list, and SIGNOFF PASS on signoff/disloc_core.toml, in 44 min 59 s of wall time and 243 min of CPU time (241 min 56 s user and 1 min 1 s system). That is over the 200 minutes that a 2-core machine can afford. The `trim` bench takes about 100 minutes of it, of which the fast power-ups on 8 samples at each corner take about 22, the `flag` bench 40, the `ripple` and `threshold` benches 20 each, the `model` bench 16 and the planted faults 12 (wall time of each run folder, added up). The commits after 6126f43 change only documents.

## Documents

- doc/datasheet.md is the macro's datasheet, with its curves (doc/*.png, drawn by scripts/datasheet_plots.py).
- doc/design_review.rst holds the reviews of the plan, of the first circuit, of the finished specification, of the second decision path and of the brown-out flag, and the run or test that covers each fault.
- doc/failures.md holds each design failure met so far, with its cause and fix.
- doc/crossings.md holds the last run of the crossings configuration, written by scripts/crossings_table.py.
- doc/sweeps.md holds the last run of `make sweeps`, written by scripts/sweeps_table.py.
