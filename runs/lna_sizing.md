# LNA sizing

Made by `make size BLOCK=lna` on 885086d, reading the device tables in build/tables and running ngspice on the block's netlist.

## Method

Both transconductors carry the core current, about 32 uA of the 37.5 uA supply target, the rest going to the two reference branches. For each L and inversion coefficient the tables at ss and 85 C, where the gain is decided, give the number of 2 um fingers, gm/ID and fT at VDS = 0.6 V. Every pair of NMOS and PMOS candidates is built as the whole block, bias included, and taken with each feedback and damping resistor. ngspice gives the block's two-port from 0.1 to 10 GHz with cload on OUT at the three corners, and the off-chip network is cascaded with it in numpy. The network is first solved for a match at f_rf at tt from the block's input impedance, then moved within 20 % in C and 15 % in L for the most gain at the worst corner with S11 held over the band.

A candidate is feasible when its least K is at least 1.05, its least B1 at least 0.02, its largest S11 at most -10.2 dB and its supply current at most 40.0 uA at every corner. The eight feasible candidates with the most gain get a noise figure from .noise at every corner, and the chosen one has the least worst-corner noise figure among those with at least 14.5 dB of gain at every corner, or the most gain if none has it.

Of 54 candidates, 9 are feasible.

## Bias

A beta multiplier sets the current: MB1 and eight units of MB2 in weak inversion with RS under MB2, mirrored by MB3 and MB4, and the core PMOS mirrors MB4 through RB. MP's source sits on 4 kOhm (RSP, bypassed by CSP) and MB3 and MB4 on the same drop, so the mirror's threshold mismatch moves the current about half as much as without it. A narrow, undegenerated mirror gave a 16 % current sigma over 20 samples. Two NMOS diodes from VBP to NB start the loop and are off once it runs. The reference rppd is 46.3 kOhm nominal, set for 37.5 uA at the worst corner.

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 37.00 | 37.45 | 34.75 |

## Best candidates

| NMOS L, IC, fingers | PMOS IC, fingers | RF (kOhm) | RD (kOhm) | worst gain (dB) | worst S11 (dB) | least K | worst NF (dB) |
|---|---|---|---|---|---|---|---|
| 0.13 um, 0.35, 9 | 0.25, 18 | 7.5 | 4 | 12.57 | -10.23 | 1.054 | 5.11 |
| 0.13 um, 0.35, 9 | 0.25, 18 | 6.5 | 5 | 12.31 | -10.58 | 1.108 | 5.38 |
| 0.13 um, 0.35, 9 | 0.25, 18 | 6.5 | 4 | 12.26 | -10.58 | 1.155 | 5.43 |
| 0.13 um, 0.25, 12 | 0.4, 11 | 6.5 | 5 | 12.20 | -10.36 | 1.219 | 5.59 |
| 0.13 um, 0.25, 12 | 0.25, 18 | 6.5 | 4 | 12.16 | -10.78 | 1.084 | 5.26 |
| 0.13 um, 0.25, 12 | 0.4, 11 | 6.5 | 4 | 12.15 | -10.36 | 1.276 | 5.64 |
| 0.13 um, 0.15, 20 | 0.4, 11 | 6.5 | 4 | 11.63 | -10.69 | 1.091 | 5.31 |
| 0.13 um, 0.15, 20 | 0.6, 8 | 6.5 | 5 | 11.40 | -10.38 | 1.138 | 5.54 |
| 0.13 um, 0.15, 20 | 0.6, 8 | 6.5 | 4 | 11.35 | -10.37 | 1.188 | not run |

Held to the rows' own limits (K at least 1, B1 at least 0, S11 at most -10 dB) in place of the margins, the most gain at the worst corner is 12.62 dB (NMOS IC 0.35, PMOS IC 0.25, RF 7.5 kOhm, RD 5 kOhm).

## Chosen point

| part | value |
|---|---|
| MN | 9 fingers of 2 um, L 0.13 um, IC 0.35, gm/ID 19.6 /V, fT 5.5 GHz at ss, 85 C |
| MP | 18 fingers of 2 um, L 0.13 um, IC 0.25, gm/ID 19.4 /V, fT 2.7 GHz at ss, 85 C |
| RF | 7.5 kOhm nominal |
| RD and CD | 4 kOhm nominal, 24 by 24 um |
| CG | 36 by 36 um |
| Cmatch2 | 30 by 30 um, in series from RFIN to the gate |
| off-chip C | 1.893 pF |
| off-chip L | 12.503 nH |

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 36.87 | 37.33 | 34.62 |
| voltage gain (dB) | 12.65 | 12.57 | 12.68 |
| largest S11 in the band (dB) | -11.44 | -10.23 | -12.68 |
| least K | 1.099 | 1.054 | 1.149 |
| least B1 | 0.075 | 0.066 | 0.086 |
| noise figure (dB) | 4.74 | 5.11 | 4.20 |

## At 30 uA

The review's finding 9 gave the LNA 40 uA because the gain row did not close at 30 uA. The chosen devices and passives with the reference set for 29 uA at the worst corner, and the network matched again, give:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current (uA) | 28.75 | 28.95 | 27.25 |
| voltage gain (dB) | 11.23 | 11.10 | 11.33 |
| largest S11 in the band (dB) | -10.27 | -10.42 | -9.85 |
| least K | 1.240 | 1.191 | 1.292 |
| least B1 | 0.093 | 0.083 | 0.104 |
| noise figure (dB) | 5.21 | 5.62 | 4.63 |
