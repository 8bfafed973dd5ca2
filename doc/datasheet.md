# Disloc datasheet

Disloc is an under-voltage lockout macro for SKY130 chips that run from one Li-ion cell. Its output `vok` stays low while the cell is under the rising threshold of 3.00 V, and goes high above it. It falls again about 105 mV lower. A five-bit trim code, set once at 27 C on the tester, brings the rising threshold to 3.00 V within ±45 mV over 0 to 85 C. The macro draws 0.886 uA at 3.6 V and needs no bandgap, comparator or clock.

- Rising threshold 3.00 V after trim, 2.983 V to 3.011 V over 0 to 85 C, every corner and mismatch sample run
- Hysteresis 95 to 114 mV (mean and 3 sigma of mismatch at every corner)
- 0.886 uA at 3.6 V, 1.39 uA at most from 0 to 4.4 V outside the output edges
- Output held in lockout from 0.9 V up, including fast ramps and brown-outs
- Supply 0 to 4.4 V, temperature 0 to 85 C
- Drawn core of 180 by 308 um, a Verilog-A model for chip-level simulation

The figures in this list are those of the table under Electrical characteristics, from `signoff run signoff/crossings.toml` on commit aa73e75 with the core extracted, at the three corners of the sign-off and their mismatch samples.

## Pins

| pin | direction | description |
| --- | --- | --- |
| vdd | supply | the cell, 0 to 4.4 V |
| vss | ground | substrate and ground |
| trim4..trim0 | input | static trim code in two's complement, trim4 the sign, at vdd or vss levels. 00000 is the untrimmed setting, and open pins read 00000. |
| vok | output | high (vdd) above the threshold, low (vss) in lockout. Rated load 1 pF. |

## Operation

Two currents meet at one high-impedance node `d`. A supply-tracking current flows from a tap of the supply divider through R1 into a composite diode (an NMOS follower over a pnp_05v5 emitter), and a PMOS mirror copies it onto `d`. A PTAT current from a 1:8 pair of the same composite diodes over R2 pulls `d` down. The two are equal at

VDD_TH = N · [V_F + ((R1 + R_th)/R2) · n_F · V_T · ln 8]

where N is the divider ratio, R_th the divider's Thevenin resistance, V_F the composite diode's forward voltage and n_F the pnp emission coefficient. The PTAT term cancels the fall of V_F with temperature, and every resistor is res_xhigh_po, so only resistor ratios set the threshold. The buffer turns `d` into `vok` through a limited input stage and a Schmitt trigger.

When `vok` goes high a switch shorts the hysteresis segment at the top of the divider. The tap rises, `d` snaps high, and the falling threshold lies below the rising one by the segment's share of N.

The trim code switches segments of the top resistor in steps of about 0.61 % of the threshold, from -16 to +15 steps. Every top segment has a twin in R1, switched the other way, so that R1 + R_th and the temperature null barely move with the code.

Below about 1.3 V the sense currents are picoamps and `d` is undefined. A low-supply hold in the buffer keeps `vok` low and clamps `d` until the mirror carries more current than a small sink set by `g`, which happens between 1.6 and 2.3 V depending on the corner, always below the lowest falling threshold. When the supply drops fast, a blocker idles the mirror and the hold engages again within about 20 us.

## Electrical characteristics

Conditions are vdd 0 to 4.4 V and 0 to 85 C, code 00000 unless stated, vok loaded with 1 pF, trim pins driven through 1 kOhm. Minimum and maximum cover the three corners of the sign-off (tt at 3.6 V and 27 C, ss with high resistors at 4.4 V and 0 C, ff with low resistors at 4.4 V and 85 C) and their mismatch samples, taken as mean minus and plus 3 sigma where the row says so. Typical is tt. The source column names the run and the view: extracted means `disloc_core` extracted from its layout, with the other blocks as schematics.

| parameter | conditions | min | typ | max | unit | source |
| --- | --- | --- | --- | --- | --- | --- |
| rising threshold, untrimmed | code 00000, mean -/+ 3 sigma | 2.891 | 2.982 | 3.077 | V | vth_rise, extracted |
| rising threshold, trimmed | trimmed at 27 C, read at 0, 27 and 85 C, every sample | 2.983 | 3.001 | 3.011 | V | vth_trimmed, extracted |
| hysteresis | code 00000, mean -/+ 3 sigma | 95.2 | 104.9 | 113.9 | mV | hysteresis, extracted |
| falling threshold, untrimmed | code 00000, lowest and highest of 32 samples at each corner | 2.835 | 2.879 | 2.945 | V | longer mismatch run, extracted |
| trimmed threshold drift | 0 to 85 C, every sample | 0.4 | | 19.8 | mV | vth_drift, extracted (see the resistor note) |
| trim step | 27 C, between neighbouring codes | 16.7 | 18.3 | 19.5 | mV | code sweep, extracted |
| trim range | codes 10000 and 01111 at 27 C | 2.691 | | 3.259 | V | code sweep, extracted |
| supply current | vdd 3.6 V | 0.750 | 0.886 | 1.103 | uA | iq, extracted |
| supply current, static | vdd 0 to 4.4 V, 10 mV under the rising threshold included | | 1.128 | 1.387 | uA | iq staircase, extracted |
| supply current above the falling threshold | vdd 10, 5 and 2 mV above it, released | 0.682 | 0.767 | 0.897 | uA | iq_above_falling, extracted |
| response | 100 mV step across either threshold to vok at half supply | 22.9 | 31.5 | 35.7 | us | response, extracted |
| output in lockout | vdd 1.2 V to 25 mV under the threshold, 1 ms ramp | | | 1.0e-7 | V | lockout_hold, extracted |
| hold release | 1 ms ramp | 1.61 | 1.97 | 2.29 | V | powerup, extracted (listed figure) |
| trim pin current | pin driven high, vdd 0 V to the corner supply | | | 0.084 | uA | pin_current, extracted |
| model error, rising threshold | code 00000, each corner | 1.59 | 1.59 | 2.38 | mV | model_agreement, extracted and model |

The rows named by the specification's limits or the project's own rows come from `signoff run signoff/crossings.toml` on commit aa73e75 (SIGNOFF PASS), at its corners tt, ss_cold and ff_hot, with 16 mismatch samples at each corner for the thresholds and 8 for the trim. Typical figures without mismatch come from the same run's `model` bench at tt, which runs the `threshold` bench on the transistors, or from the tt mean where the row is taken over samples (the trimmed threshold). The falling threshold, the trim step and the trim range come from `make sweeps` (doc/sweeps.md). On the schematic of the core the same rows read within a few millivolts (README, Results).

## Typical characteristics

Curves are drawn by scripts/datasheet_plots.py from the run folders of `make sweeps` (on the circuits of commit aa73e75), at no mismatch with the core extracted. doc/sweeps.md holds their figures.

![rising and falling threshold against temperature](threshold_temperature.png)

The rising and falling thresholds over 0 to 85 C at tt, ss_cold and ff_hot, at code 00000 and at the code the trim procedure would pick for that corner (00001 at tt and ff_hot, 00000 at ss_cold), on the transistors (solid) and on the model (dashed).

![rising threshold against trim code](threshold_codes.png)

The rising threshold of every code at tt and 27 C. The model follows the transistors within 4.7 mV over the whole range.

![supply current against supply](supply_current.png)

The supply current on a 2 V/s ramp from 0 V to 4.4 V and back at tt. The spikes run off the scale where `vok` and the hold switch and their loads are charged.

![power-up and brown-out](waves.png)

A 1 ms power-up to 3.6 V at tt, followed by a dip to 2.5 V for 100 us. `vok` rises at 3.10 V on the ramp and stays low for 105 us around the dip.

## Trim procedure

The threshold is trimmed once, at 27 C, with the part's own measurement.

1. Drive all trim pins low (code 00000), ramp vdd from below 2.6 V to 3.45 V at about 2 V/s, and note the supply at which `vok` rises. This is the untrimmed threshold VTH0.
2. Pick the code with `python3 -m disloc_trim codes --vth VTH0`, which lists every code's predicted threshold and picks the one nearest 3.000 V. The prediction is VTH0 · N(code)/N(00000) · (1 - p + p · S(code)/S(00000)) with N the divider ratio, S = R1 + R_th from the ladder's own resistor values, and p = 0.430 the PTAT share of the bracket. It depends only on resistor ratios, never on a fixed step in millivolts.
3. Program the code, repeat the ramp of step 1 and record the trimmed threshold. The error before and after trim are both reported.

A part whose VTH0 lies outside 2.75 V to 3.25 V still gets the end code nearest 3.000 V, with a warning. The `trim` bench runs the same procedure in simulation on every mismatch sample.

## Application notes

Power-up. `vok` is held low from 0.1 V up on ramps of 10 us, 1 ms and 100 ms (the `powerup` bench), except on the 100 ms ramp at tt and at ss and 0 C, where it follows vdd up to 0.65 V and 0.87 V before the hold engages. The release comes at the rising threshold plus the response time. On a 10 us ramp the hold lets go at the top of the ramp and `vok` rises 24 to 45 us later, once `g` has settled. These figures are from the `powerup` bench of `signoff run signoff/crossings.toml` on aa73e75 at tt, ss_cold and ff_hot, core extracted.

Brown-out. A dip below the falling threshold takes `vok` low within the response time. A fast fall to 1.0 V and back to 2.5 V leaves `vok` low, also from a start at 2.95 V (released) or 2.6 V (lockout), because a blocker idles the mirror while the supply is within about a volt of `g`.

Open pins. A keeper on each pin holds an open pin low once it reads low, and a pull-down acting while the hold is engaged brings open pins low before the release, so an unprogrammed part reads 00000. The pull-down acts only on a pin that reads low, so a pin driven high by a fuse draws at most 84 nA from 0 V to the corner supply (row pin_current, `signoff run signoff/crossings.toml` on aa73e75, eleven corners, core extracted). With the first form of the buffer it drew at most 1.1 nA (run on 2f7d3ac). Why it rose has not been traced. An open pin rose to at most 0.33 V on 10 us, 1 ms and 100 ms ramps at the eleven corners of the sign-off and its crossings (a scratch deck on the switch of commit 2c66bc9, outside CI). A pin that is neither driven nor open, such as a fuse output at mid-supply, draws the crossing current of two small inverters and must be avoided.

Current near the threshold. A cell can rest for hours next to a threshold, where `d` crosses the buffer's trip slowly. The input stage limits its crossing current to about 100 nA. Once released, that current drops about 0.2 V across a source resistor, which gives the stage hysteresis at `d`, so neither the dip of `d` when the hysteresis switch closes nor supply ripple undoes a decision. 10 mV under the rising threshold the macro draws at most 0.91 uA, and 2 to 10 mV above the falling threshold at most 0.90 uA (`iq` bench at tt, ss_cold and ff_hot). Supply ripple of 50 mV peak to peak at 1, 10, 30 and 100 kHz on a 10 V/s ramp through either threshold gives exactly one output edge (`ripple` bench at eleven corners). Both come from `signoff run signoff/crossings.toml` on aa73e75, core extracted.

Resistor temperature coefficient. ngspice applies no temperature coefficient to the body of the PDK's combined res_xhigh_po card, which every simulation here uses, so the simulated drift over temperature carries a slope of about 0.13 mV/K at the bracket, 0.16 mV/K at vdd, that silicon should not show (`core` bench at tt, core extracted, on 1eac466, whose core and sense followers are those of this release). The PDK's two cards also disagree on the coefficient: -1.47e-3/K on the per-device card and -2.47e-3/K on the combined card at 2000 Ohm/sq. The temperature null was set with the per-device card's coefficients (tc1 = -1.47e-3/K, tc2 = 2.7e-6/K²) applied by hand in the `core` bench, where the bracket's slope is then -0.006 mV/K at tt. With -2.47e-3/K the crossing current moves faster with temperature and the slope becomes about +0.1 mV/K at vdd, so a trimmed part would drift by up to about 9 mV more over 0 to 85 C. Both lie within the ±45 mV of the trimmed threshold.

## Layout

![drawn core](layout.png)

`disloc_core` (the pnp array and every resistor) is drawn from the PDK's device generators by layout/disloc_core.tcl, 180 by 308 um, with its ports as metal2 pads on the bottom edge. The long resistor units share one centroid, and the pnp array puts Q1 and Q2 in the centre row with Q3's eight units around them and dummies at the edge. The other three blocks are schematics in this release.

## Model

model/disloc.va is a continuous Verilog-A view with the macro's pins, compiled by OpenVAF (`make model`). It drops in for `disloc` in a chip-level deck: load build/model/disloc.osdi with `osdi`, and instantiate `ndut vdd vss trim4 trim3 trim2 trim1 trim0 vok dislocmodel` with a `.model dislocmodel disloc` card. The `model` bench writes such a card (model.params) for each corner. The model's rising threshold lies within 2.4 mV of the transistors' at the three corners. Its falling threshold lies within 1.6 mV of the transistors' at the same corners, and its trimmed threshold within 1.9 mV at 0 and 85 C. The model has no low-supply hold circuit: it holds `vok` low below 2.0 V, a value inside the macro's range of hold releases, and its output switches with a 1 us time constant rather than the macro's response time.
