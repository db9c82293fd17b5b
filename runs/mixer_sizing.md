# Mixer sizing

Made by `make size` on b0df2b3, reading the device tables in build/tables (ihp-sg13g2 models sha256:ca13189e09bc84d6).

## Method

The model samples one LO cycle at 64 phases. Each switch is looked up at its own VGS, VDS and VSB against its own source on the LO, and the replica likewise with its gate and drain at VB, reversed where its VDS turns negative. VB is the level where the replica's cycle-average current equals IBIAS, and the IF level is where the load's drop equals that of the two switches on the node. The gain is the fundamental of gm times the IF node impedance at the IF, the IF pole comes from RL, the switches' output conductance and the node capacitance (cif, the drains' Cdd, twice the IF capacitor and half the loads' substrate capacitance), and the LO drive from the charge of the LO terminal's capacitance over a cycle. The LO is on the shared middle diffusion of each unit, so that terminal carries the tables' drain junction at the LO's own voltage in place of the source junction. To that each LO pin adds 7 fF of wiring, read off the RC extraction of the drawn quad, so the LO drive target holds on the extracted block.

The candidate grid has 779,520 points: quad L, LO amplitude (the LO trough at 0 V), switch layout, replica fingers, IBIAS at 27 C, fixed or PTAT bias, RL and load width. The IF capacitor of each candidate is the largest that keeps the IF pole at 1.05 times the bandwidth target at its worst corner. 0 candidates meet every target, and the one whose smallest margin is largest is chosen.

## Trends

![gain against RL and LO amplitude](mixer_sizing_trends.png)

The left chart is the thesis's Figure 5.7 on SG13G2 at tt: at a fixed VB the gain optimum in RL falls as the switch width grows, because a wider switch draws more current and the load's drop eats the headroom sooner. Optima: 8 um at 400 kOhm, 16 um at 400 kOhm, 32 um at 221 kOhm. The right chart is its Figure 5.9: with the average gm held, the gain rises with LO amplitude and flattens above about four thermal voltages, where the switching is nearly complete.

![candidates](mixer_sizing_candidates.png)

## Chosen point

| quantity | value |
|---|---|
| quad L | 0.5 um |
| switch | 4 units of 2 fingers of 2 um (16 um) |
| replica | 1 unit of 2 fingers a side |
| load | 43.71 kOhm nominal, 6 segments of 2 by 56.105 um |
| IF capacitor | none |
| LO | 0.08 V common mode, 0.08 V amplitude |
| IBIAS | 0.3536 uA at 27 C, proportional to absolute temperature |
| coupling and decoupling | 16 and 8 um side |
| slowest VB time constant | 91.5 ns, settling 550 ns |

## Attempts

The study's choice: the targets cannot all be met, so the point of least offset that meets the gain, bandwidth and current targets and the LO drive target with 7 fF of wiring on each LO pin and 5% to spare is chosen.

| attempt | outcome | offset (mV) | feedthrough (dBc) | LO drive, devices (uW) | LO drive with wiring (uW) | gain (dB) |
|---|---|---|---|---|---|---|
| every target | refused: no candidate meets every target at once; the closest misses gain_db, bandwidth_mhz, lo_drive_uw, offset_mv, feedthrough_dbc | | | | | |
| least offset, LO drive of the devices alone | found | 4.39 | -42.5 | 38.0 | 48.0 | 6.11 |
| least offset, LO drive with the wiring | found | 4.87 | -42.5 | 28.4 | 35.6 | 6.03 |

## Figures at the sizing corners

| corner | gain (dB) | bandwidth (MHz) | IDD (uA) | LO drive, devices (uW) | LO drive with wiring (uW) | VB (V) | IF level (V) |
|---|---|---|---|---|---|---|---|
| tt | 7.57 | 15.3 | 6.53 | 25.2 | 31.8 | 0.236 | 1.065 |
| ss_hot | 7.66 | 14.0 | 7.49 | 25.8 | 32.4 | 0.239 | 1.028 |
| ff_cold | 7.26 | 16.7 | 5.18 | 24.9 | 31.5 | 0.240 | 1.104 |
| ss_cold | 8.55 | 13.9 | 4.69 | 24.9 | 31.5 | 0.337 | 1.095 |
| ff_hot | 6.58 | 16.9 | 8.50 | 25.8 | 32.4 | 0.143 | 1.039 |
| ss_hot_low_r | 6.03 | 16.7 | 7.61 | 25.8 | 32.4 | 0.239 | 1.057 |
| ff_cold_high_r | 8.98 | 13.9 | 5.12 | 24.9 | 31.5 | 0.240 | 1.085 |
| tt_1v08 | 7.01 | 15.3 | 6.14 | 22.7 | 28.6 | 0.236 | 0.953 |
| ss_hot_1v08 | 7.10 | 14.1 | 7.05 | 23.2 | 29.2 | 0.239 | 0.919 |
| ff_cold_1v08 | 6.70 | 16.7 | 4.87 | 22.4 | 28.3 | 0.240 | 0.990 |
| tt_1v32 | 8.08 | 15.2 | 6.90 | 27.7 | 35.0 | 0.236 | 1.177 |
| ss_hot_1v32 | 8.17 | 14.0 | 7.92 | 28.4 | 35.6 | 0.239 | 1.138 |
| ff_cold_1v32 | 7.72 | 16.7 | 5.44 | 27.4 | 34.6 | 0.240 | 1.219 |

## Targets

| target | limit | model | corner | margin (dB) |
|---|---|---|---|---|
| gain_db | 6 | 6.03 | ss_hot_low_r | 0.03 |
| bandwidth_mhz | 13 | 13.85 | ss_cold | 0.55 |
| supply_ua | 10 | 8.50 | ff_hot | 1.41 |
| lo_drive_uw | 40 | 35.64 | ss_hot_1v32 | 0.50 |
| offset_mv | 4 | 4.87 | tt | -1.71 |
| feedthrough_dbc | -46 | -42.46 | tt | -3.54 |

## Offset estimate at tt

| term | sigma (mV) |
|---|---|
| length | 0.141 |
| loads | 0.114 |
| mobility | 0.222 |
| threshold | 4.861 |
| width | 0.063 |
| total | 4.870 |

## Cost

| item | value |
|---|---|
| ngspice runs of the study (passives) | 5 |
| table operating points looked up | 37,674,391 |
| time of the study | 83.3 s |
| candidates times sizing corners | 10,133,760 |
| one schematic conversion transient, mean of the sample | 9.9 s over 2 runs |
| brute-force transient sweep of the same grid, scaled | 1e+08 s of one core (3 core-years) |
| ratio of brute force to the study | 1.2e+06 |
