# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 3b3d042 + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.1540 pF and L_match = 10.5266 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.11 | 36.62 | 33.84 |
| voltage gain (dB) | 7.39 | 7.16 | 7.57 |
| largest S11 in the band (dB) | -2.16 | -2.08 | -2.23 |
| least K | 1.233 | 1.176 | 1.296 |
| least B1 | 0.098 | 0.087 | 0.109 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.11 | 36.62 | 33.84 |
| voltage gain (dB) | 10.87 | 10.75 | 10.95 |
| largest S11 in the band (dB) | -11.50 | -11.34 | -11.53 |
| least K | 1.223 | 1.168 | 1.285 |
| least B1 | 0.086 | 0.076 | 0.097 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 9.84 | 9.45 | 10.21 |
| largest S11 in the band (dB) | -2.23 | -2.02 | -2.48 |
| least K | 1.082 | 1.038 | 1.130 |
| least B1 | 0.064 | 0.053 | 0.077 |
