# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 653f012 from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.1033 pF and L_match = 10.7549 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_1v08 | ss_hot_low_r | ff_cold_high_r |
|---|---|---|---|---|---|---|---|
| supply current (uA) | 36.27 | 36.77 | 34.00 | 23.43 | 49.82 | 45.24 | 27.81 |
| voltage gain (dB) | 8.36 | 8.15 | 8.53 | 7.42 | 9.05 | 9.01 | 7.70 |
| largest S11 in the band (dB) | -2.52 | -2.44 | -2.59 | -2.34 | -2.67 | -2.73 | -2.32 |
| least K | 1.206 | 1.151 | 1.268 | 1.200 | 1.233 | 1.252 | 1.166 |
| least B1 | 0.091 | 0.081 | 0.102 | 0.082 | 0.103 | 0.101 | 0.083 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_1v08 | ss_hot_low_r | ff_cold_high_r |
|---|---|---|---|---|---|---|---|
| supply current (uA) | 36.27 | 36.77 | 34.00 | 23.43 | 49.82 | 45.24 | 27.81 |
| voltage gain (dB) | 11.28 | 11.15 | 11.36 | 10.54 | 11.79 | 11.69 | 10.85 |
| largest S11 in the band (dB) | -11.62 | -11.51 | -11.56 | -10.88 | -12.02 | -11.76 | -10.34 |
| least K | 1.194 | 1.142 | 1.254 | 1.191 | 1.219 | 1.237 | 1.157 |
| least B1 | 0.085 | 0.075 | 0.096 | 0.076 | 0.096 | 0.096 | 0.075 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_1v08 | ss_hot_low_r | ff_cold_high_r |
|---|---|---|---|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 | 23.78 | 50.76 | 46.07 | 28.23 |
| voltage gain (dB) | 10.37 | 10.01 | 10.72 | 9.44 | 11.09 | 10.74 | 10.07 |
| largest S11 in the band (dB) | -2.62 | -2.37 | -2.92 | -2.40 | -2.88 | -2.63 | -2.65 |
| least K | 1.083 | 1.039 | 1.132 | 1.080 | 1.101 | 1.131 | 1.041 |
| least B1 | 0.070 | 0.057 | 0.087 | 0.062 | 0.082 | 0.080 | 0.063 |
