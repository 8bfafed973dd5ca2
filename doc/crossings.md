# Crossings of the ranges

We ran `signoff run signoff/crossings.toml` (configuration crossings) on 2026-12-25, on commit cd041b2, on the schematic netlists. It adds eight corners at the crossings of the ranges to tt, ss_cold and ff_hot. Rows that name their corners run at those alone, and every other row runs at all eleven. The run is made outside CI by `make crossings`, and this page is written from it by scripts/crossings_table.py.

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
| rising threshold at trim code 00000, before trim, mean and 3 sigma of mismatch | at least 2.75, at most 3.25 | 2.9004 | V | ff_hot, 3sigma of 16 samples | 2.9004 | 3.0988 | met on the schematic |
| rising threshold after the trim procedure at 27 C, every value printed from 0 C to 85 C, every sample | at least 2.955, at most 3.045 | 2.9799 | V | ss_cold sample 8 | 2.9799 | 3.0098 | met on the schematic |
| rising less falling threshold at trim code 00000, mean and 3 sigma of mismatch | at least 0.07, at most 0.13 | 0.11021 | V | ff_hot, 3sigma of 16 samples | 0.10094 | 0.11021 | met on the schematic |
| supply current at 3.6 V, averaged over a settled transient window | at most 2 | 0.88356 | uA | tt | 0.88356 | 0.88356 | met on the schematic |
| highest output level while VDD rises from 1.2 V to 25 mV below the rising threshold, on a 1 ms ramp from 0 V to the corner supply | at most 0.2 | 1.4827e-07 | V | fs_hot | 5.4623e-08 | 1.4827e-07 | met on the schematic |
| from the midpoint of a 100 mV supply step centred on either threshold to the output crossing half supply, both directions printed | at most 50 | 38.189 | us | ss_cold | 24.273 | 38.189 | met on the schematic |
| magnitude of the model's rising threshold less the transistors' with the core extracted, model parameters taken at the same corner | at most 10 |  | mV |  |  |  | not measured |
| highest less lowest trimmed rising threshold over 0 C to 85 C | at most 15 | 23.715 | mV | ss_cold sample 8 | 0.187 | 23.715 | missed on the schematic (stretch) |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| highest output level after a 10 us fall from the corner supply (at least 3.6 V) to 1.2 V or 1.0 V, 30 us at the bottom and a 10 us rise to 2.5 V, under every rising threshold | at most 0.2 | 1.8199e-05 | V | fs_cold | 1.8878e-06 | 1.8199e-05 | met on the schematic |

## Figures by corner

Every value that the run judged, by corner. Mismatch rows give the range over their samples or the statistic.

| row | unit | tt | ss_cold | ff_hot | ss_cold_low | ff_hot_low | ss_lowres_cold | ff_highres_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vth_rise | V | 2.9166 to 3.0781 | 2.934 to 3.0988 | 2.9004 to 3.0588 |  |  |  |  |  |  |  |  |
| vth_trimmed | V | 2.9858 to 3.009 | 2.9799 to 3.008 | 2.99 to 3.0098 |  |  |  |  |  |  |  |  |
| hysteresis | V | 0.10155 to 0.1092 | 0.10094 to 0.10903 | 0.1031 to 0.11021 |  |  |  |  |  |  |  |  |
| iq | uA | 0.88356 |  |  |  |  |  |  |  |  |  |  |
| lockout_hold | V | 7.0244e-08 | 1.0069e-07 | 8.4386e-08 | 6.2278e-08 | 5.4623e-08 | 1.0014e-07 | 8.4328e-08 | 6.1178e-08 | 7.5923e-08 | 1.2212e-07 | 1.4827e-07 |
| response | us | 29.42 to 33.638 | 34.153 to 38.189 | 24.378 to 30.348 | 34.153 to 38.189 | 24.273 to 30.348 | 26.199 to 30.831 | 31.991 to 38.005 | 29.94 to 32.97 | 28.621 to 33.699 | 29.614 to 34.937 | 27.998 to 36.11 |
| vth_drift | mV | 1.835 to 20.747 | 4.877 to 23.715 | 0.187 to 17.415 |  |  |  |  |  |  |  |  |
| function_typical |  | 0 |  |  |  |  |  |  |  |  |  |  |
| function |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| brownout_hold | V | 2.4983e-06 to 6.0073e-06 | 2.986e-06 to 1.0417e-05 | 2.3289e-06 to 4.3098e-06 | 2.999e-06 to 1.0369e-05 | 2.3236e-06 to 4.309e-06 | 2.9724e-06 to 1.0435e-05 | 2.333e-06 to 4.293e-06 | 1.8878e-06 to 3.4925e-06 | 2.2516e-06 to 3.9455e-06 | 3.4947e-06 to 1.8199e-05 | 3.6381e-06 to 1.0007e-05 |

## Verdict

```
SIGNOFF OPEN crossings (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
