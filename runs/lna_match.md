# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 6392f87 + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.1637 pF and L_match = 10.5054 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.18 | 36.69 | 33.91 |
| voltage gain (dB) | 7.41 | 7.18 | 7.60 |
| largest S11 in the band (dB) | -2.12 | -2.05 | -2.19 |
| least K | 1.213 | 1.158 | 1.275 |
| least B1 | 0.097 | 0.087 | 0.108 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.18 | 36.69 | 33.91 |
| voltage gain (dB) | 10.96 | 10.83 | 11.04 |
| largest S11 in the band (dB) | -11.47 | -11.31 | -11.48 |
| least K | 1.202 | 1.149 | 1.262 |
| least B1 | 0.085 | 0.075 | 0.096 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 9.78 | 9.40 | 10.16 |
| largest S11 in the band (dB) | -2.19 | -1.99 | -2.44 |
| least K | 1.081 | 1.038 | 1.130 |
| least B1 | 0.063 | 0.053 | 0.076 |
