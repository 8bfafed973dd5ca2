# Design failures

Each entry is a design failure met so far, with its cause and the fix. Figures are from `signoff sim signoff/disloc.toml BENCH --corner CORNER --samples 0` on the schematic unless stated.

## ngspice drops the resistor temperature coefficient

- Seen in the `core` bench: a lone res_xhigh_po (w=1.41, l=100) reads 147.76 kOhm at 0, 27 and 85 C.
- Cause: the body resistor of the kit's combined subcircuit is a behavioural `r=` expression, and ngspice applies no model temperature coefficient to it. The kit's two cards also disagree. The per-device card puts tc1 = -1.47e-3/K on the body, and the combined card gives -1.47e-3 - 5e-7 R_sheet, which is -2.47e-3/K at 2000 Ohm/sq.
- Fix: we take the per-device card as the kit's value, with tc1 = -1.47e-3/K and tc2 = 2.7e-6/K² about its tnom of 25 C. (R1 + R_th)/R2 = 18.66 nulls the bracket slope with it, and the `core` bench prints the slope for both cards and with none. With the drawn core extracted these are -0.006, +0.090 and -0.130 mV/K at tt, -0.035, +0.061 and -0.158 at ss_cold and +0.028, +0.124 and -0.096 at ff_hot (`signoff sim signoff/disloc.toml core --corner tt,ss_cold,ff_hot --samples 0`, 2026-12-26). The simulated bracket therefore falls by about 0.13 mV/K (0.17 mV/K at vdd), which silicon should not show, and the `trim` bench's drift figures carry that difference.
- Until tc2 was added the hand-applied factor carried tc1 alone about 27 C, which gave +0.006 mV/K at tt.
- First cut: the null was set with -2.47e-3/K, about 0.1 mV/K at vdd away from the per-device card.

## p-well junction diode breaks ngspice

- Seen while adding the follower wells to `disloc_sense`: a 100 nA pnp emitter with the kit's sky130_fd_pr__model__parasitic__diode_pw2dn on it read 0.7703 V at 50 nA and 0.7704 V at 150 nA, the `core` bench found a false operating point (e1 at 0.05 V), and the `threshold` bench aborted with "Timestep too small" at tt.
- Cause: the combined card sets rs = 900e-12, which the instance area divides to about 1e-12 Ohm at the drawn well (864.86 um2). The internal node then carries a conductance near 1e12 S beside nanoamp branches.
- Fix: the junctions use the kit's pw2dn card without series resistance (parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor under libs.tech/ngspice). signoff/disloc.toml loads it and circuits/disloc_pw2dn.spice, which defines the two scale parameters the card reads from the corner's pw2dn capacitance and wraps its diode model in a subcircuit of the card's name, because signoff turns every `sky130_fd_pr__` line of a cell into a subcircuit instance. Every bench of the three corners ran with them (2026-12-26), and the `wells` bench, which stood in with MIM capacitors, is gone.
- Until then the p-well junctions were left out, and the item stood in signoff/pending as a tool limitation.

## False operating point at 0 V supply

- Seen in the `iq` bench: -3.04 mA through the supply, `d` at 4.99 V with vdd at 3.6 V, and the emitter node under R2 at -3.8e8 V in the initial solution.
- Cause: with every source at 0 V, the operating point solver settled on a solution where R2's voltage coefficient term limits the current, the false operating point that res_xhigh_po is known for.
- Fix: every transient that starts from a 0 V supply uses `uic`, so all nodes start at 0 V as they do at power-up.

## Trim range short of a part at 2.75 V

- Seen in the trim tests: with the planned 0.58 % step, code 01111 brings a part at 2.75 V only to 2.990 V, so 3.000 V is out of reach at one end of the untrimmed window.
- Cause: 15 steps of 0.58 % give +8.7 %, and the window edge needs +9.1 %.
- Fix: the step is 49.3 kOhm, 0.62 % of the 7.9 MOhm divider (18.7 mV at 3.00 V). It was 48.8 kOhm until the trim procedure took the curvature of R_th into account, after which a part at 2.75 V fell just short again.

## Extra hysteresis from a hysteretic buffer

- Seen in the `threshold` bench with a buffer whose input stage had about 1 V of hysteresis at `d`: 140 mV of hysteresis against the 100 mV that R_h sets.
- Cause: the static transfer from vdd to `d` has a gain of only about 27, so `d` moves about 0.8 V over the last 30 mV of supply. Any hysteresis at `d` reaches vdd divided by that gain, and the trip points set the thresholds.
- Fix: the input stage keeps only a weak feedback, and the snap comes from the hysteresis segment. Hysteresis is now 110 mV at tt.

## Ringing of the buffer at the release

- Seen in the `threshold` bench at ff_hot and in `cycle` at every corner: several output edges within a few microseconds of each threshold.
- Cause: two loops. The edge of `y` coupled back through the second stage's gate capacitance into the slow node x1. When the hysteresis switch closed, the tap step reached I3 at once through MN3, while I2 waited on the 3 pF mirror node, so `d` dipped by about 17 mV and undid the trip.
- Fix: the second stage is a Schmitt trigger, x1 carries 50 fF, and a feed pair gated by `y` bypasses the input limiter once released. It acts only through the `d`-gated NMOS, so it cannot hold a release while `d` is low.
- Still open: one mismatch sample of 16 at ff_hot (sample 6) bounces once, for about 1 us, when the tap dips 0.17 V at the switch edge. The threshold bench then reads no hysteresis, so the hysteresis row stays pending.

## Step response slowed by the buffer's input capacitance

- Seen in the `step` bench: 50 to 68 us with a long NMOS stack (two 0.42/20 devices) on `d`.
- Cause: 17 um2 of gate on `d`, about 50 fF, against the 30 fF that the response budget allows.
- Fix: only a 1/1 PMOS and a 0.42/2 NMOS sit on `d`, and a long limiter gated from vdd takes over the crossing current. Response is now 29 to 31 us at tt.

## Output released at low supply on the 1 ms ramp

- Seen in the `powerup` bench: `vok` reaches 1.48 V at tt and 1.75 V at ss_cold while vdd passes 1.2 to 1.45 V. ff_hot holds below 0.1 uV.
- Cause: on a fast ramp the 3 pF mirror node follows vdd by coupling, and when the mirror stacks turn off their channel charge lifts `d` above vdd. The sense currents are picoamps at that supply, too small to pull `d` back down before about 1.5 V. The buffer reads the lifted `d` as a release. A static sweep at the same supply keeps `d` low, so the fault is dynamic.
- Attempts so far, none of which met the row:
  1. A latch hold set by a delayed NMOS stack with two coupling capacitors. It passed the 1 ms ramp, released at 2.79 V at ss_cold, and powered up released on 10 ms and 100 ms ramps at ff_hot.
  2. A supply detector from a diode divider (eight PMOS over four NMOS) reading an NMOS with a PMOS diode-stack load. The load was too weak at low supply, so it released at 0.9 V.
  3. The same divider reading a long-PMOS inverter, and an input stage lifted by a diode with a keeper. The divider gave 0.55 vdd instead of 0.4, so it still released near 0.9 V, and the keeper either held lockout for good or lost to the input near 1.4 V.
- A later review traced the root to the buffer's own default at low supply rather than to coupling alone: below about 1.0 V the input PMOS is off while vdd - d is under |V_tp|, so the `d`-gated NMOS wins and `x1` reads a release even on a 1 s ramp.
- Fix: a hold in `disloc_buffer` whose reference current comes from `g` and whose detector reads `lo`, a tap of R_bot, with a clamp on `d` and a pull-down on `y` while engaged. Its form and figures are in the sections below.

## Hold clamp to vss gave a false release

- Seen in the `powerup` bench with the first hold, whose clamp pulled `d` to vss: `vok` rose at 2.6 V on the 1 ms ramp at tt, below the 3.0 V threshold.
- Cause: with `d` at 0 V, MN3 conducts backwards and pulls r2t and its own channel to 0 V. When the hold let go, their recharge lifted `g` by about 0.1 V, I2 overshot, and `d` rose to 2.4 V.
- Fix: the clamp pulls `d` down through a diode-connected NMOS, so `d` rests near r2t's lockout level, and the hold holds the buffer's node `y` low directly so that `lock` and `vok` stay in lockout.

## Threshold prediction off at the ends of the code range

- Seen in the `trim` bench at tt: codes 10000 and 01111 land 3.9 mV above and 4.0 mV below the prediction from N(code) and R1 + R_th(code). N alone was off by -1.5 and -10.1 mV.
- Cause: the crossing current moves with the supply at the threshold (I1 at the trip is 99.2, 98.3 and 97.5 nA at codes 10000, 00000 and 01111), most likely through the mirror's output conductance.
- Fix: none needed. The error stays within half a step (9.3 mV), and the procedure checks the chosen code by simulation.

## Hold released too early after a 10 us ramp

- Seen in the `powerup` bench at ss_cold_low (2.6 V supply, below the 3.02 V threshold): one release edge on the 10 us ramp, with `vok` high for some tens of microseconds.
- Cause: the hold let go about 20 us after the ramp ended, while `g` was still rising towards 1.42 V (about 10 MOhm against several pF of follower gates). MN3 sits in its linear region while clamped, so half of its gate capacitance faces `d`, and the rising `g` lifted `d` to 2.69 V once the clamp let go.
- Fix: the clamps follow `hdel`, a copy of the hold that rises at once and falls 0.15 to 0.56 ms later. It discharges into the middle of the hold's reference stack, so its current grows only as `g` settles, and it is latched to vss afterwards, so it draws nothing once released.
- A first trial discharged `hdel` into the node that the hold's own hysteresis switch grounds while the hold falls, and the delay vanished within 1 us.

## Spread of the hold's release

- Seen in the `hold` bench: the release on a 1 ms ramp runs from 1.47 V (sf, 85 C) to 2.39 V (fs, 0 C), and the re-engage on a slow falling supply from 1.16 V to 2.01 V (1.11 V at sf and 85 C before the fall detector was added).
- Cause: the detector on `lo` is in effect compared with V_F through `g`, and V_F differs by about 0.35 V between those corners, while `g` still rises with the supply near 2 V.
- Fix: none yet. The release stays under 2.5 V and the cycle bench's dip to 1.0 V shows no release pulse at any corner run, but the margin at fs and 0 C is about 0.11 V before mismatch. A degenerated reference that followed I1 instead of V_F was tried and never re-engaged at tt.

## Supply current just above the falling threshold

- Seen with a static supply after a release (iq-style deck outside CI): 1.33 uA at tt 10 mV above the falling threshold, 3.06 uA at 5 mV and 4.57 uA at 2 mV.
- Cause: the feed pair that bypasses the input stage's limiter once released lets the input stage draw about a microampere while `d` crosses mid-supply on the falling side.
- Trial: lengthening the feed pair to 0.42/12 gives 2.58 uA at 2 mV and cuts the hysteresis by 4 mV, so it does not close the band.
- Trial: no feed pair at all. The release chattered at tt, with `vok` back low 6 us after the release and high again 2 us later.
- Trial: the feed pair's second gate on a node `window` that a copy of the limiter discharges 30 to 60 us after the release. The static current fell to 0.63 to 0.87 uA, and the falling trip of `d` came back to the rising one (it had been 1.47 to 1.55 V against 1.93 to 2.21 V rising). A slow fall at tt then gave a 32 us false release, because `d` rises for a few microseconds when the hysteresis switch opens, and the same trip level both ways no longer covers it. A fast discharge of the later pull window (0.42/1) raced the edge of `y` at the release.
- Fix: the window above, and a pull pair that holds `x1` high for about 0.1 ms after a lockout, until `pullwindow` has charged from a 1/4 copy of the hold's reference into 0.3 pF. It can only lengthen a lockout, and neither window draws static current. The iq bench holds the supply 10, 5 and 2 mV above the falling threshold after a release (row iq_above_falling): 0.72, 0.61 and 0.87 uA at tt, ss_cold and ff_hot, against 4.18, 3.62 and 7.50 uA before. The hysteresis fell from about 106 mV to about 93 mV, because the falling trip of `d` no longer sits 0.5 V under the rising one, and the model's falling error fell from 10 to 15 mV to under 1 mV (first trial, model bench at the three corners).

## Falling threshold moved by a sagging Schmitt output

- Seen in the temperature sweep of `make sweeps` at ff_hot (core extracted, no mismatch): the falling threshold lay up to 10 mV under its neighbours at 45, 55 to 60 and 70 C, with one clean output edge each time, and once at ss_cold in the `threshold` bench (2.9107 V against 2.918 V in `step` and `iq`).
- Cause: while `d` falls slowly, `x1` lingers near mid-supply and the Schmitt output `y` sags before it snaps. The feed window's pull-up followed `y`, so it reopened the feed pair, whose full pull-down on `x1` held the released state until `d` had fallen about 0.4 V further. A waveform of the 55 C point shows `window` at 2.87 V while `vok` was still high.
- Fix: both windows follow `released`, an inverter of `lock` that switches with `vok`, so a window moves only once the output has. The 55 C point then falls at 2.8845 V, on the smooth curve.

## Rising threshold moved by a sagging Schmitt output

- Seen in the temperature sweep of `make sweeps` at ff_hot on commit 2f7d3ac (core extracted, no mismatch): at the trimmed code the rising threshold at 35 C lies 7 mV under its neighbours, and at ss_cold the `threshold` bench reads the rising threshold 2.6 mV under the `step` and `iq` benches, which drive the same slow ramp.
- Cause, not yet shown on a waveform: the feed pair's first gate still follows `y`. While `d` rises slowly `x1` lingers near mid-supply and `y` sags upwards, and with `window` high through the lockout the pair then pulls `x1` down early, at a moment that depends on the solver's steps.
- Closed by the second form of the decision path, which has no feed pair. The temperature sweep has not been run again on it.

## Falling threshold misread by the measure

- Seen in the longer mismatch run of `make sweeps` (doc/sweeps.md): ss_cold sample 26 printed a hysteresis of 19.1 mV, outside the specification's 70 to 130 mV. Samples 17 to 32 are beyond the 16 that CI runs.
- Cause, as far as it was followed: the waveform of the same deck, written with wrdata, has one falling edge of `vok`, at 2.933 V and 0.6874 s, which gives 92.8 mV. The bench's `meas tran time_fall` finds that time, but `meas tran vth_fall find v(vdd) at=time_fall` returns 3.0069 V, the supply of 37 ms earlier, and a `find ... when` form returns the same. The run is repeatable, so it is ngspice's measure on this vector and not a state of the circuit. Why the measure misreads here has not been found.
- Fix: the `threshold` bench takes both thresholds from the ramp's equation at the crossing times and stops with an error when the measured supply differs by more than 2 mV. The `step`, `powerup` and `ripple` benches use the equation as well. The 32-sample run has not been repeated since.

## False release at a large time step

- Seen in the whole signoff run: `threshold` at ff_hot sample 8 found no crossing, and `trim` at tt sample 7 saw `vok` high at the start of a window at code 10000 and 0 C and then found no threshold. In the threshold case `vok` rose at 2.43 V near the end of the 1 ms ramp to 2.6 V, and `d` then sat 1.34 V above vdd for the rest of the run, which no physical state allows (the mirror's junction would carry milliamps).
- Cause: the delayed hold latches `hdel` to vss with a fast edge while the transient takes steps of up to 200 us. The same deck with a 20 us step limit, or with trtol=1, gives a clean release at 2.978 V.
- Fix: `trtol=1` in the configuration's spice options, which tightens the truncation-error step control for every bench at about 40 % more CPU time.

## Pin pull-downs draw microamps from a driven pin at low supply

- Seen in the review of the hold as built (H2): while the hold is engaged, each 0.42/4 pull-down sinks 4.5 to 8.1 uA from a trim pin driven high at 2.0 V, about 27 uA at code 01111 at tt.
- Cause: the pull-downs are sized to empty a floating pin quickly, and their gate is the hold node, near vdd while engaged.
- Trial: three 0.42/20 in series cut the current to under 1 uA per pin at 2.4 V (ff, 0 C), but their 126 um2 of gate on the hold node moved the hold's release at ss_cold from 2.27 V to 1.34 V on the 1 ms ramp, so the trial was taken out.
- Trial: a 0.42/1 NMOS gated by the pin's inverse `t*n` in series with each pull-down. On a 10 us ramp at tt an open pin rose to 1.72 V and sat at its trip until the hold let go, because `t*n` carries the switch gates and lags a fast ramp, so the pull-down was off while the ramp coupled the pin up.
- Trial: the same series device driven by a small inverter of its own (0.42/0.5 over 0.42/8, then 1/0.5 over 0.42/16). Its output still lagged at the cold corners, and on the 10 us ramp `t*n` came within 16 mV (sf, 0 C) and 0.16 V of half supply.
- Fix: the series NMOS `xhg*` (1/0.5) is driven by its own inverter `t*g` with a wide PMOS (2/0.5), which keeps up with a 10 us ramp, and a 0.42/20 NMOS, which puts its trip above that of `t*n` and holds the pin towards vss with its gate. `xhk*` keeps its size, so the hold sees the same load and its release on the 1 ms ramp moved by under 0.1 mV. A pin driven high now draws 11 to 273 pA at the eleven corners, against 1.35 to 6.58 uA before (`pins` bench, row pin_current), and open pins rise to at most 0.33 V on 10 us, 1 ms and 100 ms ramps (a scratch deck at the eleven corners, outside CI).

## Hold not re-engaged on a fast brown-out

- Seen in the `brownout` bench (a 10 us fall from 3.6 V to 1.2 V, 30 us at the bottom, a 10 us rise to 2.5 V): `vok` reached 1.53 V at tt and 2.11 V at fs and 0 C on the way back up, under the rising threshold.
- Cause: on a fast fall the capacitors from `hold` and `hdel` to vdd pushed both nodes below vss, and the nanoamp pull-up needed 0.2 to 1 ms to bring the hold back while the main path was undefined.
- Fix: a fall detector keeps the recent supply on a 2.4 pF node `fd` and dumps it into `hold` and `hdel` through two PMOS once vdd falls about |V_tp| below it, which latches the hold within microseconds and draws nothing at rest. The case is now the project's row brownout_hold.

## False states on the links between resistor units

- Seen after the core was split into units. With every trim segment and twin built from series units of 21.07 to 33.37 um, `signoff run signoff/disloc.toml` lost the `threshold` figures of 4 of the 44 mismatch runs that had finished when it was stopped, and `python3 -m disloc_trim measure --seed 1` outside signoff never found a release up to 3.55 V. In tt sample 13 the links inside the twin chains th and t1 and the step chain s1 jumped to about 2.6 kV at 0.40 ms of the 1 ms start-up ramp, with vdd at 1.1 V. With one instance for each trim segment, ff_hot sample 11 still left the links of R_t at 2.1 kV and 1.5 kV at 0.88 ms, and a scratch run of the first 4 ms of the `threshold` bench went false in 4 of 72 runs (24 seeds at each corner).
- Cause: the kit's res_xhigh_po body carries a voltage coefficient of the form 1.12 - 0.12 sqrt(1 + (1.3 V Efac)^2), which turns negative once a unit holds about 7 V per um of its length, about 150 V for a 21 um unit and 1 kV for a long one. A link between two units is reached by nothing but those two bodies and their small capacitance, so one long Newton step through the hold's release can leave it beyond that point, where the pair runs away as a negative resistor.
- Fix: the netlists that are simulated hold each series chain of units as one instance of the same resistance (scripts/merge_units.py, run by `make netlists` on the schematic and on Magic's extraction), and a link's capacitance moves to the nearer end of its chain. The unit schematic stays the one that LVS and the layout follow. The same scratch run then went false 0 times in 72. The trim measurement outside signoff, which simulates the unit schematic, cuts its rise into 5 us pieces (breakpoints every 5 us through the first 3 ms of the `threshold` bench gave 0 false in 72 on the units in the same scratch run) and uses the options of signoff/disloc.toml (`reltol=1e-4 method=gear trtol=1`).

## Threshold moved by the unit lengths

- Seen in `signoff sim signoff/disloc.toml threshold --corner tt --samples 0` on the unit schematic: the rising threshold moved from 2.9996 V to 2.9920 V.
- Cause: R_bot, R_t and R1 are whole numbers of 187.21 um units with one short remainder each, so N fell by 0.33 % and (R1 + R_th)/R2 rose by 0.2 % against the single-segment values.
- Fix: none needed. The untrimmed window is 3.00 V ±250 mV and trim takes out the offset. The twins were recomputed as 0.637 of their segments, heads included, the new least-squares slope of R_th against the top resistance, so R1 + R_th stays within 0.1 % from code 10000 to 01111.

## Model threshold under the transistors with the bare equation

- Seen in a scratch deck of model/disloc.va at tt with V_F, n_F and the resistor ratios of the core alone: the rising threshold read 2.9797 V against 2.9924 V for the transistors, and the falling one 2.8930 V against 2.8868 V.
- Cause: the equation gives the supply at which the currents balance at `d`. A static sweep of the macro at tt shows `d` at 1.0 V at 2.956 V and 1.5 V at 2.976 V, and the buffer switches only when `d` reaches about 2.03 V, near 2.992 V.
- Fix: the model adds a decision offset at vdd, one in lockout and one released. The model bench takes the buffer's trip level of `d` from the buffer alone, and the supply at which `d` of the core and the sense reaches it from a static sweep of those two blocks, with the core's ports tied as the switches tie them at code 00000.

## Model threshold lowered by its own decision width

- Seen in the model bench at tt: with a 1 mV decision width the model switched 3.3 mV under its own vth.
- Cause: the output state feeds back into N by about 94 mV per unit of state, so the loop gain passes 1 once the supply is within about 2.4 widths of vth, and the model snaps early.
- Fix: the width is 0.1 mV, which leaves about 0.3 mV.

## Decision offset absorbed a switch fault

- Seen with the planted twin switch fault (tests/faults/twin_switch_sense.patch) on the first model bench: the offset was measured through disloc_switch, so the shorted twin moved the offset with the transistors' threshold, and the model still agreed.
- Cause: an offset fitted on the blocks that carry the fault follows the fault.
- Fix: the static sweep ties the core's ports as the switches should, so the switches stay outside the offset. The same fault then gives a model error of 29.3 mV at tt (`signoff sim signoff/disloc.toml model --corner tt` on a patched copy), against 1.8 mV without it.

## Second form, attempt 1: hold kept released through a fast brown-out

- Seen with the first cut of the second form (the hold lets go once a copy of I2 on `share` beats a sink on `g`, no fall detector, 5x5 um MIM on `share`): brownout_hold read 2.50 V at tt. Through a 10 us fall from 3.6 V to 1.0 V `share` stayed near vdd and `vok` sat at 1.0 V, and on the 10 us return to 2.5 V `d` rose to 2.37 V and `vok` pulsed high. On the 0.1 V/ms fall of the `hold` bench the hold never engaged again at fs and ss at 85 C.
- Cause: on a fast fall the mirror's gate node follows vdd down through the gate capacitance of MP1 and MP2 while `g` stays near 1 V, so it falls under e2. MN2 then conducts backwards and drains e2 to about 0.05 V. The mirror does carry current, into e2, so `share` stays high and the hold stays released, while the first stage cannot read `d` at 1.0 V. When the supply returns, MN2 recharges e2 through the mirror and the surge lifts `d`. A trial that forced `share` low in the dip still pulsed, because the surge raised `share` and released the hold on the way up.
- Fix (attempt 2): the blocker `xmb` in disloc_sense, an NMOS from vdd to the mirror node with its gate on `g`. While vdd is within about a volt of `g`, which after a fast fall is the case, it feeds MN2 from vdd, so the mirror node stays near `g` - V_tn, e2 stays up and the mirror carries nothing, and `share` falls. In normal operation its gate is over 1 V under its source. The brownout row then read under 20 uV at tt, ss_cold, ff_hot, sf and fs at 0 and 85 C, ss at 85 C and ff at 0 C (probe decks, 2026-12-26).

## Second form, attempt 2: late engage on the 1 ms ramp without the share capacitor

- Seen when the 5x5 um MIM on `share` was taken out to let `share` fall faster in a dip: the hold engaged at 1.24 V at ss_cold and 1.35 V at sf_cold on the 1 ms ramp, and `vok` followed vdd from 1.1 to 1.3 V at sf_cold.
- Cause: at that supply both drivers of `share` are subthreshold and the ramp couples `share` up to about 0.4 V, while the hold's PMOS needs vdd - `share` above |V_tp|. The first stage reads a release there, because its PMOS cannot pull `x1` up either.
- Fix: a 3x3 um MIM, which holds `share` near vss through the ramp. The hold then engages at 0.51 to 1.05 V on the 1 ms ramp at nine corners, and still within about 20 us of a fast fall (`hold` bench and brownout probe decks, 2026-12-26).

## Second form: chatter at a slow release after a dip

- Seen in the `cycle` bench at ss_cold once the p-well junctions were in: six output edges and two state errors. At the release after the dip to 1.0 V, `x1` fell to 0.81 V, crept back to 1.34 V and `vok` was high for about 2 us before the final release 11 us later.
- Cause: while `d` rises slowly, `x1` settles where the limited pull-down of about 100 nA meets the input PMOS, and a plain inverter after it had its trip at that level.
- Fix: the second stage is a Schmitt trigger again, as in the first form.
- A probe deck without signoff's spice init (`set ngbehavior=hsa`) gave four clean edges on the same netlist, so scratch decks now load that init.

## Hold not engaged again on a slow fall at fs and 85 C (open)

- Seen in the `hold` bench at fs_hot (0.1 V/ms fall from 4.4 V): the hold stays released down to 0 V, so hold_reengage_v reads 0. `vok` stays under 10 uV from 2.5 V down to 0.6 V on the same fall (fall_vok_max_v), and `d` stays low with `x1` at vdd down to 0.6 V (probe deck).
- Cause: with fast PMOS and slow NMOS at 85 C the copy of I2 stays above the released sink down to 0.6 V, and the blocker does not act on a slow fall, where `g` follows the tap at 0.78 of vdd.
- Status: the main path keeps the lockout on its own down to 0.6 V, so no release pulse follows, but the hold's fourth requirement is met only through the path at this corner. A stronger released sink raises the hold's released current, which reaches 23.7 nA at ff and 0 C against its 30 nA limit.

## Second form: ripple at 100 kHz undid the release at ss_lowres_cold

- Seen in the crossings run on the first stage with a feedback PMOS (0.42/10 from its middle node to vss, gated by `x1`): the ripple_edges row read three edges each way with 50 mV of ripple at 100 kHz at ss_lowres_cold. Right after the release `x1` fell to 1.1 V, `d` went from 1.90 V to 1.69 V within one ripple period and `x1` rose again, so the hysteresis switch opened and closed twice. The same run read up to 1.91 uA in iq_above_falling (fs_cold).
- Cause: the feedback PMOS is 24 times weaker than the input PMOS, so the first stage had under 50 mV of hysteresis at `d` (DC sweeps of the buffer alone), against a dip of `d` of about 0.2 V when the ripple trough meets the lag of the mirror. A stronger feedback PMOS gives the hysteresis only at microamps through the input PMOS near the falling trip (0.42/2 drew 6 uA at tt), which iq_above_falling cannot afford.
- Trial: no feedback PMOS, and `y` shorting three quarters of a four-device limiter, so the pull-down on `x1` grows four times once released. iq_above_falling fell to 0.80 uA at fs_cold, but the ripple case then failed at tt as well, because a current ratio of four moves the trip of a PMOS near its threshold by tens of millivolts only.
- Trial: a 4.5 fF MIM from `y` to `d`, whose edge moves `d` by about 0.3 V the way of the decision. The ripple cases then read one edge each way at eleven corners (crossings run on 5ec4ec2), and the slowest response was 40.5 us. A review of it found three edges with 70 and 75 kHz ripple on a 2 V/s ramp at ss with low resistors and 0 C on the schematic core, which we did not reproduce on the extracted core, and pointed out that the kick holds a decision only until nanoamps on `d` remove its charge (doc/design_review.rst, K1 and K2).
- Fix: a 2 MOhm res_xhigh_po at the source of the first stage, shorted by a PMOS gated by `y` in lockout. Once released, the stage's current, at most the limiter's, drops about 0.2 V across it, so `d` must fall that much further before `x1` rises. The hysteresis holds at DC and costs no current beyond the limiter's. It adds about 13 mV at tt and 19 mV at ss_cold to the hysteresis row (105 and 111 mV, no mismatch). 3 MOhm gave 111 and 120 mV. The ripple cases read one edge each way at tt, ss_cold, ff_hot, ss_lowres_cold and ss_cold_low, and 70 and 80 kHz on a 2 V/s ramp at ss_lowres_cold also gave one edge each way (probe decks). The slowest response is 35.7 us and iq_above_falling 0.90 uA at three corners (`signoff sim`, 2026-12-26).

## Model fitted on the wrong branch of the buffer

- Seen in the crossings run once the first stage had its source resistor: model_agreement read 7.2 to 23.0 mV at seven of eleven corners, and the clean run failed the row that the twin switch fault must move.
- Cause: the model bench read the buffer's trip levels of `d` from DC sweeps up and down. With hysteresis at `d` the sweep settled on either branch, and it read the rising trip at 1.55 V and the falling one at 1.97 V, the wrong way round.
- Fix: the trip levels come from a slow triangle of `d` in a transient, 5 ms each way, with `d` taken from the triangle's equation at each edge (1.87 V rising and 1.55 V falling at tt). The run then read 1.59 to 3.17 mV at eleven corners and caught both faults (doc/crossings.md).

## Output follows vdd below 0.9 V on a 100 ms ramp

- Seen in the `powerup` bench on the second form: on the 100 ms ramp `vok` follows vdd up to 0.65 V at tt and 0.87 V at ss_cold before the hold engages, which the bench counts as a second release edge. It is under 8 nV from 1.2 V up to the threshold at every corner.
- Cause: below the PMOS threshold the buffer's chain reads a release by default, and on a slow ramp the capacitor on `share` no longer holds it at vss, so the hold engages only once its own PMOS conducts.
- Status: inside the specification, which asks for lockout from 1.2 V and aims at 1.0 V. No row counts the edge.

## Core bench: the PDK's sheet resistance cannot be altered

- Seen while the `core` bench was rewritten for both senses: `alterparam sw_sky130_fd_pr__res_xhigh_po_rs` ends in "parameter not found", and a redefinition of it later in the deck is not taken either. The parameter is a `.param` with a `GAUSS()` term, which ngspice's parameter handling does not expose to `alterparam`.
- Fix: scaling every resistor by k equals reading each composite diode at 1/k of its current, because the bracket and both load terms are ratios of resistors times currents. The bench therefore raises all six composite diodes of both senses by V_F(I_c/k) - V_F(I_c), read from its own sweep of the composite diode, through one parameter that `alterparam` does reach. This is exact for the diodes and leaves out the PMOS mirror's dependence on its current, which is a ratio to first order.

## Cycle bench: a 20 us step landed on a release at ff_hot

- Seen in the `cycle` bench at ff_hot once the flag was in (core extracted): six edges of `vok` and of `bod` where four are expected, so function and flag_cycle read 2. On the rise after the dip to 1.0 V, one 20 us step ended with `vok` high at 2.991 V, it fell again 0.65 us later, and the release came 8 us later at 2.993 V. `bod` showed the same at its release.
- Cause: the step control let the 20 us largest step carry the slow rise of `d` into the Schmitt trigger's switching point, and the solution at the end of that step was a released state that the next steps undid. The same deck with the largest step at 10 us or 5 us gives four clean edges of each output.
- Fix: the cycle bench takes 10 us as its largest step.

## Trim range short of +260 mV once the flag was in

- Seen in the `trim` bench at tt on the first sizes with both senses: code 01111 reached 3.234 V from an untrimmed 3.001 V, +7.8 % or +233 mV, where the specification asks the ladder to span at least ±260 mV. A part at 2.75 V could not reach 3.000 V.
- Cause: the twins in R1 are 1.21 of their segments rather than 0.61, so a segment switched in also takes out more of R1 than its share of R_th, and the bracket falls by about a tenth of what N gains.
- Fix: the top step grew from 49.3 to 58.5 kOhm and the sizes were solved again with scripts/flag_sizing.py. Code 01111 now gives +267 mV and 10000 gives -316 mV at tt and 27 C in the sizing run, with the slope flat over the codes as before.

## Threshold bench: one sample crawled with 200 us steps

- Seen in `signoff run signoff/disloc.toml` once the flag was in: the `threshold` run of ss_cold sample 1 had not finished after 30 minutes, so vth_rise and hysteresis gave no value there. The other 47 samples took 30 to 45 s each.
- Cause: with a largest step of 200 us the step control fell into a long run of short steps after the rising ramp in that sample (its first 210 ms take 7 s). The same deck with 100 us at most finished in 23 s with vth_rise_v = 3.0117 V and hysteresis_v = 107.7 mV.
- Change: the `threshold` and `flag` benches, which run every mismatch sample, take 100 us as their largest step. CI's 48 samples then all finish.
- Status: open. In the 32-sample run of `make sweeps` (on 87fee95) ss_cold sample 20 crawled the same way with 100 us, 11 minutes of CPU before it was stopped, so the step size only moves the trap and its cause is not found. doc/sweeps.md lists that sample as failed.


## Fast power-up that stops under the rising threshold released vok

- Seen with a supply ramped from 0 V in 10 us to a level under the part's own rising threshold and held there, which no bench did before. At tt without mismatch a ramp to 2.960 V, 41 mV under the threshold, released `vok` 88 us after the start, and the release held because the falling threshold lies under the supply. Ramps of 30 and 100 us did the same, and the flag path released `bod` on a 10 us ramp to 20 mV under its release at tt and ss_cold. A 10 us fall from 3.6 V or 4.4 V to 1.0 V, 30 us there and a 10 us rise to 20 mV under the threshold brought `vok` back high (2.93 V) at sf and 0 C. The `trim` bench's power-ups (seed 3, tt, trimmed to 00001, core extracted) released `vok` at 2.972 V on the 10 us and 100 us ramps that stop 20 mV under 2.9919 V.
- Cause: in lockout `d` rests on `r2t`, so MN3 leaves saturation and the PTAT branch carries only what the mirror delivers. After a fast ramp the mirror's gate slews for about 40 us after `g` has settled, MN3 carries almost nothing and `r2t` sags from 0.62 to 0.50 V. When the mirror arrives, `r2t` recovers and lifts `g` through MN3's gate capacitance, whose bulk is on its source, by about 20 mV. The replica's current grows exponentially with `g`, the lagging mirror passes the excess on, and `d` rises to the first stage's trip (2.0 V at 90 us). The hold's clamp at one diode (0.48 V) starved MN3 the same way while held. The hold's sink stacks, whose gates are on `g`, add a few millivolts as `share` swings at the hold's release: with an ideal copy of `g` on their gates `g` still overshot by 25 mV.
- Fix: a floor in the sense, a 10/0.5 NMOS from vdd with its gate on `g` and its source on `d`, in MN3's well, holds `d` above `r2t` in lockout, so MN3 stays saturated and the PTAT branch carries its own current whatever the mirror does. A PMOS whose gate is on `g` feeds the floor, so it is off while vdd is within about a volt of `g`. The hold's clamp moved to two diodes, above the floor.
- Attempts on the way. The floor fed from vdd directly, with the two-diode clamp and a PMOS on `share` holding the first stage's output high while held, met every case above, but on the 100 ms power-up at sf and 85 C `vok` rose at 1.5 V: at low supply the floor's current is tiny, so it lifts `d` 0.2 V over `r2t`, where the first stage trips once the hold lets go. The floor with its PMOS and the one-diode clamp released `vok` at sf and 0 C on ramps to 5 and 20 mV under the threshold, because the floor and the clamp fight while the hold is engaged and MN3 is starved again at the release.
- Result, from probe decks under `signoff sim` on the circuits of this change: at tt, ss_cold, ff_hot and at sf and fs at 0 and 85 C (no mismatch), 10, 30 and 100 us ramps to 5, 20 and 50 mV under the rising threshold keep `vok` under 5 uV, and `d` stays at or under 1.63 V at 20 and 50 mV under. Ramps to 20 and 50 mV under the flag's release keep `bod` asserted at tt, ss_cold and ff_hot, and the dip above keeps `vok` low at sf and 0 C. The 100 ms power-up at sf, fs and 0 and 85 C holds `vok` as before, On a 30 V/s ramp at tt the supply current is within 10 nA of the earlier circuit's up to 2.0 V and 0.07 to 0.15 uA above it from 2.2 V to the threshold, where the floors feed both PTAT branches. The rows fast_powerup_hold and flag_fast_powerup hold the power-ups with mismatch at three corners.

## V_BO after trim over its limit on a new set of samples

- Seen in `signoff run signoff/disloc.toml` once the sense's floor was in (core extracted): flag_level read 3.4345 V at ss_cold sample 1 and 3.4205 V at ff_hot and 85 C for the same sample (3.416 V at most at tt), against 3.42 V. No other row moved out of its limits.
- Cause: ngspice draws the mismatch of each device in netlist order, so the floor's two devices and the clamp's second diode changed every sample's draws. The flag bench at ss_cold gives the same two samples with the floor cut and its devices kept, and V_BO without mismatch is 3.2997 V with and without the floor, so the circuit change moves no V_BO. On the new samples V_BO after trim spreads with a sigma of 37 to 42 mV at the three corners, where the plan's budget took about 28 mV, so the row's ±120 mV is about 3 sigma. Sample 1 has its main sense 2.3 sigma low, which the trim moves into V_BO, and its flag sense 1.7 sigma high, and goes past the limit.
- Status: open, listed in signoff/pending. The draws that the row met before were a narrower set of the same spread. A fix lies in the flag sense's matching or in the budget, not in the fast power-up.

## Model defaults from an earlier ladder

- Seen when the Verilog-A model was loaded with a `.model dislocmodel disloc` card and no parameters, as a chip-level deck would: its default segments r_s4 to r_s0 (788.5 to 49.3 kOhm) and the twins were those of the sizing with a 49.3 kOhm step, while the netlist's step is 58.5 kOhm. The sums at code 00000 nearly agree, so only codes away from it missed.
- Cause: the `model` bench fits a card at each corner in its own run folder and hands it to the model through that card, so no check ran the defaults.
- Fix: scripts/model_defaults.py writes the bench's card at tt into the defaults of model/disloc.va (`make model-defaults`), and the bench at tt runs a card with no parameters at codes 10000, 00000 and 01111 against the transistors, held to 10 mV by the row model_defaults.

## Trim measurement landed on a false state of the unit netlist

- Seen in `tests/test_trim_simulation.py` once the sense's floor was in: `python3 -m disloc_trim measure --seed 2` stopped with "timestep too small" at the release of code 10000 at 27 C. In one 20 ns step `g` went from 1.345 to 8.2 V and `tap` to 3.7 V, above the 2.665 V supply. The same deck with the floor's PMOS tied off, and so the same mismatch draws, ran through.
- Cause: `measure` took the core from circuits/disloc_core.spice, where every resistor unit is its own instance, and ngspice finds false states of the PDK's resistor model on the links between units. The signoff benches have used the merged netlists since that was found.
- Fix: `measure` takes the merged schematic of the core, build/netlists/disloc_core.spice, unless `--cells` names others, and the Makefile's pytest target builds it first. Seeds 1 and 2 then run through.
