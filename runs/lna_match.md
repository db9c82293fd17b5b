# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 1fb3460 + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.4908 pF and L_match = 10.5959 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.27 | 36.77 | 34.00 |
| voltage gain (dB) | 8.36 | 8.15 | 8.53 |
| largest S11 in the band (dB) | -2.52 | -2.44 | -2.59 |
| least K | 1.206 | 1.151 | 1.268 |
| least B1 | 0.091 | 0.081 | 0.102 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.27 | 36.77 | 34.00 |
| voltage gain (dB) | 11.25 | 11.16 | 11.30 |
| largest S11 in the band (dB) | -10.48 | -10.21 | -10.49 |
| least K | 1.193 | 1.140 | 1.253 |
| least B1 | 0.079 | 0.069 | 0.090 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 9.69 | 9.31 | 10.07 |
| largest S11 in the band (dB) | -2.06 | -1.87 | -2.30 |
| least K | 1.082 | 1.038 | 1.131 |
| least B1 | 0.057 | 0.044 | 0.074 |
