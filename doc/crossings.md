# Crossings of the ranges

We ran `signoff run signoff/crossings.toml` (configuration crossings) on 2026-12-25, on commit 3191ad0, with disloc_core extracted from its layout and every other block as a schematic. It adds eight corners at the crossings of the ranges to tt, ss_cold and ff_hot. Rows that name their corners run at those alone, and every other row runs at all eleven. The run is made outside CI by `make crossings`, and this page is written from it by scripts/crossings_table.py.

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
| rising threshold at trim code 00000, before trim, mean and 3 sigma of mismatch | at least 2.75, at most 3.25 | 3.1199 | V | ss_cold, 3sigma of 16 samples | 2.8942 | 3.1199 | met on the schematic |
| rising threshold after the trim procedure at 27 C, every value printed from 0 C to 85 C, every sample | at least 2.955, at most 3.045 | 2.9819 | V | ss_cold sample 2 | 2.9819 | 3.0082 | met on the schematic |
| rising less falling threshold at trim code 00000, mean and 3 sigma of mismatch | at least 0.07, at most 0.13 | 0.11074 | V | ff_hot, 3sigma of 16 samples | 0.10213 | 0.11074 | met on the schematic |
| supply current at 3.6 V, averaged over a settled transient window | at most 2 | 0.8854 | uA | tt | 0.8854 | 0.8854 | met on the schematic |
| highest output level while VDD rises from 1.2 V to 25 mV below the rising threshold, on a 1 ms ramp from 0 V to the corner supply | at most 0.2 | 1.4802e-07 | V | fs_hot | 5.4637e-08 | 1.4802e-07 | met on the schematic |
| from the midpoint of a 100 mV supply step centred on either threshold to the output crossing half supply, both directions printed | at most 50 | 37.777 | us | ss_cold | 24.288 | 37.777 | met on the schematic |
| magnitude of the model's rising threshold less the transistors' with the core extracted, model parameters taken at the same corner | at most 10 |  | mV |  |  |  | not measured |
| highest less lowest trimmed rising threshold over 0 C to 85 C | at most 15 | 15.433 | mV | ss_cold sample 2 | 0.72 | 15.433 | missed on the schematic (stretch) |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| highest output level after a 10 us fall from the corner supply (at least 3.6 V) to 1.2 V or 1.0 V, 30 us at the bottom and a 10 us rise to 2.5 V, under every rising threshold | at most 0.2 | 1.8271e-05 | V | fs_cold | 1.8143e-06 | 1.8271e-05 | met on the schematic |

## Figures by corner

Every value that the run judged, by corner. Mismatch rows give the range over their samples or the statistic.

| row | unit | tt | ss_cold | ff_hot | ss_cold_low | ff_hot_low | ss_lowres_cold | ff_highres_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vth_rise | V | 2.9095 to 3.0988 | 2.9271 to 3.1199 | 2.8942 to 3.0783 |  |  |  |  |  |  |  |  |
| vth_trimmed | V | 2.9869 to 3.007 | 2.9819 to 3.0065 | 2.9869 to 3.0082 |  |  |  |  |  |  |  |  |
| hysteresis | V | 0.10245 to 0.10998 | 0.10213 to 0.10923 | 0.10415 to 0.11074 |  |  |  |  |  |  |  |  |
| iq | uA | 0.8854 |  |  |  |  |  |  |  |  |  |  |
| lockout_hold | V | 7.0302e-08 | 1.0131e-07 | 8.4652e-08 | 6.2575e-08 | 5.4637e-08 | 1.0004e-07 | 8.4117e-08 | 6.1514e-08 | 7.5973e-08 | 1.2204e-07 | 1.4802e-07 |
| response | us | 29.476 to 33.246 | 34.054 to 37.777 | 24.389 to 30.075 | 34.054 to 37.777 | 24.288 to 30.075 | 26.201 to 30.528 | 31.904 to 37.643 | 29.901 to 32.702 | 28.523 to 33.355 | 29.59 to 34.654 | 27.961 to 35.777 |
| vth_drift | mV | 3.012 to 12.211 | 5.738 to 15.433 | 0.72 to 8.846 |  |  |  |  |  |  |  |  |
| function_typical |  | 0 |  |  |  |  |  |  |  |  |  |  |
| function |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| brownout_hold | V | 2.4966e-06 to 6.0493e-06 | 3.0153e-06 to 1.0501e-05 | 2.3212e-06 to 4.3191e-06 | 2.9962e-06 to 1.0523e-05 | 2.2921e-06 to 4.2986e-06 | 2.998e-06 to 1.0527e-05 | 2.3109e-06 to 4.3604e-06 | 1.8143e-06 to 3.5209e-06 | 2.2477e-06 to 3.9994e-06 | 3.4759e-06 to 1.8271e-05 | 3.6656e-06 to 1.0027e-05 |

## Verdict

```
SIGNOFF OPEN crossings (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
