# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 114e2da + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.3789 pF and L_match = 10.4742 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 35.85 | 36.38 | 33.57 |
| voltage gain (dB) | 6.98 | 6.78 | 7.12 |
| largest S11 in the band (dB) | -2.34 | -2.26 | -2.40 |
| least K | 1.191 | 1.136 | 1.255 |
| least B1 | 0.093 | 0.083 | 0.105 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 35.85 | 36.38 | 33.57 |
| voltage gain (dB) | 10.18 | 10.10 | 10.21 |
| largest S11 in the band (dB) | -10.52 | -10.26 | -10.80 |
| least K | 1.184 | 1.130 | 1.246 |
| least B1 | 0.078 | 0.067 | 0.090 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 9.51 | 9.11 | 9.90 |
| largest S11 in the band (dB) | -1.99 | -1.80 | -2.22 |
| least K | 1.082 | 1.038 | 1.130 |
| least B1 | 0.057 | 0.047 | 0.071 |
