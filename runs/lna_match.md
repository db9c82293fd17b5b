# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 783d9e8 + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.4885 pF and L_match = 10.5800 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.27 | 36.77 | 34.00 |
| voltage gain (dB) | 8.29 | 8.07 | 8.45 |
| largest S11 in the band (dB) | -2.50 | -2.42 | -2.57 |
| least K | 1.198 | 1.143 | 1.260 |
| least B1 | 0.091 | 0.081 | 0.102 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.27 | 36.77 | 34.00 |
| voltage gain (dB) | 11.21 | 11.11 | 11.26 |
| largest S11 in the band (dB) | -10.50 | -10.24 | -10.51 |
| least K | 1.186 | 1.133 | 1.245 |
| least B1 | 0.078 | 0.068 | 0.090 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 9.66 | 9.27 | 10.04 |
| largest S11 in the band (dB) | -2.05 | -1.85 | -2.28 |
| least K | 1.082 | 1.038 | 1.131 |
| least B1 | 0.057 | 0.044 | 0.074 |
