# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 114e2da + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.2476 pF and L_match = 9.7697 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_1v08 | ss_hot_low_r | ff_cold_high_r |
|---|---|---|---|---|---|---|---|
| supply current (uA) | 35.88 | 36.41 | 33.61 | 23.21 | 49.22 | 44.71 | 27.54 |
| voltage gain (dB) | 4.64 | 4.36 | 4.89 | 3.68 | 5.39 | 5.31 | 4.00 |
| largest S11 in the band (dB) | -1.36 | -1.31 | -1.42 | -1.27 | -1.46 | -1.46 | -1.27 |
| least K | 1.209 | 1.153 | 1.273 | 1.205 | 1.235 | 1.248 | 1.175 |
| least B1 | 0.093 | 0.083 | 0.104 | 0.084 | 0.104 | 0.103 | 0.085 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_1v08 | ss_hot_low_r | ff_cold_high_r |
|---|---|---|---|---|---|---|---|
| supply current (uA) | 35.88 | 36.41 | 33.61 | 23.21 | 49.22 | 44.71 | 27.54 |
| voltage gain (dB) | 10.04 | 9.91 | 10.13 | 9.36 | 10.53 | 10.42 | 9.65 |
| largest S11 in the band (dB) | -11.42 | -11.15 | -11.47 | -10.60 | -11.28 | -10.53 | -10.21 |
| least K | 1.197 | 1.145 | 1.258 | 1.196 | 1.220 | 1.233 | 1.167 |
| least B1 | 0.086 | 0.075 | 0.097 | 0.078 | 0.097 | 0.096 | 0.076 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_1v08 | ss_hot_low_r | ff_cold_high_r |
|---|---|---|---|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 | 23.78 | 50.76 | 46.07 | 28.23 |
| voltage gain (dB) | 8.06 | 7.63 | 8.49 | 7.03 | 8.89 | 8.51 | 7.68 |
| largest S11 in the band (dB) | -1.41 | -1.29 | -1.57 | -1.29 | -1.56 | -1.44 | -1.40 |
| least K | 1.072 | 1.030 | 1.120 | 1.071 | 1.089 | 1.119 | 1.033 |
| least B1 | 0.066 | 0.052 | 0.082 | 0.059 | 0.079 | 0.076 | 0.061 |
