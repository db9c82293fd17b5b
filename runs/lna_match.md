# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 6ffe392 + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.4867 pF and L_match = 10.6040 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.18 | 36.69 | 33.91 |
| voltage gain (dB) | 8.28 | 8.07 | 8.44 |
| largest S11 in the band (dB) | -2.54 | -2.46 | -2.61 |
| least K | 1.206 | 1.150 | 1.269 |
| least B1 | 0.091 | 0.081 | 0.102 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.18 | 36.69 | 33.91 |
| voltage gain (dB) | 11.15 | 11.06 | 11.19 |
| largest S11 in the band (dB) | -10.49 | -10.23 | -10.51 |
| least K | 1.194 | 1.141 | 1.254 |
| least B1 | 0.079 | 0.068 | 0.090 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 9.72 | 9.33 | 10.09 |
| largest S11 in the band (dB) | -2.08 | -1.88 | -2.32 |
| least K | 1.082 | 1.039 | 1.131 |
| least B1 | 0.057 | 0.045 | 0.075 |
