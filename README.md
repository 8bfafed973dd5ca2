# Disloc

Disloc is an under-voltage lockout hard macro on SKY130 for a wearable chip powered from one Li-ion cell. Its output `vok` stays low until the cell rises above 3.00 V and falls again about 110 mV lower (tt, schematic, in the `signoff run` of the Results below). The decision is a current comparison at one high-impedance node, with no bandgap, comparator or amplifier in a loop. A PTAT current from a 1:8 pair of pnp_05v5 composite diodes over R2 is compared with a supply-tracking current from a divider tap through R1. Each composite diode is an NMOS follower in its own isolated p-well over a pnp emitter, because the kit's vertical pnp has its collector in the substrate. A five-bit trim ladder in the divider sets the threshold, and twin segments in R1 keep the temperature null at every code. The macro draws 0.87 uA at 3.6 V (the same run, tt, schematic).

## Block diagram

```
 vdd ──┬──────────────────────────────────────┬───────────┬─────────┐
       │                                      MP1 ═══════ MP2        │
  [Rh][S4..S0] top segments (disloc_switch)   │           │ d        │
  [Rt]                                        │           ├─► disloc_buffer ─► vok
       ├── tap ─[Rh' T4..T0]─ R1 ─ g ─┬───────┼────┐      │    (lock to both hysteresis switches)
  [Rb]          twin segments         MN1     MN2  MN3 ───┘
       │                              │       │    R2
 vss ──┴──────────────────────────── Q1(1)  Q2(1) Q3(8)
```

| cell | file | holds |
| --- | --- | --- |
| disloc_core | circuits/disloc_core.spice | Q1, Q2, Q3 (1:1:8 W3p40L3p40 units), R1 with its twins, R2 and the divider with trim and hysteresis segments |
| disloc_sense | circuits/disloc_sense.spice | MN1 to MN3 (40/20, bulk on source), the PMOS mirror MP1 and MP2 (five 5/20 in series each) |
| disloc_switch | circuits/disloc_switch.spice | PMOS switches across the top segments and their twins, pin inverters, keepers on the trim pins |
| disloc_buffer | circuits/disloc_buffer.spice | input stage with its low-supply hold, Schmitt second stage, `lock` and `vok` drivers |
| disloc | circuits/disloc.spice | the top, wiring the four leaves, with estimated wire loads |

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd | supply | the cell, 0 to 4.4 V |
| vss | ground | substrate and ground |
| trim4..trim0 | input | static code in two's complement at vdd or vss levels. 00000 (also open pins) is untrimmed. One step is 0.61 % of the threshold by the ladder's resistor values, 18.3 mV at 3.00 V, from -16 to +15 steps. |
| vok | output | high above the threshold, low in lockout. Load 1 pF. |

## Results

Every figure below comes from `signoff run signoff/disloc.toml` (configuration disloc, kind models) on the schematic, with estimated wire loads and no layout, run on 2026-12-25 on the commit that carries this file. Mismatch rows use 16 fixed-seed samples (8 for the trim rows), and the figure is the mean plus and minus 3 sigma. Corners are tt (3.6 V, 27 C), ss_cold (ss, high resistors, 4.4 V, 0 C) and ff_hot (ff, low resistors, 4.4 V, 85 C).

| row | limit | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- |
| vth_rise, rising threshold before trim (V) | 2.75 to 3.25 | 2.940 to 3.075 | 2.961 to 3.097 | 2.915 to 3.053 | met |
| vth_trimmed, after trim, 0 to 85 C (V) | 2.955 to 3.045 | 2.979 to 3.014 | 2.977 to 3.014 | 2.977 to 3.010 | met |
| hysteresis (V) | 0.070 to 0.130 | 0.108 to 0.114 | 0.108 to 0.113 | 0.021 to 0.187 | missed at ff_hot, pending |
| iq at 3.6 V (uA) | at most 2.0 | 0.870 | not required | not required | met |
| lockout_hold, vok from 1.2 V on a 1 ms ramp (V) | at most 0.2 | 1.478 | 1.748 | 0.0000001 | missed, pending |
| response to 100 mV steps (us) | at most 50 | 29.2, 30.7 | 31.9, 34.2 | 23.4, 25.9 | met |
| function_typical, cycle state errors | 0 | 0 | | | met |
| function, cycle state errors | 0 | 0 | 2 | 0 | missed at ss_cold, pending |
| model_agreement (mV) | at most 10 | not built | not built | not built | pending |
| vth_drift after trim, stretch (mV) | at most 15 | 6.8 to 23.9 | 10.0 to 27.2 | 3.3 to 20.5 | missed (stretch) |

Open rows and parts not built yet are listed, with their reasons, in signoff/pending. The drift figures carry the simulator's missing resistor temperature coefficient, about 0.24 mV/K at vdd from the `core` bench (`signoff sim signoff/disloc.toml core --corner tt --samples 0`, schematic), which silicon should not show (doc/failures.md).

## Commands

The project needs the `signoff` command of this machine, with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure is on the pending list.

```
make          # thresholds, hysteresis and quiescent current at tt, schematic, no mismatch
make test     # the Python tests, then signoff run signoff/disloc.toml whole
```

CI runs `.ci/run`, which installs what it uses, prints signoff/pending and calls `make test`.

## Trim procedure

The production trim is the Python package `disloc_trim` (`python3 -m disloc_trim`, or the `disloc-trim` command after `pip install .`). It measures the rising threshold once at 27 C at code 00000, picks the code whose predicted threshold VTH0 * N(code)/N(00000) is nearest 3.000 V, with N computed from the ladder's own resistor values in circuits/disloc_core.spice, applies and checks it, and reports the error before and after trim. Under signoff it is the `trim` bench, which also runs codes 10000 and 01111 at 0, 27 and 85 C as listed cases.

## Documents

- doc/design_review.rst holds the review of the plan (DR1 to DR6) and the run or test that covers each fault.
- doc/failures.md holds each design failure met so far, with its cause and fix.
