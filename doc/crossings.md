# Crossings of the ranges

We ran `signoff run signoff/crossings.toml` (configuration crossings) on 2026-12-26, on commit aa73e75, with disloc_core extracted from its layout and every other block as a schematic. It adds eight corners at the crossings of the ranges to tt, ss_cold and ff_hot. Rows that name their corners run at those alone, and every other row runs at all eleven. The run is made outside CI by `make crossings`, and this page is written from it by scripts/crossings_table.py.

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
| rising threshold at trim code 00000, before trim, mean and 3 sigma of mismatch | at least 2.75, at most 3.25 | 2.8907 | V | ff_hot, 3sigma of 16 samples | 2.8907 | 3.0767 | met on the schematic |
| rising threshold after the trim procedure at 27 C, every value printed from 0 C to 85 C, every sample | at least 2.955, at most 3.045 | 2.9827 | V | ff_hot sample 8 | 2.9827 | 3.0108 | met on the schematic |
| rising less falling threshold at trim code 00000, mean and 3 sigma of mismatch | at least 0.07, at most 0.13 | 0.11389 | V | ss_cold, 3sigma of 16 samples | 0.095198 | 0.11389 | met on the schematic |
| supply current at 3.6 V, averaged over a settled transient window | at most 2 | 0.88603 | uA | tt | 0.88603 | 0.88603 | met on the schematic |
| highest output level while VDD rises from 1.2 V to 25 mV below the rising threshold, on a 1 ms ramp from 0 V to the corner supply | at most 0.2 | 1.4796e-07 | V | fs_hot | 5.4488e-08 | 1.4796e-07 | met on the schematic |
| from the midpoint of a 100 mV supply step centred on either threshold to the output crossing half supply, both directions printed | at most 50 | 35.93 | us | ff_highres_hot | 22.859 | 35.93 | met on the schematic |
| magnitude of the model's rising threshold less the transistors' with the core extracted, model parameters taken at the same corner | at most 10 | 3.166 | mV | sf_hot | 1.59 | 3.166 | met on the schematic |
| highest less lowest trimmed rising threshold over 0 C to 85 C | at most 15 | 19.774 | mV | ss_cold sample 8 | 0.356 | 19.774 | missed on the schematic (stretch) |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| highest output level after a 10 us fall to 1.2 V or 1.0 V, 30 us at the bottom and a 10 us rise to 2.5 V, under every rising threshold; falls start released from the corner supply (at least 3.6 V) and from 2.95 V, and in lockout from 2.6 V | at most 0.2 | 1.8259e-05 | V | fs_cold | 3.5214e-06 | 1.8259e-05 | met on the schematic |
| output edges other than one each way on 10 V/s ramps 50 mV past each threshold, with no ripple and with 50 mV peak to peak at 1, 10, 30 and 100 kHz | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| highest static supply current with the supply held 10, 5 and 2 mV above the falling threshold after a release, where a cell can rest for hours | at most 2 | 0.89721 | uA | ff_hot | 0.67289 | 0.89721 | met on the schematic |
| highest current into any one trim pin driven high through 1 kOhm from the supply, while the supply rises from 0 V to the corner supply in 100 ms | at most 1 | 0.084102 | uA | ff_hot | 5.0728e-05 | 0.084102 | met on the schematic |

## Figures by corner

Every value that the run judged, by corner. Mismatch rows give the range over their samples or the statistic.

| row | unit | tt | ss_cold | ff_hot | ss_cold_low | ff_hot_low | ss_lowres_cold | ff_highres_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vth_rise | V | 2.9077 to 3.0564 | 2.9251 to 3.0767 | 2.8907 to 3.0375 |  |  |  |  |  |  |  |  |
| vth_trimmed | V | 2.9912 to 3.0107 | 2.9858 to 3.0092 | 2.9827 to 3.0108 |  |  |  |  |  |  |  |  |
| hysteresis | V | 0.10218 to 0.10762 | 0.10751 to 0.11389 | 0.095198 to 0.10017 |  |  |  |  |  |  |  |  |
| iq | uA | 0.88603 |  |  |  |  |  |  |  |  |  |  |
| lockout_hold | V | 7.0369e-08 | 1.0132e-07 | 8.4667e-08 | 6.3114e-08 | 5.4488e-08 | 1.0198e-07 | 8.4362e-08 | 6.1845e-08 | 7.5726e-08 | 1.2078e-07 | 1.4796e-07 |
| response | us | 30.526 to 31.538 | 35.241 to 35.745 | 22.859 to 28.641 | 35.241 to 35.895 | 22.859 to 28.641 | 27.416 to 28.535 | 30.476 to 35.93 | 31.596 to 33.962 | 27.851 to 31.437 | 31.035 to 32.216 | 25.161 to 32.77 |
| model_agreement | mV | 1.59 | 2.126 | 2.38 | 2.126 | 2.38 | 1.838 | 2.154 | 1.947 | 3.166 | 1.648 | 1.868 |
| vth_drift | mV | 3.237 to 16.687 | 6.236 to 19.774 | 0.356 to 13.061 |  |  |  |  |  |  |  |  |
| function_typical |  | 0 |  |  |  |  |  |  |  |  |  |  |
| function |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| brownout_hold | V | 6.1059e-06 | 1.0507e-05 | 4.3587e-06 | 1.0473e-05 | 4.3676e-06 | 1.051e-05 | 4.3625e-06 | 3.5214e-06 | 4.0254e-06 | 1.8259e-05 | 1.0046e-05 |
| ripple_edges |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| iq_above_falling | uA | 0.76723 | 0.68226 | 0.89721 | 0.68226 | 0.89721 | 0.88513 | 0.67289 | 0.80471 | 0.7592 | 0.78525 | 0.76165 |
| pin_current | uA | 0.079037 | 0.00059181 | 0.084102 | 0.001003 | 0.00034671 | 0.00056954 | 0.063794 | 0.070169 | 0.00052518 | 0.00054607 | 5.0728e-05 |

## Verdict

```
SIGNOFF PASS crossings: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
