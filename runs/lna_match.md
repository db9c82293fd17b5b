# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 9fc52e7 + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.5321 pF and L_match = 10.4063 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.19 | 36.69 | 33.92 |
| voltage gain (dB) | 7.74 | 7.51 | 7.92 |
| largest S11 in the band (dB) | -2.21 | -2.14 | -2.28 |
| least K | 1.209 | 1.154 | 1.271 |
| least B1 | 0.095 | 0.085 | 0.107 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.19 | 36.69 | 33.92 |
| voltage gain (dB) | 11.09 | 11.00 | 11.14 |
| largest S11 in the band (dB) | -10.42 | -10.21 | -10.42 |
| least K | 1.197 | 1.145 | 1.257 |
| least B1 | 0.079 | 0.068 | 0.090 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 9.20 | 8.79 | 9.59 |
| largest S11 in the band (dB) | -1.80 | -1.64 | -2.01 |
| least K | 1.081 | 1.038 | 1.130 |
| least B1 | 0.054 | 0.043 | 0.067 |
