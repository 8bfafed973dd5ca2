# Crossings of the ranges

We ran `signoff run signoff/crossings.toml` (configuration crossings) on 2026-12-25, on commit 6c9fb6f, with disloc_core extracted from its layout and every other block as a schematic. It adds eight corners at the crossings of the ranges to tt, ss_cold and ff_hot. Rows that name their corners run at those alone, and every other row runs at all eleven. The run is made outside CI by `make crossings`, and this page is written from it by scripts/crossings_table.py.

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
| rising threshold at trim code 00000, before trim, mean and 3 sigma of mismatch | at least 2.75, at most 3.25 | 3.1208 | V | ss_cold, 3sigma of 16 samples | 2.8922 | 3.1208 | met on the schematic |
| rising threshold after the trim procedure at 27 C, every value printed from 0 C to 85 C, every sample | at least 2.955, at most 3.045 | 2.984 | V | tt sample 2 | 2.984 | 3.0139 | met on the schematic |
| rising less falling threshold at trim code 00000, mean and 3 sigma of mismatch | at least 0.07, at most 0.13 | 0.089184 | V | ff_hot, 3sigma of 16 samples | 0.089184 | 0.097246 | met on the schematic |
| supply current at 3.6 V, averaged over a settled transient window | at most 2 | 0.88544 | uA | tt | 0.88544 | 0.88544 | met on the schematic |
| highest output level while VDD rises from 1.2 V to 25 mV below the rising threshold, on a 1 ms ramp from 0 V to the corner supply | at most 0.2 | 1.4816e-07 | V | fs_hot | 5.4693e-08 | 1.4816e-07 | met on the schematic |
| from the midpoint of a 100 mV supply step centred on either threshold to the output crossing half supply, both directions printed | at most 50 | 39.189 | us | ff_highres_hot | 20.034 | 39.189 | met on the schematic |
| magnitude of the model's rising threshold less the transistors' with the core extracted, model parameters taken at the same corner | at most 10 | 2.876 | mV | sf_hot | 0.494 | 2.876 | met on the schematic |
| highest less lowest trimmed rising threshold over 0 C to 85 C | at most 15 | 15.957 | mV | ss_cold sample 2 | 0.444 | 15.957 | missed on the schematic (stretch) |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| highest output level after a 10 us fall to 1.2 V or 1.0 V, 30 us at the bottom and a 10 us rise to 2.5 V, under every rising threshold; falls start released from the corner supply (at least 3.6 V) and from 2.95 V, and in lockout from 2.6 V | at most 0.2 | 1.8233e-05 | V | fs_cold | 3.5086e-06 | 1.8233e-05 | met on the schematic |
| highest static supply current with the supply held 10, 5 and 2 mV above the falling threshold after a release, where a cell can rest for hours | at most 2 | 0.86934 | uA | ff_hot | 0.62867 | 0.86934 | met on the schematic |
| highest current into any one trim pin driven high through 1 kOhm from the supply, while the supply rises from 0 V to the corner supply in 100 ms | at most 1 | 0.10051 | uA | fs_cold | 1.0468e-05 | 0.10051 | met on the schematic |

## Figures by corner

Every value that the run judged, by corner. Mismatch rows give the range over their samples or the statistic.

| row | unit | tt | ss_cold | ff_hot | ss_cold_low | ff_hot_low | ss_lowres_cold | ff_highres_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vth_rise | V | 2.9086 to 3.0994 | 2.926 to 3.1208 | 2.8922 to 3.0799 |  |  |  |  |  |  |  |  |
| vth_trimmed | V | 2.984 to 3.0113 | 2.9905 to 3.0139 | 2.9886 to 3.0103 |  |  |  |  |  |  |  |  |
| hysteresis | V | 0.089492 to 0.096665 | 0.09 to 0.097246 | 0.089184 to 0.095784 |  |  |  |  |  |  |  |  |
| iq | uA | 0.88544 |  |  |  |  |  |  |  |  |  |  |
| lockout_hold | V | 7.0199e-08 | 1.0086e-07 | 8.4431e-08 | 6.2269e-08 | 5.4693e-08 | 1.0071e-07 | 8.4387e-08 | 6.1558e-08 | 7.5861e-08 | 1.2193e-07 | 1.4816e-07 |
| response | us | 26.584 to 33.447 | 31.83 to 37.959 | 20.034 to 29.976 | 31.83 to 37.959 | 20.034 to 29.976 | 24.272 to 30.659 | 26.651 to 39.189 | 28.079 to 32.81 | 25.211 to 33.317 | 26.702 to 35.025 | 23.022 to 36.101 |
| model_agreement | mV | 1.958 | 0.9 | 1.663 | 0.9 | 1.663 | 2.299 | 0.777 | 1.868 | 2.876 | 0.494 | 2.352 |
| vth_drift | mV | 3.295 to 12.898 | 6.056 to 15.957 | 0.444 to 9.512 |  |  |  |  |  |  |  |  |
| function_typical |  | 0 |  |  |  |  |  |  |  |  |  |  |
| function |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| brownout_hold | V | 6.115e-06 | 1.0496e-05 | 4.3625e-06 | 1.0503e-05 | 4.3625e-06 | 1.0514e-05 | 4.3619e-06 | 3.5086e-06 | 4.0106e-06 | 1.8233e-05 | 1.004e-05 |
| iq_above_falling | uA | 0.70293 | 0.62867 | 0.86934 | 0.62867 | 0.86934 | 0.81818 | 0.65367 | 0.71036 | 0.73637 | 0.69076 | 0.75361 |
| pin_current | uA | 1.0468e-05 | 0.0010909 | 0.00086467 | 1.0762e-05 | 0.00012273 | 0.00014916 | 0.00012284 | 0.088958 | 0.00027339 | 0.10051 | 1.346e-05 |

## Verdict

```
SIGNOFF PASS crossings: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
