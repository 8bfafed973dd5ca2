# Crossings of the ranges

We ran `signoff run signoff/crossings.toml` (configuration crossings) on 2026-12-26, on commit 1eac466, with disloc_core extracted from its layout and every other block as a schematic. It adds eight corners at the crossings of the ranges to tt, ss_cold and ff_hot. Rows that name their corners run at those alone, and every other row runs at all eleven. The run is made outside CI by `make crossings`, and this page is written from it by scripts/crossings_table.py.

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
| rising threshold at trim code 00000, before trim, mean and 3 sigma of mismatch | at least 2.75, at most 3.25 |  | V |  |  |  | not measured |
| rising threshold after the trim procedure at 27 C, every value printed from 0 C to 85 C, every sample | at least 2.955, at most 3.045 | 2.9849 | V | ss_cold sample 7 | 2.9849 | 3.0128 | met on the schematic |
| rising less falling threshold at trim code 00000, mean and 3 sigma of mismatch | at least 0.07, at most 0.13 |  | V |  |  |  | not measured |
| supply current at 3.6 V, averaged over a settled transient window | at most 2 | 0.88604 | uA | tt | 0.88604 | 0.88604 | met on the schematic |
| highest output level while VDD rises from 1.2 V to 25 mV below the rising threshold, on a 1 ms ramp from 0 V to the corner supply | at most 0.2 | 1.4824e-07 | V | fs_hot | 5.4305e-08 | 1.4824e-07 | met on the schematic |
| from the midpoint of a 100 mV supply step centred on either threshold to the output crossing half supply, both directions printed | at most 50 | 35.814 | us | ff_highres_hot | 22.866 | 35.814 | met on the schematic |
| magnitude of the model's rising threshold less the transistors' with the core extracted, model parameters taken at the same corner | at most 10 | 7.985 | mV | fs_cold | 1.958 | 7.985 | met on the schematic |
| highest less lowest trimmed rising threshold over 0 C to 85 C | at most 15 | 19.447 | mV | ss_cold sample 8 | 0.36 | 19.447 | missed on the schematic (stretch) |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| wrong output states at the checkpoints of a supply cycle, plus output edges beyond the two expected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| highest output level after a 10 us fall to 1.2 V or 1.0 V, 30 us at the bottom and a 10 us rise to 2.5 V, under every rising threshold; falls start released from the corner supply (at least 3.6 V) and from 2.95 V, and in lockout from 2.6 V | at most 0.2 | 1.8226e-05 | V | fs_cold | 3.5445e-06 | 1.8226e-05 | met on the schematic |
| output edges other than one each way on 10 V/s ramps 50 mV past each threshold, with no ripple and with 50 mV peak to peak at 1, 10, 30 and 100 kHz | at most 0 | 4 |  | ss_lowres_cold | 0 | 4 | missed on the schematic |
| highest static supply current with the supply held 10, 5 and 2 mV above the falling threshold after a release, where a cell can rest for hours | at most 2 | 1.9139 | uA | fs_cold | 1.3946 | 1.9139 | met on the schematic |
| highest current into any one trim pin driven high through 1 kOhm from the supply, while the supply rises from 0 V to the corner supply in 100 ms | at most 1 | 0.085777 | uA | sf_cold | 5.073e-05 | 0.085777 | met on the schematic |

## Figures by corner

Every value that the run judged, by corner. Mismatch rows give the range over their samples or the statistic.

| row | unit | tt | ss_cold | ff_hot | ss_cold_low | ff_hot_low | ss_lowres_cold | ff_highres_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vth_trimmed | V | 2.9884 to 3.0128 | 2.9849 to 3.0112 | 2.9852 to 3.0067 |  |  |  |  |  |  |  |  |
| iq | uA | 0.88604 |  |  |  |  |  |  |  |  |  |  |
| lockout_hold | V | 7.0293e-08 | 1.0046e-07 | 8.4558e-08 | 6.2661e-08 | 5.4305e-08 | 1.0157e-07 | 8.4062e-08 | 6.1791e-08 | 7.5838e-08 | 1.1901e-07 | 1.4824e-07 |
| response | us | 28.417 to 31.543 | 32.764 to 35.283 | 22.866 to 28.794 | 32.764 to 35.283 | 22.866 to 28.794 | 25.752 to 28.652 | 29.757 to 35.814 | 29.763 to 31.598 | 27.474 to 31.541 | 28.264 to 32.442 | 25.76 to 32.886 |
| model_agreement | mV | 6.152 | 7.677 | 2.306 | 7.677 | 2.306 | 7.307 | 1.958 | 6.776 | 2.702 | 7.985 | 2.27 |
| vth_drift | mV | 3.412 to 16.377 | 6.284 to 19.447 | 0.36 to 12.564 |  |  |  |  |  |  |  |  |
| function_typical |  | 0 |  |  |  |  |  |  |  |  |  |  |
| function |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| brownout_hold | V | 6.0586e-06 | 1.0515e-05 | 4.358e-06 | 1.0515e-05 | 4.358e-06 | 1.0474e-05 | 4.3624e-06 | 3.5445e-06 | 4.0273e-06 | 1.8226e-05 | 1.0047e-05 |
| ripple_edges |  | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 0 | 0 |
| iq_above_falling | uA | 1.736 | 1.494 | 1.8678 | 1.494 | 1.8678 | 1.8255 | 1.6542 | 1.776 | 1.3946 | 1.9139 | 1.5818 |
| pin_current | uA | 0.00052963 | 0.082114 | 0.00038986 | 0.00059032 | 0.0003864 | 0.00037286 | 0.083244 | 0.085777 | 0.0005146 | 0.00026401 | 5.073e-05 |

## Verdict

```
SIGNOFF FAIL crossings (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
