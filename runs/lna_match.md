# LNA matching network on the extracted block

Made by `make match BLOCK=lna` on 6958e15 + uncommitted changes from the RC-extracted netlist that `signoff extract signoff/lna.toml lna` writes. The sizing's network was solved on the schematic, whose input the extraction loads with wiring capacitance, so the off-chip network is solved again on the extracted block's two-port with the sizing's cascade (match at f_rf at tt, then the most gain at the worst corner with the largest S11 in the band at or under -10.2 dB at every corner).

The matched network is C_match1 = 2.3083 pF and L_match = 9.7697 nH, against 1.8929 pF and 12.5033 nH from the sizing.

## Sizing's network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 35.88 | 36.41 | 33.61 |
| voltage gain (dB) | 4.64 | 4.36 | 4.89 |
| largest S11 in the band (dB) | -1.36 | -1.31 | -1.42 |
| least K | 1.209 | 1.153 | 1.273 |
| least B1 | 0.093 | 0.083 | 0.104 |

## Matched network on the extracted block

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 35.88 | 36.41 | 33.61 |
| voltage gain (dB) | 10.04 | 9.92 | 10.12 |
| largest S11 in the band (dB) | -11.25 | -10.77 | -11.70 |
| least K | 1.197 | 1.145 | 1.258 |
| least B1 | 0.084 | 0.074 | 0.096 |

## Matched network on the schematic

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 7.98 | 7.55 | 8.41 |
| largest S11 in the band (dB) | -1.38 | -1.25 | -1.53 |
| least K | 1.072 | 1.030 | 1.120 |
| least B1 | 0.065 | 0.051 | 0.081 |
