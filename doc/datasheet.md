# Disloc datasheet

Disloc is an under-voltage lockout macro for SKY130 chips that run from one Li-ion cell. Its output `vok` stays low while the cell is under the rising threshold of 3.00 V, and goes high above it. It falls again about 100 mV lower. A brown-out flag, `bod`, warns of a falling cell while the chip still runs: it is asserted below V_BO = 3.30 V and whenever `vok` is low. A five-bit trim code, set once at 27 C on the tester, brings the rising threshold to 3.00 V within ±45 mV over 0 to 85 C, and V_BO follows it. The macro draws 1.19 uA at 3.6 V and needs no bandgap, comparator or clock.

- Rising threshold 3.00 V after trim, 2.981 V to 3.011 V over 0 to 85 C, every corner and mismatch sample run
- Hysteresis 90.7 to 109.7 mV (mean and 3 sigma of mismatch at every corner)
- Brown-out flag at V_BO = 3.30 V falling, 3.252 V to 3.434 V after trim over 0 to 85 C, over its 3.42 V limit on one sample, with 85.5 to 104.4 mV of hysteresis
- 1.19 uA at 3.6 V, 1.93 uA at most from 0 to 4.4 V outside the output edges, simulated without the resistors' temperature coefficient, which raises the current at 85 C
- Outputs held in lockout from 0.9 V up, including fast ramps and brown-outs
- Supply 0 to 4.4 V, temperature 0 to 85 C
- Drawn core of 248 by 362 um, a Verilog-A model for chip-level simulation

## Pins

| pin | direction | description |
| --- | --- | --- |
| vdd | supply | the cell, 0 to 4.4 V |
| vss | ground | substrate and ground |
| trim4..trim0 | input | static trim code in two's complement, trim4 the sign, at vdd or vss levels. 00000 is the untrimmed setting, and open pins read 00000. |
| vok | output | high (vdd) above the threshold, low (vss) in lockout. Rated load 1 pF. |
| bod | output | high (vdd) below V_BO and whenever `vok` is low, low above V_BO plus its hysteresis. Rated load 1 pF. |

## Operation

Two currents meet at one high-impedance node `d`. A supply-tracking current flows from a tap of the supply divider through R1 into a composite diode (an NMOS follower over a pnp_05v5 emitter), and a PMOS mirror copies it onto `d`. A PTAT current from a 1:8 pair of the same composite diodes over R2 pulls `d` down. The two are equal at

VDD_TH = N · [V_F + ((R1 + R_th)/R2) · n_F · V_T · ln 8] + I1' · R_top · R_b2/R_bot

where N is the divider ratio, R_th the divider's Thevenin resistance, V_F the composite diode's forward voltage and n_F the pnp emission coefficient. The last term is the flag's sense loading the divider at its lower tap. The PTAT term cancels the fall of V_F with temperature, and every resistor is res_xhigh_po, so only resistor ratios set the threshold. The buffer turns `d` into `vok` through a limited input stage and a Schmitt trigger.

When `vok` goes high a switch shorts the hysteresis segment at the top of the divider. The tap rises, `d` snaps high, and the falling threshold lies about 100 mV below the rising one.

The trim code switches segments of the top resistor, from -16 to +15 steps. Every top segment has a twin in R1 and one in R1', switched the other way, which keep the temperature null flat over the codes and make V_BO follow the trim.

Below about 1.3 V the sense currents are picoamps and `d` is undefined. A low-supply hold in each decision path keeps its output low and clamps its decision node until the mirror carries more current than a small sink set by `g`, between 1.6 and 2.3 V depending on the corner, always below the lowest falling threshold. When the supply drops fast, a blocker idles the mirror and the hold engages again within about 20 us. Once vdd is about a volt above `g`, a floor keeps `d` over the PTAT branch's node in lockout, so that branch carries its own current while the mirror is still settling after a fast power-up.

## Electrical characteristics

Conditions are vdd 0 to 4.4 V and 0 to 85 C, code 00000 unless stated, each output loaded with 1 pF, trim pins driven through 1 kOhm. Minimum and maximum cover the three corners of the sign-off (tt at 3.6 V and 27 C, ss with high resistors at 4.4 V and 0 C, ff with low resistors at 4.4 V and 85 C) and their mismatch samples, taken as mean minus and plus 3 sigma where the row says so. Typical is tt. Every figure is from the CI run named in the README's Results with `disloc_core` extracted from its layout, except where the source says otherwise.

| parameter | conditions | min | typ | max | unit | source |
| --- | --- | --- | --- | --- | --- | --- |
| rising threshold, untrimmed | code 00000, mean -/+ 3 sigma | 2.902 | 3.001 | 3.086 | V | vth_rise |
| rising threshold, trimmed | trimmed at 27 C, read at 0, 27 and 85 C, every sample | 2.981 | 3.001 | 3.011 | V | vth_trimmed |
| hysteresis | code 00000, mean -/+ 3 sigma | 90.7 | 101.7 | 109.7 | mV | hysteresis |
| falling threshold, untrimmed | code 00000, lowest and highest of 16 samples at each corner | 2.831 | 2.900 | 2.945 | V | threshold bench |
| trimmed threshold drift | 0 to 85 C, every sample | 0.2 | | 17.1 | mV | trim bench (see the resistor note) |
| trim step | 27 C, between neighbouring codes | 17.2 | 18.3 | 21.1 | mV | code sweep, doc/sweeps.md |
| trim range | codes 10000 and 01111 at 27 C | 2.677 | | 3.276 | V | code sweep, doc/sweeps.md |
| supply current | vdd 3.6 V | 0.992 | 1.187 | 1.513 | uA | iq |
| supply current, static | vdd 0 to 4.4 V, 10 mV under the rising threshold included, simulated without the resistors' temperature coefficient, which raises the current at 85 C | | 1.539 | 1.928 | uA | iq staircase |
| supply current above the falling threshold | vdd 10, 5 and 2 mV above it, released | 0.862 | 1.036 | 1.233 | uA | iq_above_falling |
| response | 100 mV step across either threshold to vok at half supply | 24.5 | 32.3 | 39.4 | us | response |
| output in lockout | vdd 1.2 V to 25 mV under the threshold, 1 ms ramp | | | 2.5e-7 | V | lockout_hold |
| hold release | 1 ms ramp | 1.62 | 1.99 | 2.31 | V | powerup (listed) |
| trim pin current | pin driven high, vdd 0 V to the corner supply | | | 0.016 | uA | pin_current |
| model error, rising threshold | code 00000, each corner | 1.69 | 1.81 | 2.41 | mV | model_agreement |

## Brown-out flag

`bod` comes from a second sense of the same kind as the first, at a second tap, `tap2`, lower in the same divider. The two senses share the divider and the trim segments, so V_BO follows the trim that sets the rising threshold, and a part trimmed to 3.00 V needs no trim of its own for the flag. The flag's hysteresis is a segment of the second sense's supply branch, shorted once the flag is released, and a NAND of `vok` and the flag path's output keeps `bod` asserted whenever `vok` is low.

| parameter | conditions | min | typ | max | unit | source |
| --- | --- | --- | --- | --- | --- | --- |
| V_BO, falling | after the trim of the rising threshold at 27 C, read at 0, 27 and 85 C, every sample | 3.252 | 3.300 | 3.434 | V | flag_level |
| V_BO, falling, untrimmed | code 00000, lowest and highest of 16 samples at each corner | 3.259 | 3.300 | 3.393 | V | flag bench |
| V_BO, rising (release) | code 00000, lowest and highest of 16 samples at each corner | 3.357 | 3.392 | 3.487 | V | flag bench |
| hysteresis of the flag | code 00000, mean -/+ 3 sigma | 85.5 | 92.2 | 104.4 | mV | flag_hysteresis |
| hysteresis of the flag at the end codes | 10000 at 0 C and 01111 at 85 C, first sample of each corner | 78.0 | | 121.3 | mV | trim bench (listed) |
| V_BO at the end codes | codes 10000 and 01111 at 0, 27 and 85 C, first sample of each corner | 2.956 | | 3.675 | V | trim bench (listed) |
| response | 100 mV step across either level to `bod` at half supply | 24.9 | 35.0 | 41.2 | us | flag_response |
| wrong states over a supply cycle | asserted from 1.2 V through lockout, released at the top, asserted below V_BO and in dips to 1.0 V | | | 0 | | flag_cycle |
| model error, V_BO | code 00000, each corner, no mismatch | 0.48 | 0.67 | 1.95 | mV | model bench (listed) |

The typical figures are those of tt without mismatch (`model` bench on the transistors). V_BO after trim is set by both senses' mismatch, because the trim moves the main sense's error into V_BO with the opposite sign. Without mismatch it lies between about 3.29 V and 3.32 V at the three corners (model bench, transistors). On the CI run's samples it spreads with a sigma of about 40 mV and reaches 3.434 V at ss_cold, over the 3.42 V of flag_level (signoff/pending).

![power-up, brown-out and the flag](waves.png)

A 1 ms power-up to 3.6 V at tt, followed by a dip to 2.5 V for 100 us. `bod` stays asserted through the lockout, is released on the ramp above V_BO plus its hysteresis, and is asserted again at the dip with `vok`.

## Typical characteristics

Curves are drawn by scripts/datasheet_plots.py from the run folders of `make sweeps` at no mismatch with the core extracted, and doc/sweeps.md holds their figures and names their commit.

![rising and falling threshold against temperature](threshold_temperature.png)

The rising and falling thresholds over 0 to 85 C at tt, ss_cold and ff_hot, at code 00000 and at the code the trim procedure would pick for that corner, on the transistors (solid) and on the model (dashed). The simulator applies no temperature coefficient to the resistors, so these slopes differ from silicon's (Resistor temperature coefficient, below).

![rising threshold against trim code](threshold_codes.png)

The rising threshold of every code at tt and 27 C.

![supply current against supply](supply_current.png)

The supply current on a 2 V/s ramp from 0 V to 4.4 V and back at tt. The spikes run off the scale where the outputs and the holds switch and their loads are charged.

## Trim procedure

The threshold is trimmed once, at 27 C, with the part's own measurement.

1. Drive all trim pins low (code 00000), ramp vdd from below 2.6 V to 3.45 V at about 2 V/s, and note the supply at which `vok` rises. This is the untrimmed threshold VTH0.
2. Pick the code with `python3 -m disloc_trim codes --vth VTH0`, which lists every code's predicted threshold and V_BO and picks the code nearest 3.000 V. The prediction solves the divider with both senses' branch currents from the ladder's own resistor values, so it depends only on resistor ratios and the composite diode, never on a fixed step in millivolts.
3. Program the code, repeat the ramp of step 1 and record the trimmed threshold. The error before and after trim are both reported. V_BO can be read on a falling ramp at 2 V/s from above 3.6 V as the supply where `bod` rises.

The step is about 0.6 % of the threshold above code 00000 and 0.7 % below it (18.3 mV and 20.3 mV at tt and 27 C), and codes 10000 and 01111 give 2.677 V and 3.276 V, so every part from 2.75 V to 3.25 V reaches 3.000 V within about half a step. A part whose VTH0 lies outside that window still gets the end code nearest 3.000 V, with a warning. The `trim` bench runs the same procedure in simulation on every mismatch sample, and on two parts near the ends of the window.

## Application notes

Power-up. `vok` and `bod` are held in lockout from about 0.9 V up on ramps of 10 us, 1 ms and 100 ms (the `powerup` and `cycle` benches). On the 100 ms ramp at tt and at ss and 0 C `vok` follows vdd up to about 0.9 V before the hold engages. On a 10 us ramp the hold lets go at the top of the ramp and `vok` rises 24 to 45 us later, once `g` has settled. A power-up in 10 us or 100 us that stops 20 mV or 50 mV under the trimmed rising threshold leaves `vok` low, and one in 10 us that stops as far under the flag's release leaves `bod` asserted (fast_powerup_hold and flag_fast_powerup). At sf and 0 C, right after a 10 us ramp, `bod` reads only 0.84 V at 1.2 V, above half supply (doc/design_review.rst, F5).

Brown-out. A dip below V_BO asserts `bod` within its response time, and a dip below the falling threshold takes `vok` low as well. A fast fall to 1.0 V and back to 2.5 V leaves `vok` low, also from a start at 2.95 V (released) or 2.6 V (lockout), because a blocker idles the mirror while the supply is within about a volt of `g`. At sf and 0 C a falling supply can take `vok` low far under the falling threshold, not at it.

Hysteresis over the codes. Both hysteresis loops follow the trim code. At tt the main one runs from about 111 mV at code 10000 to 87 mV at 01111, and the flag's from about 75 mV (10000, 0 C) to 119 mV (01111, 85 C) over the corners (doc/design_review.rst, F2 and F3). The specification's rows hold them at code 00000.

Open pins. A keeper on each pin holds an open pin low once it reads low, and a pull-down acting while the hold is engaged brings open pins low before the release, so an unprogrammed part reads 00000. A pin driven high by a fuse draws at most 0.016 uA from 0 V to the corner supply (row pin_current). A driver that pulls a low pin through its trip meets the keeper's current of up to 7 uA. A pin that is neither driven nor open, such as a fuse output at mid-supply, draws the crossing current of two small inverters and must be avoided.

Current near a level. A cell can rest for hours next to a threshold, where the decision node crosses its buffer's trip slowly. Each input stage limits its crossing current to about 100 nA, and once released that current drops about 0.2 V across a source resistor, which gives the stage hysteresis at its decision node. Above the falling threshold the macro draws at most 1.23 uA (iq_above_falling). Supply ripple of 50 mV peak to peak at 1, 10, 30 and 100 kHz on a 10 V/s ramp through either threshold or either level of the flag gives exactly one edge of each output (ripple_edges).

Resistor temperature coefficient. ngspice applies no temperature coefficient to the body of the PDK's combined res_xhigh_po card, which every simulation here uses, so the simulated drift over temperature is not silicon's. The PDK's two cards also disagree on the coefficient: -1.47e-3/K on the per-device card and -2.47e-3/K on the combined card at 2000 Ohm/sq. Both temperature nulls were set with the per-device card's coefficients applied by hand (scripts/flag_sizing.py and the `core` bench). With them the rising threshold's slope is within ±0.04 mV/K at the three corners (core bench). A review deck with the coefficient on a copy of the card found V_BO rising by 21 mV from 0 to 85 C at tt, which the static balance that set R1' does not show, so V_BO after trim can come within a few millivolts of its 3.42 V limit at 85 C (signoff/pending, flag_drift).

## Layout

![drawn core](layout.png)

`disloc_core` (both senses' pnp arrays and every resistor) is drawn from the PDK's device generators by layout/disloc_core.tcl, 248 by 362 um, with its ports as metal2 pads on the bottom edge. The long resistor units share one centroid, and the pnp array puts Q1, Q2, Q1' and Q2' in the centre with the eight units each of Q3 and Q3' around them and a ring of dummies at the edge. The other blocks are schematics in this release.

## Model

model/disloc.va is a continuous Verilog-A view with the macro's pins, compiled by OpenVAF (`make model`). It drops in for `disloc` in a chip-level deck: load build/model/disloc.osdi with `osdi`, and instantiate `ndut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod dislocmodel` with a `.model dislocmodel disloc` card. A card with no parameters gives the model's defaults, which are the card that the `model` bench fits at tt, so a typical deck needs nothing more. For ss_cold or ff_hot, load the card (model.params) that the bench writes at that corner. Its rising threshold lies within 2.5 mV of the transistors' at the three corners, its falling threshold within 1.5 mV and V_BO within 2.0 mV, and its trimmed threshold within 2.0 mV at 0 and 85 C (`model` bench). With no parameters on its card it lies within 5.3 mV of the transistors at tt at codes 10000, 00000 and 01111 (model_defaults). Its trim pins draw the pin input's keeper and leakage current, its supply current follows a function of the supply fitted at each corner, and each output edge has a fitted time constant. It has no low-supply hold circuit: it holds both outputs low below 2.0 V, a value inside the macro's range of hold releases.
