# Mixer DSB noise figure

The noise bench (benches/mixer/noise.sp) runs on the extracted netlist under `signoff`. All of its noise sources sit between pins. Each load's source goes from VDD to its IF pin. Each switch's source goes from its drain on an IF pin to its source on an LO pin. Their densities are set in the same run. Each source is a Gaussian trrandom source of unit sigma that holds each value for 4 ns, times a DC scale that the deck sets from the sizing below. Its one-sided density is then 2 x 4 ns times the scale squared, and the hold lowers it by under 0.1 % up to 3.5 MHz. The deck first solves the operating point with the LO at its common mode. A .noise analysis then gives the differential IF noise at f_if against a differential test current, so every extracted device is counted. From this we subtract the loads' 4kT/RL, with RL taken from the pin voltages and the supply current at that point. The rest is the switches' noise per ampere of their current. At tt it comes out at 0.962 times 2q, so the switches give shot noise. In the transient each switch source follows the mixer's supply current, of which a switch carries a quarter on average. The LO runs, and a 10 mV gain tone at f_lo + f_if sits on the 2 MHz bin. The post script averages the IF noise density over four coherent 2 us windows and the six bins from 0.5 to 3.5 MHz beside the tone. The DSB figure is then taken against a 50 Ohm differential source at 290 K, converted from both sidebands at the measured gain.

We use 50 Ohm because the FD-SOI receiver front-end thesis refers noise to the 50 Ohm antenna at 290 K (section 4.3.2, eq. 4.7 and 4.8). Its mixer figure of 18 dB at 2 MHz (section 5.3, Table 5.1) comes from the periodic noise analysis of section 4.1.3, with no sideband convention stated. The IIP3 row of our own limits is also referred to 50 Ohm. The bench's sources are ideal, and a 50 Ohm source would lower the gain by under 0.1 dB against the input's capacitive impedance, so we neglect it. The SSB figure is 3 dB higher.

Some devices get no source. The replica and the reference act on VB and reach both IF pins equally, so they cancel in the differential output. The gate bias resistors' noise near the two sidebands is divided down by the coupling capacitors, and we did not simulate how far.

## Seed

The sources draw from ngspice's random generator, which the `.option seed` line of the header that signoff writes ahead of the deck seeds when the deck is read. signoff writes seed 1 for every row without samples, and its `--seed` option changes only the draw of sampled rows, so every sign-off run of this bench draws the same noise. `set rndseed` inside `.control` does not reseed the generator. We saw both in small decks of one trrandom source, where seed 1 gave the same values in two runs, seed 2 gave others, and `set rndseed=5` after `.option seed=1` changed nothing. The bench used trnoise sources before, which gave other values in two runs under `.option seed=1`, so its figure did not repeat.

On the schematic at tt the figure repeats for a seed and moves with it:

| run | seed in the deck | nf_dsb_db |
|---|---|---|
| `signoff sim signoff/mixer.toml noise --corner tt --schematic` | 1 | 27.9168 |
| the same command again | 1 | 27.9168 |
| the same command with `--seed 7` | 1 | 27.9168 |
| the first run's deck, rerun by the noise level check with seed 1 | 1 | 27.9168 |
| the first run's deck, rerun by the noise level check with seed 2 | 2 | 27.1528 |

The two records of the first two runs are byte for byte the same.

## Statistics and cost

Each run averages 24 bins, so its density carries a relative sigma of 20 % (about 0.9 dB). A seed repeats its figure, but another seed moves it by about that much. Seeds 1 to 38 on the schematic at tt gave 24.79 to 28.35 dB, with a mean of 26.81 dB and a standard deviation of 0.77 dB (17 % in F). Seed 1, which sign-off uses, lies 1.1 dB above that mean. Four runs of the earlier trnoise deck at tt gave 27.02, 26.10, 26.47 and 25.88 dB. The IF pole changes |Z|^2 over the six bins by an average within 0.5 % of its value at 2 MHz.

One tt run took 92.6 s of user time and 0.9 s of system time on one core (`/usr/bin/time -v taskset -c 6 ngspice -b run.sp` in a copy of the signoff run folder). That includes the operating point, .noise and the 8.55 us transient with a 150 ps step limit. Against the conversion deck's 40 ps limit, 150 ps moves cg_db by 0.02 dB and idd_ua by 0.3 % at tt. Each `signoff sim` call, with its extraction, took 80 to 95 s of wall time.

The trrandom sources cost no more than the trnoise ones did. On the schematic at tt the two decks took the same 64130 transient time points and 209473 against 209470 Newton iterations (ngspice's `rusage`, added to copies of the decks). Their ngspice runs on one core took 20.4 to 28.6 s of user time with trnoise (four runs) and 23.0 to 26.3 s with trrandom (three runs), since other work on the machine made the times scatter. The extracted tt run with trrandom took 90.8 s of wall time under `signoff sim`, extraction included. On the sized block of 0.065 V LO amplitude the extracted run at tt had not finished after 30 minutes with the output step at 250 ps, while at 500 ps (4000 points a window) tt, ss_hot and ff_cold took 85 to 88 s each under `signoff sim` and gave 28.94, 30.26 and 27.36 dB.

## White level of the sources

The bench records the current of the IFP load's source (`@bloadp[i]`) beside the IF pins. The check `python -m ninversionsizer.mixer.noise_level OUT` takes the tt deck that `signoff sim signoff/mixer.toml noise --corner tt` wrote under OUT and runs it again for seeds 1 to 38, changing only the `.option seed` line. It reads the density of that current over the bench's four windows and six noise bins, as the post script reads the IF noise, and compares the mean with load_density, from which the source was sized. It fails beyond 10 %. One run holds 24 bins, a sampling sigma of 20 %, so one run cannot judge 10 %. The check needs the limit to span three sampling sigmas (900 bins) and fails when it has fewer.

On the schematic at tt, the 912 bins of the 38 runs gave 3.67e-25 A^2/Hz against a load_density of 3.792e-25 A^2/Hz, which is -3.2 % with a sampling sigma of 3.3 %. The 38 runs took 479 s of wall time on two cores. The switch sources, whose current follows the supply current, were not checked in this way.

## Hand calculation at tt

| quantity | value |
|---|---|
| load noise 4kT/RL per side, 43.7 kOhm at 300.15 K | 3.79e-25 A^2/Hz |
| switch shot noise 2qI per side, I = (6.47 uA - IBIAS 0.354 uA) / 2 | 9.80e-25 A^2/Hz |
| IF impedance squared at 2 MHz, RL^2 / (1 + (2 / 13.9)^2) | 1.87e9 Ohm^2 |
| differential IF density, 2 x side x Z^2 | 5.09e-15 V^2/Hz |
| source noise at the IF, 2 G^2 4kT0 Rs with G = 6.85 dB | 7.75e-18 V^2/Hz |
| DSB noise figure | 28.2 dB (F = 657) |

The mean F of the four bench runs is 436, or 26.4 dB, so the bench's IF noise is 0.66 times the hand figure. The .noise at the operating point shows 40.2 kOhm per side at 2 MHz, against 43.55 kOhm for RL with the pole alone, because the switches' output resistance loads the IF node. That accounts for a factor of 0.85. The switches' 0.962 times 2q accounts for 0.97 more. The remaining factor of about 0.8 is not explained yet. A factor of 2 in power would put the ratio at 0.33 or 1.32, and the four runs' mean carries a sigma of about 6 %, so the comparison catches it in both directions.

Those four runs used trnoise. The 38 trrandom seeds on the schematic at tt average F = 487 (26.9 dB), which is 0.74 times the hand figure, and that mean carries a sigma of about 3 %.

## Corners

Each figure comes from `signoff sim signoff/mixer.toml noise --corner NAME` on commit 7b54893 with the bench uncommitted, one run per corner. The row asks for at most 15 dB, so it is missed at every corner. It is a stretch row and gates nothing.

These figures come from the trnoise bench and have not been run again with trrandom, apart from tt. The extracted tt run with trrandom and seed 1 gave 28.52 dB.

| corner | nf_dsb_db |
|---|---|
| tt | 26.10 |
| ss_hot | 27.37 |
| ff_cold | 26.33 |
| ss_cold | 26.45 |
| ff_hot_1v08 | 27.68 |
| ss_hot_low_r | 28.36 |
| ff_cold_high_r | 26.27 |
| tt_1v32 | 27.10 |
| ss_hot_1v32 | 27.45 |
| ff_cold_1v32 | 26.27 |
