# Mixer sizing

Made by `make size` on d0e095a, reading the device tables in build/tables (ihp-sg13g2 models sha256:ca13189e09bc84d6).

## Method

The model samples one LO cycle at 64 phases. Each switch is looked up at its own VGS, VDS and VSB against its own source on the LO, and the replica likewise with its gate and drain at VB, reversed where its VDS turns negative. VB is the level where the replica's cycle-average current equals IBIAS, and the IF level is where the load's drop equals that of the two switches on the node. The gain is the fundamental of gm times the IF node impedance at the IF, the IF pole comes from RL, the switches' output conductance and the node capacitance (cif, the drains' Cdd, twice the IF capacitor and half the loads' substrate capacitance), and the LO drive from the charge of the LO terminal's capacitance over a cycle. The LO is on the shared middle diffusion of each unit, so that terminal carries the tables' drain junction at the LO's own voltage in place of the source junction. To that each LO pin adds 7 fF of wiring, read off the RC extraction of the drawn quad, so the LO drive target holds on the extracted block.

The candidate grid has 7,451,136 points: quad L, LO amplitude (the LO trough at 0 V), switch layout, replica fingers, IBIAS at 27 C, fixed or PTAT bias, RL and load width. The IF capacitor of each candidate is the largest that keeps the IF pole at 1.05 times the bandwidth target at its worst corner. 0 candidates meet every target, and the one whose smallest margin is largest is chosen.

## Trends

![gain against RL and LO amplitude](mixer_sizing_trends.png)

The left chart is the thesis's Figure 5.7 on SG13G2 at tt: at a fixed VB the gain optimum in RL falls as the switch width grows, because a wider switch draws more current and the load's drop eats the headroom sooner. Optima: 8 um at 1205 kOhm, 16 um at 621 kOhm, 32 um at 292 kOhm. The right chart is its Figure 5.9: with the average gm held, the gain rises with LO amplitude and flattens above about four thermal voltages, where the switching is nearly complete.

![candidates](mixer_sizing_candidates.png)

## Chosen point

| quantity | value |
|---|---|
| quad L | 0.5 um |
| switch | 4 units of 2 fingers of 2 um (16 um) |
| replica | 1 unit of 2 fingers a side |
| load | 47.97 kOhm nominal, 4 segments of 1 by 46.405 um |
| IF capacitor | none |
| LO | 0.065 V common mode, 0.065 V amplitude |
| IBIAS | 0.2446 uA at 27 C and tt, proportional to absolute temperature over the reference rppd |
| coupling | 64 by 16 um a side |
| decoupling | 8 um side |
| slowest VB time constant | 511.2 ns, settling 3100 ns |

## Attempts

The study's choice: the targets cannot all be met, so the point of least offset over the three laws that meets the hard targets, with the LO drive and the RF pin 5% under theirs, is chosen.

| attempt | outcome | offset (mV) | feedthrough (dBc) | LO line (uW) | gain at tt (dB) | worst gain (dB) |
|---|---|---|---|---|---|---|
| least offset, fixed | found | 4.89 | -42.9 | 26.3 | 7.71 | 5.12 |
| least offset, proportional to absolute temperature | found | 4.27 | -43.6 | 25.9 | 6.63 | 5.13 |
| least offset, proportional to absolute temperature over the reference rppd | found | 4.10 | -43.3 | 25.8 | 6.28 | 5.15 |
| every target | refused: no candidate meets every target at once; the closest misses bandwidth_mhz, lo_line_uw, offset_mv, feedthrough_dbc | | | | | |

## Levers

Least offset as each lever of the plan is added to the first sizing's grid, with the hard targets and the LO line target held throughout.

| grid and targets | offset (mV) | LO line (uW) | gain at tt (dB) | worst gain (dB) | switch | coupling width (um) |
|---|---|---|---|---|---|---|
| first grid: PTAT, 16 by 16 um coupling, 16 and 32 um switches, 6 dB gain target | 5.33 | 26.4 | 7.69 | 6.06 | 4 x 2 at L = 0.5 | 16 |
| T/R law in place of PTAT | 5.09 | 26.4 | 7.25 | 6.08 | 4 x 2 at L = 0.5 | 16 |
| coupling capacitors up to 64 by 16 um | 4.54 | 26.1 | 7.14 | 6.01 | 4 x 2 at L = 0.5 | 64 |
| gain target 5.12 dB from the extraction loss | 4.10 | 25.8 | 6.28 | 5.15 | 4 x 2 at L = 0.5 | 64 |
| switches of 6 and 8 units of 2 fingers (24 and 32 um) | 4.10 | 25.8 | 6.28 | 5.15 | 4 x 2 at L = 0.5 | 64 |

## Figures at the sizing corners

| corner | gain (dB) | bandwidth (MHz) | IDD (uA) | LO drive, devices (uW) | LO drive with wiring (uW) | VB (V) | IF level (V) |
|---|---|---|---|---|---|---|---|
| tt | 6.28 | 15.2 | 4.73 | 20.2 | 25.5 | 0.220 | 1.092 |
| ss_hot | 5.71 | 13.9 | 5.04 | 20.5 | 25.8 | 0.217 | 1.073 |
| ff_cold | 6.81 | 16.8 | 4.09 | 20.1 | 25.4 | 0.230 | 1.117 |
| ss_cold | 6.65 | 13.8 | 3.12 | 19.9 | 25.3 | 0.323 | 1.123 |
| ff_hot | 6.08 | 17.0 | 6.83 | 20.7 | 26.1 | 0.128 | 1.058 |
| ss_hot_low_r | 5.38 | 16.8 | 6.05 | 20.7 | 26.1 | 0.224 | 1.075 |
| ff_cold_high_r | 7.12 | 13.9 | 3.42 | 19.9 | 25.2 | 0.225 | 1.115 |
| ff_hot_1v08 | 5.55 | 17.0 | 6.45 | 18.7 | 23.5 | 0.128 | 0.946 |
| tt_1v08 | 5.71 | 15.3 | 4.45 | 18.1 | 23.0 | 0.220 | 0.979 |
| ss_hot_1v08 | 5.15 | 13.9 | 4.74 | 18.4 | 23.2 | 0.217 | 0.961 |
| ff_cold_1v08 | 6.25 | 16.8 | 3.85 | 18.1 | 22.9 | 0.230 | 1.002 |
| tt_1v32 | 6.77 | 15.2 | 4.99 | 22.2 | 28.1 | 0.220 | 1.206 |
| ss_hot_1v32 | 6.22 | 13.9 | 5.32 | 22.5 | 28.4 | 0.217 | 1.185 |
| ff_cold_1v32 | 7.21 | 16.8 | 4.28 | 22.1 | 28.0 | 0.230 | 1.233 |

## Targets

| target | limit | model | corner | margin (dB) |
|---|---|---|---|---|
| gain_db | 5.12 | 5.15 | ss_hot_1v08 | 0.03 |
| bandwidth_mhz | 13 | 13.82 | ss_cold | 0.53 |
| supply_ua | 10 | 6.83 | ff_hot | 3.31 |
| lo_drive_uw | 40 | 28.38 | ss_hot_1v32 | 1.49 |
| lo_line_uw | 28 | 25.80 | ss_hot | 0.35 |
| rf_pin_ff | 100 | 51.21 | ff_hot_1v08 | 5.81 |
| offset_mv | 3.9 | 4.10 | tt | -0.43 |
| feedthrough_dbc | -46 | -43.27 | tt | -2.73 |

## Offset estimate at tt

| term | sigma (mV) |
|---|---|
| length | 0.122 |
| loads | 0.191 |
| mobility | 0.180 |
| threshold | 4.086 |
| width | 0.051 |
| total | 4.096 |

## Cost

| item | value |
|---|---|
| ngspice runs of the study (passives) | 5 |
| table operating points looked up | 26,596,733 |
| time of the study | 446.7 s |
| candidates times sizing corners | 104,315,904 |
| one schematic conversion transient, mean of the sample | 29.6 s over 2 runs |
| brute-force transient sweep of the same grid, scaled | 3.09e+09 s of one core (98 core-years) |
| ratio of brute force to the study | 6.91e+06 |
