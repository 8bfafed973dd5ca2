# Crossings of the ranges

We ran `signoff run signoff/crossings.toml` (configuration crossings) on 2026-12-25, on commit f004953, on the schematic netlists. It adds eight corners at the crossings of the ranges to tt, ss_cold and ff_hot. Rows that name their corners run at those alone, and every other row runs at all eleven. The run is made outside CI by `make crossings`, and this page is written from it by scripts/crossings_table.py.

| corner | process | resistors and capacitors | vdd (V) | temperature (C) |
|---|---|---|---|---|
| tt | tt | typical | 3.6 | 27 |
| ss_cold | ss | high | 4.4 | 0 |
| ff_hot | ff | low | 4.4 | 85 |
| ss_cold_low | ss | high | 2.6 | 0 |
| ff_hot_low | ff | low | 2.6 | 85 |
| ss_lowres_cold | ss | low | 4.4 | 0 |
| ff_highres_hot | ff | high | 4.4 | 85 |
| sf_cold | sf | typical | 4.4 | 0 |
| sf_hot | sf | typical | 4.4 | 85 |
| fs_cold | fs | typical | 4.4 | 0 |
| fs_hot | fs | typical | 4.4 | 85 |

## Results

The table is signoff's own, with failures included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rising threshold at trim code 00000, before trim, mean and 3 sigma of mismatch | at least 2.75, at most 3.25 | 2.9028 | V | ff_hot, 3sigma of 16 samples | 2.9028 | 3.0963 | met on the schematic |
| rising threshold after the trim procedure at 27 C, every value printed from 0 C to 85 C, every sample | at least 2.955, at most 3.045 | 2.9836 | V | ss_cold sample 8 | 2.9836 | 3.0122 | met on the schematic |
| rising less falling threshold at trim code 00000, mean and 3 sigma of mismatch | at least 0.07, at most 0.13 | 0.10984 | V | ff_hot, 3sigma of 16 samples | 0.10147 | 0.10984 | met on the schematic |
| supply current at 3.6 V, averaged over a settled transient window | at most 2 | 0.88355 | uA | tt | 0.88355 | 0.88355 | met on the schematic |
| highest output level while VDD rises from 1.2 V to 25 mV below the rising threshold, on a 1 ms ramp from 0 V to the corner supply | at most 0.2 | 1.476e-07 | V | fs_hot | 5.4679e-08 | 1.476e-07 | met on the schematic |
| from the midpoint of a 100 mV supply step centred on either threshold to the output crossing half supply, both directions printed | at most 50 | 39.396 | us | ss_cold | 24.25 | 39.396 | met on the schematic |
| magnitude of the model's rising threshold less the transistors' with the core extracted, model parameters taken at the same corner | at most 10 |  | mV |  |  |  | not measured |
| highest less lowest trimmed rising threshold over 0 C to 85 C | at most 15 | 22.915 | mV | ss_cold sample 8 | 0.459 | 22.915 | missed on the schematic (stretch) |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

## Figures by corner

Every value that the run judged, by corner. Mismatch rows give the range over their samples or the statistic.

| row | unit | tt | ss_cold | ff_hot | ss_cold_low | ff_hot_low | ss_lowres_cold | ff_highres_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vth_rise | V | 2.9189 to 3.0754 | 2.9361 to 3.0963 | 2.9028 to 3.056 |  |  |  |  |  |  |  |  |
| vth_trimmed | V | 2.9851 to 3.0092 | 2.9836 to 3.011 | 2.9913 to 3.0122 |  |  |  |  |  |  |  |  |
| hysteresis | V | 0.10194 to 0.10874 | 0.10147 to 0.10825 | 0.10343 to 0.10984 |  |  |  |  |  |  |  |  |
| iq | uA | 0.88355 |  |  |  |  |  |  |  |  |  |  |
| lockout_hold | V | 7.0248e-08 | 1.024e-07 | 8.4223e-08 | 6.2225e-08 | 5.4679e-08 | 1.0014e-07 | 8.4068e-08 | 6.1793e-08 | 7.5891e-08 | 1.2215e-07 | 1.476e-07 |
| response | us | 29.373 to 33.638 | 34.134 to 39.396 | 24.355 to 30.347 | 34.134 to 39.396 | 24.25 to 30.347 | 26.156 to 30.881 | 31.85 to 37.942 | 29.94 to 33.061 | 28.596 to 33.411 | 29.614 to 35.063 | 27.9 to 36.111 |
| vth_drift | mV | 3.153 to 19.803 | 6.294 to 22.915 | 0.459 to 16.445 |  |  |  |  |  |  |  |  |
| function_typical |  | 0 |  |  |  |  |  |  |  |  |  |  |
| function |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Verdict

```
SIGNOFF OPEN crossings (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
