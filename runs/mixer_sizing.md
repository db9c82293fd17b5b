# Mixer sizing

Made by `make size` on 4cadad3 + uncommitted changes, reading the device tables in build/tables (ihp-sg13g2 models sha256:ca13189e09bc84d6).

## Method

The model samples one LO cycle at 64 phases. Each switch is looked up at its own VGS, VDS and VSB against its own source on the LO, and the replica likewise with its gate and drain at VB, reversed where its VDS turns negative. VB is the level where the replica's cycle-average current equals IBIAS, and the IF level is where the load's drop equals that of the two switches on the node. The gain is the fundamental of gm times the IF node impedance at the IF, the IF pole comes from RL, the switches' output conductance and the node capacitance (cif, the drains' Cdd, twice the IF capacitor and half the loads' substrate capacitance), and the LO drive from the charge of the LO terminal's capacitance over a cycle. The LO is on the shared middle diffusion of each unit, so that terminal carries the tables' drain junction at the LO's own voltage in place of the source junction. To that each LO pin adds 7 fF of wiring, read off the RC extraction of the drawn quad of 4 units a switch and scaled with the length of the row, so the LO drive targets hold on the extracted block. The VB time constant is the VB node's capacitance, both coupling capacitors included, over the replica's d IBIAS / d VB, and every bench settles for six of them.

The candidate grid has 7,451,136 points: quad L, LO amplitude (the LO trough at 0 V), switch layout, replica fingers, IBIAS at 27 C, the reference's law (fixed, PTAT, or T/R of an rppd of 2 by 40 um), the coupling capacitors' width at 16 um length, RL and load width, at 14 sizing corners. The IF capacitor of each candidate is the largest that keeps the IF pole at 1.05 times the bandwidth target at its worst corner. The LO line is the LO drive at the 3 binding corners at 1.2 V. 0 candidates meet every target.

## Trends

![gain against RL and LO amplitude](mixer_sizing_trends.png)

The left chart is the thesis's Figure 5.7 on SG13G2 at tt: at a fixed VB the gain optimum in RL falls as the switch width grows, because a wider switch draws more current and the load's drop eats the headroom sooner. Optima: 8 um at 846 kOhm, 16 um at 435 kOhm, 32 um at 203 kOhm. The right chart is its Figure 5.9: with the average gm held, the gain rises with LO amplitude and flattens above about four thermal voltages, where the switching is nearly complete.

![candidates](mixer_sizing_candidates.png)

## Chosen point

| quantity | value |
|---|---|
| quad L | 0.5 um |
| switch | 4 units of 2 fingers of 2 um (16 um) |
| replica | 1 unit of 2 fingers a side |
| load | 41.72 kOhm nominal, 6 segments of 2 by 53.535 um |
| IF capacitor | none |
| LO | 0.065 V common mode, 0.065 V amplitude |
| IBIAS | 0.3657 uA at 27 C and tt, proportional to absolute temperature |
| coupling | 16 by 16 um a side |
| decoupling | 8 um side |
| slowest VB time constant | 87.7 ns, settling 550 ns |

## Attempts

The study's choice: the targets cannot all be met, so the point of least offset over the three laws that meets the hard targets, with the LO drive and the RF pin 5% under theirs, is chosen.

| attempt | outcome | offset (mV) | feedthrough (dBc) | LO line (uW) | gain at tt (dB) | worst gain (dB) |
|---|---|---|---|---|---|---|
| least offset, fixed | found | 5.44 | -42.4 | 26.5 | 7.80 | 5.16 |
| least offset, proportional to absolute temperature | found | 4.89 | -42.1 | 26.6 | 6.91 | 5.25 |
| least offset, proportional to absolute temperature over the reference rppd | found | 5.26 | -42.4 | 26.5 | 7.53 | 6.34 |
| every target | refused: no candidate meets every target at once; the closest misses gain_db, bandwidth_mhz, lo_line_uw, settle_ns, offset_mv, feedthrough_dbc | | | | | |

## Levers

Least offset as each lever of the plan is added to the first sizing's grid, with the hard targets and the LO line target held throughout.

| grid and targets | offset (mV) | LO line (uW) | gain at tt (dB) | worst gain (dB) | switch | coupling width (um) |
|---|---|---|---|---|---|---|
| first grid: PTAT, 16 by 16 um coupling, 16 and 32 um switches, 6 dB gain target | 5.51 | 26.6 | 7.94 | 6.27 | 4 x 2 at L = 0.5 | 16 |
| T/R law in place of PTAT | 5.26 | 26.5 | 7.53 | 6.34 | 4 x 2 at L = 0.5 | 16 |
| coupling capacitors up to 64 by 16 um | 5.26 | 26.5 | 7.53 | 6.34 | 4 x 2 at L = 0.5 | 16 |
| gain target 5.12 dB from the extraction loss | 5.26 | 26.5 | 7.53 | 6.34 | 4 x 2 at L = 0.5 | 16 |
| switches of 6 and 8 units of 2 fingers (24 and 32 um) | 5.26 | 26.5 | 7.53 | 6.34 | 4 x 2 at L = 0.5 | 16 |

## Figures at the sizing corners

| corner | gain (dB) | bandwidth (MHz) | IDD (uA) | LO drive, devices (uW) | LO drive with wiring (uW) | VB (V) | IF level (V) |
|---|---|---|---|---|---|---|---|
| tt | 6.91 | 16.1 | 6.80 | 20.8 | 26.1 | 0.233 | 1.066 |
| ss_hot | 6.88 | 14.8 | 7.84 | 21.3 | 26.6 | 0.236 | 1.028 |
| ff_cold | 6.76 | 17.6 | 5.37 | 20.5 | 25.8 | 0.238 | 1.105 |
| ss_cold | 8.07 | 14.6 | 4.86 | 20.5 | 25.8 | 0.335 | 1.096 |
| ff_hot | 5.80 | 17.8 | 8.86 | 21.3 | 26.7 | 0.140 | 1.040 |
| ss_hot_low_r | 5.25 | 17.6 | 7.96 | 21.3 | 26.6 | 0.236 | 1.057 |
| ff_cold_high_r | 8.49 | 14.7 | 5.32 | 20.5 | 25.8 | 0.238 | 1.086 |
| ff_hot_1v08 | 5.28 | 17.8 | 8.37 | 19.2 | 24.0 | 0.140 | 0.929 |
| tt_1v08 | 6.35 | 16.1 | 6.40 | 18.7 | 23.5 | 0.233 | 0.954 |
| ss_hot_1v08 | 6.32 | 14.8 | 7.38 | 19.2 | 24.0 | 0.236 | 0.919 |
| ff_cold_1v08 | 6.20 | 17.6 | 5.05 | 18.4 | 23.2 | 0.238 | 0.991 |
| tt_1v32 | 7.42 | 16.0 | 7.18 | 22.8 | 28.7 | 0.233 | 1.178 |
| ss_hot_1v32 | 7.39 | 14.7 | 8.29 | 23.4 | 29.3 | 0.236 | 1.138 |
| ff_cold_1v32 | 7.22 | 17.6 | 5.65 | 22.5 | 28.4 | 0.238 | 1.220 |

## Targets

| target | limit | model | corner | margin (dB) |
|---|---|---|---|---|
| gain_db | 5.12 | 5.25 | ss_hot_low_r | 0.13 |
| bandwidth_mhz | 13 | 14.57 | ss_cold | 0.99 |
| supply_ua | 10 | 8.86 | ff_hot | 1.05 |
| lo_drive_uw | 40 | 29.30 | ss_hot_1v32 | 1.35 |
| lo_line_uw | 28 | 26.64 | ss_hot | 0.22 |
| rf_pin_ff | 100 | 46.79 | ff_hot_1v08 | 6.60 |
| settle_ns | 550 | 526.18 | ff_cold_high_r | 0.38 |
| offset_mv | 3.9 | 4.89 | tt | -1.96 |
| feedthrough_dbc | -46 | -42.09 | tt | -3.91 |

## Offset estimate at tt

| term | sigma (mV) |
|---|---|
| length | 0.143 |
| loads | 0.116 |
| mobility | 0.221 |
| threshold | 4.877 |
| width | 0.062 |
| total | 4.886 |

## Cost

| item | value |
|---|---|
| ngspice runs of the study (passives) | 5 |
| table operating points looked up | 26,606,254 |
| time of the study | 460.0 s |
| candidates times sizing corners | 104,315,904 |
| one schematic conversion transient, mean of the sample | 9.1 s over 2 runs |
| brute-force transient sweep of the same grid, scaled | 9.47e+08 s of one core (30 core-years) |
| ratio of brute force to the study | 2.06e+06 |
