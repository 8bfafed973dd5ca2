# Sweeps

These are the sweeps that are too long for CI, from `make sweeps` on 05a28b1 (with README and doc/ edits not yet committed, circuits and benches as committed), with the core extracted. Every figure below is read from that run's folders by scripts/sweeps_table.py, which writes this page.

## Threshold against temperature at tt

No mismatch, at code 00000 and at the code that trims the transistors at 27 C. The model takes its parameters at tt's own temperature.

| temp (C) | rise 00000 transistors (V) | fall 00000 transistors (V) | rise 00000 model (V) | fall 00000 model (V) |
|---|---|---|---|---|
| 0 | 2.9942 | 2.9013 | 2.9930 | 2.9013 |
| 5 | 2.9943 | 2.9013 | 2.9926 | 2.9010 |
| 10 | 2.9938 | 2.9015 | 2.9918 | 2.9006 |
| 15 | 2.9935 | 2.9010 | 2.9917 | 2.9002 |
| 20 | 2.9931 | 2.9006 | 2.9912 | 2.8997 |
| 25 | 2.9927 | 2.8996 | 2.9908 | 2.8991 |
| 27 | 2.9926 | 2.8995 | 2.9906 | 2.8990 |
| 30 | 2.9923 | 2.8993 | 2.9903 | 2.8990 |
| 35 | 2.9918 | 2.8988 | 2.9899 | 2.8982 |
| 40 | 2.9912 | 2.8986 | 2.9895 | 2.8978 |
| 45 | 2.9908 | 2.8976 | 2.9886 | 2.8974 |
| 50 | 2.9903 | 2.8975 | 2.9886 | 2.8969 |
| 55 | 2.9898 | 2.8974 | 2.9881 | 2.8966 |
| 60 | 2.9895 | 2.8967 | 2.9876 | 2.8962 |
| 65 | 2.9888 | 2.8960 | 2.9872 | 2.8958 |
| 70 | 2.9883 | 2.8957 | 2.9867 | 2.8954 |
| 75 | 2.9878 | 2.8954 | 2.9863 | 2.8950 |
| 80 | 2.9873 | 2.8947 | 2.9859 | 2.8946 |
| 85 | 2.9869 | 2.8946 | 2.9854 | 2.8939 |

- Code 00000, transistors: the rising threshold spans 7.34 mV over 0 to 85 C.
- Code 00000, model: the rising threshold spans 7.65 mV over 0 to 85 C.

## Threshold against temperature at ss_cold

No mismatch, at code 00000 and at the code that trims the transistors at 27 C. The model takes its parameters at ss_cold's own temperature.

| temp (C) | rise 00000 transistors (V) | fall 00000 transistors (V) | rise 00000 model (V) | fall 00000 model (V) |
|---|---|---|---|---|
| 0 | 3.0088 | 2.9182 | 3.0097 | 2.9178 |
| 5 | 3.0109 | 2.9174 | 3.0091 | 2.9172 |
| 10 | 3.0102 | 2.9168 | 3.0085 | 2.9166 |
| 15 | 3.0096 | 2.9162 | 3.0080 | 2.9161 |
| 20 | 3.0090 | 2.9161 | 3.0070 | 2.9156 |
| 25 | 3.0084 | 2.9147 | 3.0068 | 2.9149 |
| 27 | 3.0082 | 2.9147 | 3.0062 | 2.9148 |
| 30 | 3.0078 | 2.9144 | 3.0063 | 2.9146 |
| 35 | 3.0073 | 2.9138 | 3.0057 | 2.9138 |
| 40 | 3.0066 | 2.9136 | 3.0051 | 2.9133 |
| 45 | 3.0057 | 2.9125 | 3.0042 | 2.9128 |
| 50 | 3.0053 | 2.9119 | 3.0040 | 2.9122 |
| 55 | 3.0047 | 2.9113 | 3.0034 | 2.9116 |
| 60 | 3.0034 | 2.9110 | 3.0029 | 2.9111 |
| 65 | 3.0033 | 2.9096 | 3.0023 | 2.9105 |
| 70 | 3.0027 | 2.9097 | 3.0014 | 2.9100 |
| 75 | 3.0021 | 2.9090 | 3.0012 | 2.9096 |
| 80 | 3.0013 | 2.9078 | 3.0006 | 2.9089 |
| 85 | 3.0007 | 2.9074 | 3.0001 | 2.9083 |

- Code 00000, transistors: the rising threshold spans 10.16 mV over 0 to 85 C.
- Code 00000, model: the rising threshold spans 9.59 mV over 0 to 85 C.

## Threshold against temperature at ff_hot

No mismatch, at code 00000 and at the code that trims the transistors at 27 C. The model takes its parameters at ff_hot's own temperature.

| temp (C) | rise 00000 transistors (V) | fall 00000 transistors (V) | rise 00000 model (V) | fall 00000 model (V) | rise 00001 transistors (V) | fall 00001 transistors (V) | rise 00001 model (V) | fall 00001 model (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.9794 | 2.8869 | 2.9781 | 2.8873 | 2.9974 | 2.9056 | 2.9965 | 2.9057 |
| 5 | 2.9792 | 2.8871 | 2.9774 | 2.8868 | 2.9974 | 2.9054 | 2.9962 | 2.9053 |
| 10 | 2.9791 | 2.8866 | 2.9774 | 2.8864 | 2.9971 | 2.9046 | 2.9958 | 2.9050 |
| 15 | 2.9789 | 2.8862 | 2.9771 | 2.8860 | 2.9969 | 2.9046 | 2.9955 | 2.9047 |
| 20 | 2.9786 | 2.8867 | 2.9768 | 2.8857 | 2.9968 | 2.9047 | 2.9952 | 2.9047 |
| 25 | 2.9784 | 2.8856 | 2.9765 | 2.8854 | 2.9964 | 2.9043 | 2.9946 | 2.9041 |
| 27 | 2.9782 | 2.8864 | 2.9764 | 2.8855 | 2.9963 | 2.9042 | 2.9948 | 2.9039 |
| 30 | 2.9782 | 2.8863 | 2.9758 | 2.8852 | 2.9963 | 2.9041 | 2.9946 | 2.9038 |
| 35 | 2.9779 | 2.8860 | 2.9759 | 2.8848 | 2.9898 | 2.9043 | 2.9943 | 2.9035 |
| 40 | 2.9776 | 2.8848 | 2.9756 | 2.8845 | 2.9957 | 2.9040 | 2.9940 | 2.9032 |
| 45 | 2.9774 | 2.8853 | 2.9753 | 2.8844 | 2.9954 | 2.9031 | 2.9937 | 2.9029 |
| 50 | 2.9773 | 2.8848 | 2.9746 | 2.8839 | 2.9947 | 2.9034 | 2.9930 | 2.9028 |
| 55 | 2.9769 | 2.8845 | 2.9746 | 2.8836 | 2.9949 | 2.9025 | 2.9930 | 2.9022 |
| 60 | 2.9766 | 2.8842 | 2.9743 | 2.8833 | 2.9947 | 2.9024 | 2.9927 | 2.9020 |
| 65 | 2.9763 | 2.8845 | 2.9740 | 2.8831 | 2.9950 | 2.9028 | 2.9924 | 2.9017 |
| 70 | 2.9760 | 2.8839 | 2.9737 | 2.8827 | 2.9941 | 2.9022 | 2.9921 | 2.9016 |
| 75 | 2.9757 | 2.8837 | 2.9730 | 2.8824 | 2.9937 | 2.9016 | 2.9918 | 2.9011 |
| 80 | 2.9755 | 2.8832 | 2.9731 | 2.8820 | 2.9934 | 2.9018 | 2.9915 | 2.9009 |
| 85 | 2.9744 | 2.8832 | 2.9728 | 2.8818 | 2.9932 | 2.9014 | 2.9911 | 2.9004 |

- Code 00000, transistors: the rising threshold spans 4.96 mV over 0 to 85 C.
- Code 00000, model: the rising threshold spans 5.27 mV over 0 to 85 C.
- Code 00001, transistors: the rising threshold spans 7.63 mV over 0 to 85 C.
- Code 00001, model: the rising threshold spans 5.33 mV over 0 to 85 C.

## Rising threshold against code

At tt and 27 C with no mismatch.

| code | pins | transistors (V) | model (V) | model less transistors (mV) |
|---|---|---|---|---|
| -16 | 10000 | 2.6929 | 2.6883 | -4.62 |
| -15 | 10001 | 2.7118 | 2.7075 | -4.28 |
| -14 | 10010 | 2.7308 | 2.7268 | -4.07 |
| -13 | 10011 | 2.7496 | 2.7459 | -3.70 |
| -12 | 10100 | 2.7687 | 2.7650 | -3.65 |
| -11 | 10101 | 2.7874 | 2.7841 | -3.26 |
| -10 | 10110 | 2.8063 | 2.8031 | -3.16 |
| -9 | 10111 | 2.8249 | 2.8221 | -2.81 |
| -8 | 11000 | 2.8440 | 2.8410 | -2.95 |
| -7 | 11001 | 2.8626 | 2.8599 | -2.68 |
| -6 | 11010 | 2.8813 | 2.8787 | -2.53 |
| -5 | 11011 | 2.8997 | 2.8975 | -2.17 |
| -4 | 11100 | 2.9184 | 2.9162 | -2.23 |
| -3 | 11101 | 2.9368 | 2.9349 | -1.87 |
| -2 | 11110 | 2.9552 | 2.9535 | -1.69 |
| -1 | 11111 | 2.9735 | 2.9721 | -1.35 |
| 0 | 00000 | 2.9924 | 2.9906 | -1.75 |
| 1 | 00001 | 3.0106 | 3.0091 | -1.51 |
| 2 | 00010 | 3.0289 | 3.0276 | -1.33 |
| 3 | 00011 | 3.0470 | 3.0460 | -1.01 |
| 4 | 00100 | 3.0654 | 3.0643 | -1.09 |
| 5 | 00101 | 3.0833 | 3.0826 | -0.75 |
| 6 | 00110 | 3.1014 | 3.1008 | -0.61 |
| 7 | 00111 | 3.1193 | 3.1190 | -0.25 |
| 8 | 01000 | 3.1377 | 3.1371 | -0.54 |
| 9 | 01001 | 3.1555 | 3.1552 | -0.22 |
| 10 | 01010 | 3.1734 | 3.1733 | -0.07 |
| 11 | 01011 | 3.1911 | 3.1913 | +0.26 |
| 12 | 01100 | 3.2091 | 3.2092 | +0.17 |
| 13 | 01101 | 3.2266 | 3.2272 | +0.52 |
| 14 | 01110 | 3.2443 | 3.2450 | +0.67 |
| 15 | 01111 | 3.2618 | 3.2628 | +0.97 |

- Transistors: 2.6929 V to 3.2618 V, steps 17.51 to 19.04 mV (mean 18.35 mV), monotonic.

## Supply current and power-up

At tt, code 00000 (benches/supply.sp and benches/waves.sp).

- supply, supply_current_3v6_ua: 0.8855
- supply, supply_current_4v4_ua: 1.127
- waves, release_v: 3.114
- waves, dip_low_us: 142.7

## Longer mismatch run

benches/threshold.sp at code 00000 with twice the samples that CI takes. The trim procedure is not part of this run.

| corner | figure | samples | mean | sigma | lowest | highest | mean -/+ 3 sigma | outside the limit |
|---|---|---|---|---|---|---|---|---|
| tt | vth_rise (V) | 32 | 3.0031 | 27.13 mV | 2.9632 | 3.0613 | 2.9217 to 3.0845 | 0 |
| tt | vth_fall (V) | 32 | 2.9100 | 26.23 mV | 2.8715 | 2.9659 | 2.8313 to 2.9887 | no limit |
| tt | hysteresis (V) | 32 | 0.0931 | 1.05 mV | 0.0913 | 0.0954 | 0.0900 to 0.0963 | 0 |
| ss_cold | vth_rise (V) | 32 | 3.0222 | 27.59 mV | 2.9795 | 3.0826 | 2.9394 to 3.1049 | 0 |
| ss_cold | vth_fall (V) | 32 | 2.9310 | 30.13 mV | 2.8880 | 3.0069 | 2.8406 to 3.0214 | no limit |
| ss_cold | hysteresis (V) | 32 | 0.0912 | 13.20 mV | 0.0191 | 0.0966 | 0.0516 to 0.1308 | 1 |
| ff_hot | vth_rise (V) | 32 | 2.9855 | 26.78 mV | 2.9446 | 3.0422 | 2.9051 to 3.0658 | 0 |
| ff_hot | vth_fall (V) | 32 | 2.8930 | 25.82 mV | 2.8528 | 2.9477 | 2.8155 to 2.9705 | no limit |
| ff_hot | hysteresis (V) | 32 | 0.0925 | 1.09 mV | 0.0910 | 0.0953 | 0.0892 to 0.0957 | 0 |

Samples outside a limit of the specification:
- ss_cold_sample_26: hysteresis_v = 0.0191, outside 0.07 to 0.13

## Failures

No point or sample failed to run.
