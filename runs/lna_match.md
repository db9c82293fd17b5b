# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on c30101f + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.5413 pF and L_match = 10.3927 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.09 | 36.60 | 33.82 |
| voltage gain (dB) | 7.33 | 7.10 | 7.50 |
| largest S11 in the band (dB) | -2.19 | -2.11 | -2.26 |
| least K | 1.248 | 1.191 | 1.313 |
| least B1 | 0.097 | 0.087 | 0.108 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.09 | 36.60 | 33.82 |
| voltage gain (dB) | 10.72 | 10.64 | 10.76 |
| largest S11 in the band (dB) | -10.39 | -10.22 | -10.43 |
| least K | 1.238 | 1.183 | 1.301 |
| least B1 | 0.082 | 0.071 | 0.093 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 9.15 | 8.75 | 9.55 |
| largest S11 in the band (dB) | -1.78 | -1.62 | -1.99 |
| least K | 1.081 | 1.037 | 1.130 |
| least B1 | 0.053 | 0.043 | 0.067 |
