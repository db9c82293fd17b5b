LNA
===

The LNA is the current-reuse stage of the FD-SOI receiver front-end thesis (section 3.2) moved to
SG13G2 at 1.2 V. An NMOS (MN) and a PMOS (MP) transconductor are stacked between the supplies and
share one current, so both gm's amplify the RF for one bias current. Their drains form OUT. The
RF reaches the NMOS gate (node IN) through the on-chip series capacitor Cmatch2 (CM2), and the PMOS
gate (GP) through the gate-split capacitor CG. The feedback rppd RF from OUT to IN sets the DC
level of IN at that of OUT, so the NMOS is a diode at DC and takes whatever current the PMOS
delivers. SG13G2's NMOS sits in the substrate and has no forward body bias, so the bias goes
through the gates.

The PMOS's current comes from a mirror. A beta multiplier (MB1, eight units of MB2 and the
reference rppd RS) sets a current of about UT ln 8 / RS in MB3 and MB4, and MP mirrors the diode
MB4 through the 100 kOhm rppd RB. MP's source sits on RSP, bypassed at RF by CSP, and MB3 and MB4
sit on rppds in the same ratio. That drop halves the effect of the mirror's threshold mismatch on
the current: a narrow undegenerated mirror gave a current sigma of 16 % over 20 samples, this one
3.5 to 4.6 %. Two long NMOS diodes in series from VBP to NB (MS1, MS2) start the loop. They
conduct while the loop is off, when VBP is near VDD and NB near 0 V, and are off once it runs,
because VBP minus NB (about 0.45 V) is under two thresholds.

The gate-drain capacitance of the stage pulls Rollett's K under 1 between 1 and 3 GHz. The damping
leg RD and CD from OUT to ground, and the low value of RF, hold K above 1 at the cost of gain and
noise. The review's finding 22 found the same with its own design, and no loss that acts only
outside the band can help, because K dips inside it.

The matching network is off chip. It is the Reversed-Pad L-section of the thesis's Figure 3.12d:
a shunt capacitor at the 50 Ohm side, a series inductor, then the 3 nH bond wire and the 250 fF
pad. These are bench elements with the locked Q values. The sizing solves the network on the
schematic, but the extracted block's input carries some 25 fF more, so the network that the benches
use is solved again on the RC-extracted block by ``make match BLOCK=lna``, which writes
designs/lna/network.toml and runs/lna_match.md. The benches read the values from there, never
retyped.

Every device size comes from designs/lna/sizing.toml, which ``make size BLOCK=lna`` writes, and
the views read it. The flow is therefore ``make size``, ``make views``, ``make match`` and
``make prelayout``, each with BLOCK=lna. A change of the sizing or of the layout needs
``make match`` again, because nothing checks network.toml against the extracted block that sign-off
builds. The file records the digests of the two netlists it was solved on.

Pins
----

======= ========= ============================================================================
pin     direction function
======= ========= ============================================================================
RFIN    in        RF input from the pad, AC coupled inside through Cmatch2
OUT     out       RF output at the shared drains, about 0.45 V DC, to be AC coupled by the load
VDD     supply    1.2 V
VSS     supply    ground, substrate and ptap ring tie
======= ========= ============================================================================

The block needs no bias pin. The board needs the shunt capacitor and series inductor of
designs/lna/network.toml (2.1033 pF and 10.7549 nH for this layout).

Devices
-------

Connections are given as drain, gate and source for a transistor, as the two ends for a
resistor, and as top and bottom plate for a capacitor. Resistors are rppd of 0.5 um width, and
their values are nominal at
260 Ohm a square.

=========== ============= ===================== ================================== ============
device      kind          connections           size                               group
=========== ============= ===================== ================================== ============
MN          sg13_lv_nmos  OUT, IN, VSS          9 x 2 um, L 0.13 um                nmos
MP          sg13_lv_pmos  OUT, GP, SP           18 x 2 um, L 0.13 um               pmos
RF          rppd          OUT, IN               14.425 um, 7.5 kOhm                feedback
CG          cap_cmim      IN, GP                36 x 36 um                         gate_split
CM2         cap_cmim      IN, RFIN              30 x 30 um (Cmatch2)               match
RD, CD      rppd,         OUT, DMP and DMP, VSS 7.69 um (4 kOhm), 24 x 24 um       damping
            cap_cmim
RSP, CSP    rppd,         VDD, SP               7.69 um (4 kOhm), 30 x 30 um       degeneration
            cap_cmim
RB          rppd          VBP, GP               5 x 38.46 um, 100 kOhm             gate_bias
MB1         sg13_lv_nmos  NB, NB, VSS           2 x 2 um, L 1 um                   nmos
MB2_1 to 8  sg13_lv_nmos  VBP, NB, RS           2 x 2 um, L 1 um, each             nmos
RS          rppd          RS, VSS               3 x 29.69 um, 46.3 kOhm            reference
MB3, MB4    sg13_lv_pmos  NB or VBP, VBP, S3    1 x 2 um, L 0.13 um                pmos
                          or S4
RS3, RS4    rppd          VDD, S3 or S4         4 x 34.615 um, 72 kOhm             reference
CB          cap_cmim      VBP, VDD              24 x 24 um                         reference
MS1, MS2    sg13_lv_nmos  VBP, VBP, SX and SX,  0.3 um, L 4 um                     nmos
                          SX, NB
=========== ============= ===================== ================================== ============

Sizing
------

``make size BLOCK=lna`` (python -m ninversionsizer.lna.sizing) looks up both devices in the gm/ID
tables at ss and 85 C, where the gain is decided, for a core current of about 32 uA. For each L
and inversion coefficient the tables give the number of 2 um fingers, gm/ID and fT. Every pair of
NMOS and PMOS candidates is then built as the whole block, bias included, with each feedback and
damping resistor. For each, ngspice gives the block's two-port from 0.1 to 10 GHz at the three
corners with cload on OUT, the reference rppd is set so that the worst corner draws 37.5 uA, and
the off-chip network is solved from the block's input impedance at f_rf and cascaded in numpy. The
candidates that hold K of at least 1.05, B1 of at least 0.02 and S11 of at most -10.2 dB at every
corner are ranked by their worst-corner gain. The report, runs/lna_sizing.md, gives the tables'
figures, the best candidates with their noise figures, the chosen point and the finding-9 case of
the review at 29 uA.

The supply target of 37.5 uA sits under the 40 uA row by the spread of the 20 Monte Carlo samples
(3.5 to 4.6 % sigma), so that the supply_current_mismatch row holds in every sample.

Benches
-------

The benches are in benches/lna/. Each builds the same network: the 50 Ohm source, the shunt
capacitor c_match1 with its series resistance at Q 76, the series inductor l_match at Q 400, the
bond wire at Q 30 and the pad, with cload on OUT. Each inductor's and capacitor's loss is a series
resistance fixed at f_rf.

=========== ===================================================================================
bench       figures
=========== ===================================================================================
ac          idd_ua at the operating point; s11_db, the largest S11 at the board over f_low to
            f_high, with OUT loaded by cload only; gain_db, v(out) over half the source's
            open-circuit voltage at f_rf; k_min and b1_min, the least Rollett K and B1 from 0.1 to
            10 GHz with 50 Ohm ports, from two .ac runs; gain_loss_db, the schematic gain of
            views/lna/prelayout.toml (``make prelayout BLOCK=lna``) minus the run's
noise       nf_db at f_rf from .noise, the source resistor noiseless and its noise added at 290 K
iip3        two tones at f_rf and f_rf + 1 MHz in a 1 us window after 1 us of settling, at -50
            and -44 dBm available, IM3 extrapolated, slopes held to 1 and 3 within 10 %
            (a stretch row)
=========== ===================================================================================

``make bench-checks BLOCK=lna`` compares S11, gain, K and B1 with a scikit-rf cascade of the
network and the block's own S-parameters, and the noise figure with Friis's formula over the
network's loss and the block's .noise. Its report is runs/lna_bench_checks.md.

Layout
------

ninversionsizer/lna/layout.py draws the block from the same description with the kit's PCells.
The NMOS units sit in one row inside a ptap ring, facing up, and the PMOS units in one row inside
an n-well with its ntap ring, facing down, so both rows turn their drains to the gap between the
rings. The nets run on horizontal Metal3 tracks beside the rows and on vertical risers at the
rows' ends. Every pin is labelled on its metal in the top cell. ``make layout-check BLOCK=lna``
checks the closed rings, and the ptap_ring_gap fault cuts the ptap ring to show that the check
finds it. The block is 10968 um2 against the 20000 um2 row.

The input decides the layout, because every fF on IN lowers the input's parallel resistance and
with it the network's step-up. The passives on the core's nets sit to the right of the rings in
the order RF, RD, RB, CSP and RSP, followed by the input pair CG and CM2, so only the IN and GP
tracks run past them. CM2 is turned so that its bottom plate, which carries the larger parasitic,
sits on RFIN, where the pad's 250 fF already loads the node. The two capacitors' top plates join
on TopMetal1. VBP's track lies between the IN or GP track and the supply, and the risers of the
reference's nets sit at the far end of the rows, clear of OUT. The supply ties, the capacitor
stacks and the PMOS source bars carry rows of cuts, because the extractor counts about 9 Ohm a
cut, which appears as source degeneration at RF.

The first layout put 32.4 fF from IN to VSS and 60 fF on GP, and its re-matched gain at ss_hot
was 9.92 dB. This one puts 14.7 fF from IN to VSS (24.4 fF on IN in all) and 32.4 fF on GP, and
reaches 11.15 dB. Of the 1.4 dB that the extraction still costs against the schematic, the
Metal1 fingers inside the shared MOS unit cell on OUT take about 0.7 dB. The mixer draws the same
cell, so it was left unchanged. The extractor's substrate capacitance of CG's two plates takes
most of the rest, and via and gate resistance about 0.45 dB.

Results
-------

The figures below are from ``signoff run signoff/lna.toml`` on the RC-extracted netlist of
9830886, with the network of designs/lna/network.toml, and CI gave the same figures on eb2a24b. DRC, LVS, the LEF
and the rebuilt views pass. Besides the three binding corners, signoff/lna.toml adds the four
crossings of the specification's ranges (slow and cold, fast and hot at 1.08 V, and the two
passives-against-transistors corners), and every row holds the same limits there.

============================== ======= ======= ======= ======= =========== ============ ==============
figure                         tt      ss_hot  ff_cold ss_cold ff_hot_1v08 ss_hot_low_r ff_cold_high_r
============================== ======= ======= ======= ======= =========== ============ ==============
supply current (uA), max 40    36.27   36.77   34.00   23.43   49.82       45.24        27.81
voltage gain (dB), min 14      11.28   11.15   11.36   10.54   11.79       11.69        10.85
largest S11 (dB), max -10      -11.61  -11.51  -11.56  -10.88  -12.02      -11.76       -10.34
noise figure (dB), max 4       5.15    5.56    4.56    4.52    5.66        5.70         4.43
least K, min 1                 1.193   1.140   1.253   1.189   1.218       1.236        1.155
least B1, min 0                0.083   0.073   0.095   0.075   0.094       0.094        0.074
gain_loss (dB), -1 to 1        -0.90   -1.14   -0.64   -1.09   -0.69       -0.94        -0.79
============================== ======= ======= ======= ======= =========== ============ ==============

Over the 20 Monte Carlo samples at tt the supply current is 33.55 to 38.96 uA, which meets its
row, and the gain 10.84 to 11.63 dB, which misses its row. The stability, match and area rows
hold. The gain, the noise figure, gain_loss, the gain over mismatch and the supply current at two
crossings miss, and signoff/pending lists them with these figures.

The schematic with its own network reaches 12.57 dB and 5.11 dB of noise figure at ss_hot (the
sizing report). With the sizing's network the extracted block is badly mismatched, which is why
the network is solved again on the extracted block (runs/lna_match.md). gain_loss compares the
schematic and the extracted block with that same network, so it also carries the schematic's
mismatch to it.

The supply current follows the beta multiplier's T/R law. Over the seven corners it spans
23.4 uA (ss_cold) to 49.8 uA (ff_hot_1v08). Temperature alone gives a factor of 1.57 between
ss_cold and ss_hot, and the resistor corner 1.23 between ss_hot and ss_hot_low_r. The sizing
sets the current for the three binding corners, so two crossings exceed the 40 uA row. A sizing
run that held 39 uA at the worst of all seven corners (SUPPLY_TARGET_UA = 39 and a core estimate
of 24.5 uA, on commit f6c3a76 with sizing.py changed and not kept) left about 28 uA at ss_hot, and
none of its 54 candidates held S11 at -10.2 dB over the band at the binding corners. Its best
schematic gain was 11.29 dB at an S11 of -9.31 dB, so it would trade the supply row for the match
row and 1.3 dB more of gain. A reference with a flatter law over temperature is the open design
question, and it belongs with the tile's bias reference.

The noise and gain rows were already out of the schematic's reach. The review's finding 22 and
the sizing's candidates show why: the damping that holds K above 1 costs both, and none of the
54 candidates reaches 14 dB at every corner. The first sizing, with a narrow undegenerated mirror
(commit 2f55b8b), gave 13.10 dB and 4.79 dB of noise figure at its worst corner on the schematic,
but its current spread from 24 to 50 uA over the 20 Monte Carlo samples.

Two-tone bench
--------------

The iip3 bench is a stretch row and runs outside CI, because its extracted transient takes
about 9 minutes a corner with KLU (12.5 minutes without), which alone is more than the LNA's
7-minute share of CI. ``make iip3 BLOCK=lna`` runs it at the three binding corners through
signoff/lna_iip3.toml, which adds the bench to signoff/lna.toml. On 68799cc it took 607 s with
the three corners in parallel and measured -19.56 dBm at tt, -19.36 dBm at ss_hot and
-20.13 dBm at ff_cold, under the -16 dBm stretch row, with tone slopes of 0.99 and IM3 slopes of
2.97 to 2.98. The first layout measured -18.47 to -19.17 dBm on 885086d. This layout has about
1.2 dB more gain, so the output swings further for the same input, which is the likely cause of
the 0.9 dB lower intercept.

