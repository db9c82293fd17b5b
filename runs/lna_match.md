# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 7d4f096 + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.1529 pF and L_match = 10.5577 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 35.85 | 36.38 | 33.57 |
| voltage gain (dB) | 7.18 | 6.97 | 7.33 |
| largest S11 in the band (dB) | -2.20 | -2.12 | -2.27 |
| least K | 1.268 | 1.207 | 1.336 |
| least B1 | 0.097 | 0.087 | 0.108 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 35.85 | 36.38 | 33.57 |
| voltage gain (dB) | 10.59 | 10.49 | 10.64 |
| largest S11 in the band (dB) | -11.49 | -11.31 | -11.54 |
| least K | 1.258 | 1.199 | 1.324 |
| least B1 | 0.087 | 0.077 | 0.099 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 9.91 | 9.52 | 10.28 |
| largest S11 in the band (dB) | -2.27 | -2.06 | -2.53 |
| least K | 1.082 | 1.038 | 1.130 |
| least B1 | 0.064 | 0.053 | 0.078 |
