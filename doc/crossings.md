# Crossings of the ranges

We ran `signoff run signoff/crossings.toml` (configuration crossings) on 2026-12-26, on commit 5ec4ec2, with disloc_core extracted from its layout and every other block as a schematic. It adds eight corners at the crossings of the ranges to tt, ss_cold and ff_hot. Rows that name their corners run at those alone, and every other row runs at all eleven. The run is made outside CI by `make crossings`, and this page is written from it by scripts/crossings_table.py.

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
| rising threshold at trim code 00000, before trim, mean and 3 sigma of mismatch | at least 2.75, at most 3.25 | 2.8906 | V | ff_hot, 3sigma of 16 samples | 2.8906 | 3.0796 | met on the schematic |
| rising threshold after the trim procedure at 27 C, every value printed from 0 C to 85 C, every sample | at least 2.955, at most 3.045 | 2.9851 | V | ss_cold sample 7 | 2.9851 | 3.0127 | met on the schematic |
| rising less falling threshold at trim code 00000, mean and 3 sigma of mismatch | at least 0.07, at most 0.13 | 0.089331 | V | ff_hot, 3sigma of 16 samples | 0.089331 | 0.095158 | met on the schematic |
| supply current at 3.6 V, averaged over a settled transient window | at most 2 | 0.88603 | uA | tt | 0.88603 | 0.88603 | met on the schematic |
| highest output level while VDD rises from 1.2 V to 25 mV below the rising threshold, on a 1 ms ramp from 0 V to the corner supply | at most 0.2 | 1.4799e-07 | V | fs_hot | 5.4386e-08 | 1.4799e-07 | met on the schematic |
| from the midpoint of a 100 mV supply step centred on either threshold to the output crossing half supply, both directions printed | at most 50 | 40.537 | us | ff_highres_hot | 20.939 | 40.537 | met on the schematic |
| magnitude of the model's rising threshold less the transistors' with the core extracted, model parameters taken at the same corner | at most 10 | 2.863 | mV | ff_hot | 1.274 | 2.863 | met on the schematic |
| highest less lowest trimmed rising threshold over 0 C to 85 C | at most 15 | 19.396 | mV | ss_cold sample 8 | 0.061 | 19.396 | missed on the schematic (stretch) |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| highest output level after a 10 us fall to 1.2 V or 1.0 V, 30 us at the bottom and a 10 us rise to 2.5 V, under every rising threshold; falls start released from the corner supply (at least 3.6 V) and from 2.95 V, and in lockout from 2.6 V | at most 0.2 | 1.8277e-05 | V | fs_cold | 3.5296e-06 | 1.8277e-05 | met on the schematic |
| output edges other than one each way on 10 V/s ramps 50 mV past each threshold, with no ripple and with 50 mV peak to peak at 1, 10, 30 and 100 kHz | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| highest static supply current with the supply held 10, 5 and 2 mV above the falling threshold after a release, where a cell can rest for hours | at most 2 | 0.87174 | uA | ff_hot | 0.62799 | 0.87174 | met on the schematic |
| highest current into any one trim pin driven high through 1 kOhm from the supply, while the supply rises from 0 V to the corner supply in 100 ms | at most 1 | 0.0017986 | uA | tt | 5.0732e-05 | 0.0017986 | met on the schematic |

## Figures by corner

Every value that the run judged, by corner. Mismatch rows give the range over their samples or the statistic.

| row | unit | tt | ss_cold | ff_hot | ss_cold_low | ff_hot_low | ss_lowres_cold | ff_highres_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vth_rise | V | 2.908 to 3.0599 | 2.9254 to 3.0796 | 2.8906 to 3.0421 |  |  |  |  |  |  |  |  |
| vth_trimmed | V | 2.9886 to 3.0127 | 2.9851 to 3.0113 | 2.9853 to 3.0067 |  |  |  |  |  |  |  |  |
| hysteresis | V | 0.090057 to 0.094234 | 0.090153 to 0.095158 | 0.089331 to 0.093927 |  |  |  |  |  |  |  |  |
| iq | uA | 0.88603 |  |  |  |  |  |  |  |  |  |  |
| lockout_hold | V | 7.0184e-08 | 1.0237e-07 | 8.3492e-08 | 6.2895e-08 | 5.4386e-08 | 1.0153e-07 | 8.4054e-08 | 6.1439e-08 | 7.571e-08 | 1.196e-07 | 1.4799e-07 |
| response | us | 28.001 to 34.491 | 33.846 to 39.167 | 20.939 to 30.947 | 33.846 to 39.167 | 20.939 to 30.947 | 25.366 to 30.361 | 28.306 to 40.537 | 30.271 to 33.708 | 26.559 to 34.569 | 27.64 to 35.396 | 23.316 to 36.274 |
| model_agreement | mV | 1.565 | 1.731 | 2.863 | 1.731 | 2.863 | 1.573 | 1.991 | 1.274 | 2.717 | 1.704 | 1.925 |
| vth_drift | mV | 3.124 to 16.365 | 6.325 to 19.396 | 0.061 to 12.647 |  |  |  |  |  |  |  |  |
| function_typical |  | 0 |  |  |  |  |  |  |  |  |  |  |
| function |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| brownout_hold | V | 6.1093e-06 | 1.0511e-05 | 4.3588e-06 | 1.0511e-05 | 4.3647e-06 | 1.0468e-05 | 4.3711e-06 | 3.5296e-06 | 4.0455e-06 | 1.8277e-05 | 1.004e-05 |
| ripple_edges |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| iq_above_falling | uA | 0.71476 | 0.62799 | 0.87174 | 0.62799 | 0.87174 | 0.79821 | 0.64742 | 0.72951 | 0.73958 | 0.70671 | 0.74008 |
| pin_current | uA | 0.0017986 | 0.00059169 | 0.00038985 | 0.00059085 | 0.00038638 | 0.00056943 | 0.00032275 | 0.00080269 | 0.00052511 | 0.00054613 | 5.0732e-05 |

## Verdict

```
SIGNOFF PASS crossings: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
