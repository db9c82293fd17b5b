Mixer
=====

The mixer is a double-balanced switched transconductor for the 2.4 GHz receiver. Four NMOS
switches take the RF on their gates and the LO on their sources, so no device is stacked and the
whole LO swing reaches the gate-source voltage. Each IF pin sums one switch whose source is on LOP
and one on LON, so the LO fundamental cancels at the IF in a matched quad.

Each switch is drawn as units of two fingers, and the LO goes to the unit's shared middle
diffusion, which the netlist names the drain. That diffusion has about half the junction of the
two outer ones, and the LO pays for every femtofarad on its pins. The device is symmetric, and
since the LO sits below the IF, the middle diffusion still works as the source.

The switches are biased by an LO-driven replica. MR1 and MR2 copy one switch pair with gate and
outer diffusions tied to the bias node, which is the IBIAS pin, and their middle diffusions on LOP
and LON. The reference current flows into IBIAS, so the bias node settles where the replica's
average current under the real LO equals the reference. CD filters the ripple at twice the LO
frequency, and RBP and RBN carry the bias to the switch gates behind the RF coupling capacitors CCP
and CCN. The switches run in weak inversion, a few hundred nA each averaged over the LO cycle.

Every size and bias value comes from designs/mixer/sizing.toml, which ``make size`` writes from the
device tables. The views and every bench read it, so nothing is typed twice.

Pins
----

=========== ========= ====================================================================
pin         direction function
=========== ========= ====================================================================
RFP, RFN    in        differential RF, AC coupled inside
LOP, LON    in        differential LO, DC coupled to the switches' middle diffusions, which
                      sink the switch current
IBIAS       in        reference current into the replica, the bias node itself
IFP, IFN    out       differential IF
VDD         supply    1.2 V
VSS         supply    ground, substrate and guard-ring tie
=========== ========= ====================================================================

The bias source must deliver 0.3657 uA at 27 C into IBIAS, proportional to absolute temperature
(0.2841 uA at -40 C and 0.4364 uA at 85 C). The LO must swing 0.065 V peak on each pin about a
common mode of 0.065 V, so its trough sits at 0 V and no LO junction is forward biased.

Devices
-------

Every matched transistor is listed once for each drawn unit of two 2 um fingers, so the schematic
and the extracted netlist carry the same number of mismatch samples. Connections are given as drain,
gate and source. The resistors are drawn as series segments of equal length.

=================== ============= ================= ============================== =========
device              kind          connections       size                           group
=================== ============= ================= ============================== =========
MA1_1 to MA1_4      sg13_lv_nmos  LON, GP, IFP      2 x 2 um, L 0.5 um, each unit  quad
MA2_1 to MA2_4      sg13_lv_nmos  LON, GN, IFN      2 x 2 um, L 0.5 um, each unit  quad
MB1_1 to MB1_4      sg13_lv_nmos  LOP, GP, IFN      2 x 2 um, L 0.5 um, each unit  quad
MB2_1 to MB2_4      sg13_lv_nmos  LOP, GN, IFP      2 x 2 um, L 0.5 um, each unit  quad
MR1_1, MR2_1        sg13_lv_nmos  LOP or LON,       2 x 2 um, L 0.5 um             quad
                                  IBIAS, IBIAS
RLP, RLN            rppd          VDD to IFP, IFN   w 2 um, 6 segments of 56.105   loads
                                                    um, 43.7 kOhm
RBP, RBN            rppd          IBIAS to GP, GN   w 0.5 um, 2 segments of 20 um  gate_bias
CCP, CCN            cap_cmim      GP to RFP,        16 x 16 um                     coupling
                                  GN to RFN
CD                  cap_cmim      IBIAS to VSS      8 x 8 um                       decoupling
=================== ============= ================= ============================== =========

The bulk of every transistor is VSS. The sizing may add two anti-parallel cap_cmim between IFP
and IFN (CIF1 and CIF2, an ``[if_capacitor]`` section in the sizing file) to lower the IF pole; the
chosen point has its pole at 14 MHz at the worst corner without them.

Sizing
------

``make size`` runs the study in ninversionsizer/mixer/sizing.py and writes the sizing file and the report
runs/mixer_sizing.md with its charts. The model works from the device tables over one LO cycle
sampled at 64 phases. Each switch is looked up at its own VGS, VDS and VSB against its own source on
the LO. The replica is looked up the same way with gate and outer diffusions at VB, and where its
VDS turns negative over the cycle the tables are read with drain and source swapped. VB is the level
at which the replica's cycle-average current equals IBIAS, and the IF level is where the load's drop
equals the current of the two switches on the node. The conversion gain is the fundamental of gm
times the IF node's impedance at the IF, times the coupling capacitors' share of the RF. The IF pole
comes from RL, the switches' output conductance and the node capacitance (cif, the switches' IF-side
capacitance, twice any IF capacitor and half the loads' substrate capacitance). The LO drive comes
from the charge into the LO terminals over the cycle. The tables store the junctions apart from the
node capacitances, so the model puts the middle diffusion's junction at the LO's own voltage on the
LO terminal, and adds 7 fF of wiring to each LO pin, the figure that the RC extraction of the drawn
quad gives (section Where the LO charge goes). The passive values at each corner come from one small
ngspice run for each combination of resistor corner, capacitor corner and temperature.

The study reproduces the trends of the FD-SOI receiver front-end thesis, Section 5.2, on SG13G2.
At a fixed VB the gain peaks at an RL that falls as the switch widens (its Figure 5.7), and with the
switch's average gm held the gain rises with the LO amplitude and flattens above about four
thermal voltages (its Figure 5.9).

.. image:: ../runs/mixer_sizing_trends.png

The candidate grid spans quad L from 0.35 to 0.5 um, LO amplitude from 0.05 to 0.08 V in 5 mV
steps with its trough at 0 V, switches of 16, 24 and 32 um (4, 6 or 8 units of two fingers, or 4
units of four), two replica sizes, 33 reference currents, three reference laws, coupling
capacitors from 16 to 64 um wide at 16 um length, 37 loads and three load widths, at 14 sizing
corners. The targets at the worst corner are a gain of at least 5.12 dB, an IF bandwidth of at
least 13 MHz, a supply current of at most 10 uA, an LO drive of at most 40 uW, and a VB settling
time (six time constants) of at most 550 ns. At tt they are an offset sigma of at most 3.9 mV and
LO feedthrough of at most -46 dBc in the worst of 200 samples. The LO drive at the three binding
corners at 1.2 V (the LO line) must stay under 28 uW, so that the LO buffer's 40 uW row can
hold, and each RF pin under 100 fF.

The gain target is the 4 dB row plus the largest extraction loss of the first sizing's sign-off
run (0.62 dB at ss_hot_low_r) plus 0.5 dB. The settling target keeps the benches within the
mixer's CI share. Every bench settles for six VB time constants, and that time constant is the VB
node's capacitance, both coupling capacitors included, over the replica's transconductance.

No candidate meets all targets. The study takes the candidate of least offset among those that
meet the hard targets (gain, bandwidth, current, both LO drive targets, the RF pin and the
settling), with the LO drive and the RF pin 5 % under theirs for the model's error. The chosen
point has a PTAT reference, 16 um switches at L = 0.5 um, an LO amplitude of 0.065 V and 16 by
16 um coupling capacitors. Its offset estimate is 4.89 mV and its LO line 26.6 uW.

The offset and the LO drive trade against each other through the switch area, and the levers of
the plan lower the gain at tt for a given worst-corner gain. runs/mixer_sizing.md gives the least
offset as each lever is added. Without the settling target, a T/R reference, 64 by 16 um coupling
capacitors and the 5.12 dB gain target bring the estimate down to 4.10 mV within the LO line.
That point's VB time constant is about 500 ns, because the coupling capacitors load VB through
the gate-bias resistors and the replica runs on 0.24 uA, so its benches would have to settle for
3.1 us in place of 0.55 us. Under the settling target the larger coupling capacitors and the T/R
law's low current at cold and high resistance are both ruled out, and PTAT comes out best.

.. image:: ../runs/mixer_sizing_candidates.png

The chart gives the least offset against the LO line for each reference law, with the chosen
point, the 28 uW line and the 3.9 mV target.

The bias source must follow the chosen law. With a PTAT reference gm, and with it the gain, stays
nearly flat over temperature, and the gain at tt sits about 1.7 dB over the worst corner
(ss_hot_low_r, where the low-resistance loads take it). The datasheet states the law as a
requirement on the bias source with its value at each sign-off corner, and the benches model the
reference with a B source that follows ngspice's temper. For the T/R law they place a kit rppd of
2 by 40 um in the bench and drive it with a voltage proportional to temper, so that the current
follows the kit's rppd corner and temperature law.

Power budget
------------

The receiver front end must stay under 100 uW at 1.2 V. The mixer's share is its supply current,
IBIAS included, and the drive of its LO pins.

================================== ============ ========================================
part                               budget       mixer, extracted, worst corner
================================== ============ ========================================
LNA, 40 uA                         48 uW        not built yet
mixer supply, 10 uA with IBIAS     12 uW        see Results
LO drive of both mixer pins        40 uW        see Results
================================== ============ ========================================

The LO drive is VDD times f_lo times the capacitive charge per cycle into both pins, so a CMOS
buffer that charges each pin from its supply pays it. The switch current that leaves a pin near
its trough costs such a buffer nothing from the supply.

Layout
------

The quad and the replica are drawn as unit cells of the kit's nmos PCell in two rows, with a dummy
unit at each row end whose terminals are tied to VSS. Each switch has its four units placed
symmetrically about the block's centre, and row B is row A with P and N swapped. A closed ptap
guard ring of diffusion, contacts and Metal1 surrounds the quad and is tied to VSS.

Row A is placed upside down, so both rows turn their middle diffusions, the LO, to a narrow
channel between them, and their gates and outer diffusions to an outer channel each. Swapping P
and N keeps the LO net of a switch (MA1 and MA2 are both on LON), so the two units of every switch
column share an LO net and one short Metal2 strap joins them across the channel. Only the replica
column, with MR1 on LOP above MR2 on LON, takes two stubs. Each LO net has a single track at the
metal's minimum width, LOP on Metal4 near row A and LON on Metal5 near row B, because two wires
side by side on one layer couple over several microns and LOP against LON costs the LO drive
twice. The LO pins are on the bottom edge of the block, about 9 um below the channel.

The LO must couple alike into IFP and IFN, or it appears at the IF even with matched devices. The
mirror about the vertical axis swaps IFP with IFN and GP with GN, so every LO shape must map onto
its own net under it. LON therefore rises on the axis and LOP at both plus and minus x, and the IF
and gate tracks of row B are in the reverse order of row A's. A full-width IBIAS track in each outer
channel keeps the gate tracks off the IF tracks. The decoupling capacitor CD sits above the ring,
fed by an IBIAS riser on the axis, and carries the IBIAS and VSS pins.

The two loads are interleaved rppd segments between dummy segments tied to VSS, RLP on the even
positions and RLN on the odd ones, so the mirror maps each RLP segment onto the RLN segment at the
same step. The loads stand above the gate-bias resistors, and any IF capacitor pair is placed as
mirror images about the axis. Every pin is labelled on its metal in the top cell.

``make layout-check`` confirms the guard ring, the dummies at the row ends and the mirrored IF
routes. The fault guard_ring_gap leaves out the right side of the ring and must make it fail.

Views
-----

``make views`` writes every view from the description and the sizing file into build/mixer/. The
small ones are committed under views/mixer/, and signoff's rebuilt check compares them with the
build in every run. The GDS is drawn by KLayout with the kit's PCells. Each KLayout run gets a
temporary folder of its own, because the kit's PCell library writes its preprocessed modules to
fixed names in the temporary folder and deletes them, which broke view builds that started
together, such as signoff's fault copies on 8 cores.

=============== ======================================================================
view            contents
=============== ======================================================================
mixer.spice     the subcircuit that LVS and the schematic benches use
mixer.lef       the abstract, with each pin on its metal and everything else as obstruction
mixer.sym       the xschem symbol, inputs on the left, IF on the right, VDD on top
mixer.va        the Verilog-A behavioural model
=============== ======================================================================

The symbol is a primitive in xschem's terms, so that xschem netlists the instance line alone and
writes no empty subcircuit of its own that would shadow mixer.spice. A test netlists a small
schematic that places it and holds the instance's pins to the subcircuit's order.

The Verilog-A model multiplies the differential RF by the differential LO, scaled so that the gain
at f_if is the signed-off 6.20 dB at 0.065 V of LO per side, and passes it through one pole. Its IF
pins are voltages referred to VDD, so the pole does not move with the IF load. It draws the supply
current through the LO pins, as the switches do, loads each LO pin with the capacitance that the LO
drive figure implies, and takes the offset and the LO feedthrough as parameters. Its figures are in
designs/mixer/model.toml, with the run they came from. The model holds tt only. ``make model-check``
compiles it with openvaf, runs the conversion and bandwidth benches on it and compares it with the
extracted block's figures at tt from the last sign-off run. The gain must agree within 0.5 dB, the
IF -3 dB point within 10 % and the supply current within 5 %. ``make test`` runs it after
sign-off. The model's RF pins draw no current, so the model check reads its conversion run without
rf_cin_ff.

``make datasheet`` builds build/mixer/datasheet.rst from the sign-off report, its values and the
characterisation reports under runs/, and fails on any row or value that is missing. A row that
sign-off holds open through signoff/pending and that has no value is shown as open, and every open
row is listed with its pending reason. It is copied to views/mixer/ only at a release.

Benches
-------

Four benches under benches/mixer/ measure the binding rows, and two more the stretch rows. Each is a plain ngspice deck that
instantiates the block, feeds it from {vdd} and takes cif, rf_amp, f_lo and f_if from the corner,
with the RF at f_lo + f_if. The bias comes from build/mixer/bias.spice, which ``make views`` writes
from the sizing file and signoff includes in every run. The RF, LO and reference sources and the IF
loads are ideal and belong to the bench. ``python -m ninversionsizer.mixer.post BENCH`` reads the
waveforms that the deck writes and prints the figures.

============ ======================================================= =============================
bench        stimulus and window                                     prints
============ ======================================================= =============================
conversion   RF at f_lo + f_if, one IF cycle (500 ns) holding 1224   cg_db, lo_if_dbc, idd_ua,
             LO cycles, coherent FFT                                 cg_loss_db, rf_cin_ff
bandwidth    16 RF tones at once, for IF tones from f_if to 60 f_if  if_bw_mhz
             in the same window, each at rf_amp / 16
matching     RF at f_lo + 8 MHz, 125 ns holding 306 LO cycles and    if_offset_mv, lo_if_dbc
             one IF cycle, one Monte Carlo sample a run
lo_load      the LO alone, 32 settled LO cycles at a 20 ps step      lo_drive_uw
iip3         two RF tones at f_lo + 2 MHz and f_lo + 3 MHz, 1 us     iip3_dbm
             holding 2448 LO cycles, at 20 and 40 mV per tone
noise        trrandom sources across the loads and switches, four     nf_dsb_db
             2 us windows, a gain tone on the 2 MHz bin
============ ======================================================= =============================

Every bench settles for 550 ns, six times the slowest VB time constant of the sizing model
(87.7 ns), rounded up to 50 ns. The bandwidth bench interpolates the -3 dB point on a log frequency axis between the two
tones that bracket it, and fails when the first tone past f_if is already 3 dB down or no tone is.
lo_load prints VDD times f_lo times the sum over LOP and LON of half the difference between the
charge that enters the pin while it rises and while it falls, so the switches' DC current
cancels.

rf_cin_ff is the capacitance of the RF pins at f_rf with the LO running, the real part of the
charge into the pin over the pin voltage at the f_rf bin, and the larger of RFP and RFN. The deck
integrates each RF source's current on ngspice's own time points before it linearizes the
waveforms. ngspice reports a source's current as flowing from the pin into the source, so the
charge into the pin is minus integ(i(vrfp)) and minus integ(i(vrfn)). We read the charge rather
than the current because at the bench's 40 ps step limit the trapezoidal rule gives a capacitor's
current as C tan(x) / x at x = omega h / 2, 3.3 % high at f_rf, while the integral of that current
is the capacitor's charge. The post fails on a figure at or under zero, because a negative one
would pass the row's maximum. A unit test puts kit cap_cmim capacitors on the pins in place of the
mixer, and the bench reads them within 0.1 % of their .ac values (38.30 and 54.96 fF).
``make bench-checks`` compares the figure with .ac runs at the LO trough and crest on the
schematic and on the extracted netlist.

The iip3 bench runs both levels in one deck and settles for twice the sizing's time, because
after 550 ns the gain still drifts by enough to put sidebands at -63 dBc on the IM3 bins. Its post
fails unless the fundamentals rise with slope 1 and the IM3 products at 1 and 4 MHz with slope 3,
each within 10 %, and it prints the lower of the two IIP3s. The input power of a tone is its peak
differential voltage squared over 2 x 50 Ohm.

The noise bench places its sources between pins, because the devices of the extracted netlist
are renumbered. Each load gets a source from VDD to its IF pin, and each switch one from its IF pin
to its LO pin. The deck sizes them in the same run. A .noise analysis at the operating point with
the LO at its common mode gives the differential IF noise of every extracted device, the loads'
4kT/RL is taken off, and what is left sets the switches' noise per ampere (0.96 times 2q at tt). In
the transient each switch source follows a quarter of the supply current. The post averages the IF
noise density over four coherent windows and the six bins from 0.5 to 3.5 MHz beside the gain tone,
and takes the double-sideband figure against a 50 Ohm differential source at 290 K, as the
reference thesis refers its noise to the antenna (section 4.3.2). The unit sources are trrandom
Gaussian sources, which repeat under the seed that signoff writes into the deck's header, where
trnoise did not repeat under any seed. runs/mixer_noise.md gives the repeat runs and the check of one
source's white level against its .noise density.

cg_loss_db is the schematic gain at the same corner minus the gain just measured. The schematic
gains are in views/mixer/prelayout.toml, written by ``make prelayout``, which records digests of
the netlist and the bias file and is refused when either has changed. ``make bench-checks`` holds
the bench figures against hand calculations and second simulations (runs/mixer_checks.md), and
``make sizing-checks`` holds the sizing model against the schematic (runs/mixer_sizing_checks.md).

Results
-------

The sized block on the RC-extracted netlist gave the figures below in ``signoff run
signoff/mixer.toml`` on commit 5f21f1f, run on all eight cores of the development machine. The
area is 78.5 by 90.285 um, which is 7,087 um2.

=============== ======== ======== ========== ========== ========== ========== ==========
corner          supply   gain     bandwidth  LO at IF   cg_loss    LO drive   RF pin
                (uA)     (dB)     (MHz)      (dBc)      (dB)       (uW)       (fF)
=============== ======== ======== ========== ========== ========== ========== ==========
tt              6.74     6.20     14.5       -79.7      0.57       26.3       75.1
ss_hot          7.81     6.24     13.4       -80.0      0.54       27.0       76.2
ff_cold         5.35     6.01     15.8       -79.1      0.60       25.9       74.0
ss_cold         4.86     7.43     13.2       -80.3      0.53       26.2       75.0
ff_hot_1v08     8.25     4.49     16.0       -78.3      0.61       24.1       75.4
ss_hot_low_r    7.92     4.50     15.9       -78.3      0.62       27.0       73.6
ff_cold_high_r  5.31     7.86     13.3       -80.8      0.52       25.9       76.6
tt_1v32         7.12     6.71     14.5       -80.3      0.57       29.0       75.0
ss_hot_1v32     8.25     6.75     13.4       -80.6      0.54       29.7       76.1
ff_cold_1v32    5.66     6.52     15.8       -79.7      0.61       28.5       73.9
limit           10       4        10         -40        +-1        40         100
=============== ======== ======== ========== ========== ========== ========== ==========

The supply current meets both its 80 uA row and the 10 uA budget row, and the gain, bandwidth,
nominal feedthrough, gain loss, LO drive and RF input rows hold at every corner. The LO drive at
the three binding corners is 25.9 to 27.0 uW, under the 28 uW that the LO buffer's power row
leaves for the mixer's pins. Over the 40 Monte Carlo samples at tt the worst LO at the IF was
-44.8 dBc, which meets its row.

The two offset rows are missed. Over the 40 samples the offset sigma is 5.35 mV against 5 mV, and
the mean plus and minus three sigma runs from -14.1 to +18.0 mV against +-15 mV. The mean of the
samples is 1.94 mV. The matching bench on the extracted netlist at tt without mismatch (``signoff
sim signoff/mixer.toml matching --corner tt --samples 0``) gives an offset of 0.018 mV, so the RC
extraction's LO and IF routing, coupling capacitances included, sets no systematic offset, and the
envelope follows from the sigma.

The offset attempts
~~~~~~~~~~~~~~~~~~~

Three sizings were carried to figures. The offset at tt goes as the gain at tt times the
switches' threshold sigma, which falls as 1/sqrt(WL), while the LO drive grows nearly as WL. Within
a fixed LO drive the offset therefore falls only with the gain at tt, and the levers of the plan
lower that gain for a given gain at the worst corner.

=========================== ============ ============== ============ ===============================
attempt                     offset sigma envelope        LO drive at  what bounds it
                            (40 samples) (40 samples)    the binding
                                                         corners
=========================== ============ ============== ============ ===============================
first sizing (dd41020)      5.33 mV      -14.0 to +17.9  31.6 to      the 40 uW LO drive row
                                         mV              32.9 uW
levers without the          4.18 mV      -11.5 to +13.6  26.3 uW at   VB settling of 3.1 us in every
settling target (ceb060a)                mV              ss_hot       bench
this sizing (5f21f1f)       5.35 mV      -14.1 to +18.0  25.9 to      the 28 uW LO line and the
                                         mV              27.0 uW      550 ns settling
=========================== ============ ============== ============ ===============================

The second attempt is the study's own choice without the settling target: a T/R reference,
64 by 16 um coupling capacitors and the 5.12 dB gain target, at 16 um switches, L = 0.5 um and a
0.065 V LO. Its model offset is 4.10 mV. The coupling capacitors load VB through the gate-bias
resistors and its replica runs on 0.245 uA, so its VB time constant is about 500 ns and every
bench must settle for 3.1 us in place of 0.55 us. Its LO drive on the extracted netlist
(``signoff sim signoff/mixer.toml lo_load --corner ss_hot`` on that sizing) is 26.3 uW at ss_hot,
and its gain is 5.06 dB at ss_hot_low_r and 5.33 dB at ff_hot_1v08 (the conversion bench, the
same way). The lo_load runs at tt and ff_cold did not finish within signoff's 30-minute limit of
a run, so the drive at those two corners is not known. Scaled from the benches' run times in the
two-core CI run of e254124, the mixer's sign-off would take about 75 to 80 minutes on two cores
with this sizing, an estimate that was not run.

The third attempt holds the settling to 550 ns, the time at which the benches fill the mixer's CI
share of 22 minutes on two cores. That rules out the larger coupling capacitors, and with them the
T/R law, whose current is lowest at cold with high-resistance passives, where it would slow VB
further. PTAT comes out best, at a model offset of 4.89 mV, and the block gives 5.35 mV. It meets
the LO line, which the first sizing missed by 5 uW, at the same offset.

The rows are therefore out of reach within the LO line and the benches' settling time together.
Closing them needs the coupling capacitors of the second attempt, and with them either benches
that start VB from the sizing's value, so that they need not settle for six time constants, or a
larger CI share for the mixer. Both are changes to the plan, proposed for review. The rows stay in
signoff/pending with these figures.

Where the LO charge goes
~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of the sized block took 51.0 uW of LO drive at tt and 57.7 uW at ss_hot_1v32,
against 32.5 uW on the schematic at tt. Two changes brought it to 32.1 and 36.2 uW.

The first is the LO on the middle diffusion. The kit gives each outer diffusion of a two-finger
unit 0.68 um2 and 4.68 um of perimeter a finger, against 0.38 um2 and 2.38 um for the shared
middle one. With the LO moved to the middle, the schematic at tt takes 26.7 uW in ``signoff sim
signoff/mixer.toml lo_load --corner tt --schematic``.

The second is the LO routing. The table below sums the coupling capacitors of the RC-extracted
netlist by the net at their other end, before (commit 04fb984) and after (commit 9a13966). LOP and
LON swing in antiphase, so the capacitance between them costs each pin twice its value.

===================== =========== =========== ========== ==========
other net             LOP before  LON before  LOP after  LON after
                      (fF)        (fF)        (fF)       (fF)
===================== =========== =========== ========== ==========
VSS                   5.71        6.40        2.19       2.15
LON or LOP            3.32        3.32        0.57       0.57
GP and GN             3.40        4.69        1.43       1.30
IBIAS                 1.64        2.61        0.46       0.42
IFP and IFN           2.19        1.90        1.90       1.80
total                 16.3        18.9        6.55       6.24
===================== =========== =========== ========== ==========

With the antiphase pair counted twice, the wiring fell from about 21 fF to about 7 fF a pin. Most
of what is left towards the IF, the gates and IBIAS is the PCell's own Metal1 beside its poly, so
routing cannot remove it. The sizing model adds 7 fF to each LO pin of this quad. For the sizing of commit 5f21f1f it
gives 29.3 uW at ss_hot_1v32 against the 29.7 uW of the extracted block, and 26.6 uW at ss_hot
against 27.0 uW.

Faults
------

Four faults, each a patch that signoff applies to a copy of the project, guard the tables, the
layout and the benches. swapped_tables makes the table reader return PMOS data for NMOS and must
fail ``make proof``. guard_ring_gap must fail ``make layout-check``. half_finger_switch draws MA1
with fingers of half the width in the description, so schematic and layout agree and LVS passes. The
unbalanced quad lets the LO through to the IF, and the fault must fail the nominal feedthrough row
(-34.2 to -36.8 dBc at the binding corners against -40 dBc, in ``signoff sim signoff/mixer.toml
conversion`` on a patched copy). It was first held to the offset envelope, which the sized block
itself misses, so it could not turn that row from pass to fail, and the feedthrough row costs one
conversion run a corner where the envelope costs 40 matching samples. short_load draws every RLP
segment at half its length in the layout only and must fail cg_loss; signoff's LVS also reports it,
because it compares the summed length of series resistor segments.

Corners beyond the binding three
--------------------------------

The binding rows hold at 1.2 V at typical, slow with high-resistance passives at 85 C and fast
with low-resistance passives at -40 C. signoff/mixer.toml adds seven corners, at which every row
that runs at the corners holds on the extracted netlist in every CI run.

=============== ======= ======= ============ ======= =====================================
corner          process passives temperature  VDD     crossing
=============== ======= ======= ============ ======= =====================================
ss_cold         ss      wcs     -40 C        1.2 V   slow and cold
ff_hot_1v08     ff      bcs     85 C         1.08 V  fast and hot at the low supply
ss_hot_low_r    ss      bcs     85 C         1.2 V   slow with low-resistance passives
ff_cold_high_r  ff      wcs     -40 C        1.2 V   fast with high-resistance passives
tt_1v32         tt      typ     27 C         1.32 V  high supply
ss_hot_1v32     ss      wcs     85 C         1.32 V  high supply
ff_cold_1v32    ff      bcs     -40 C        1.32 V  high supply
=============== ======= ======= ============ ======= =====================================

The Monte Carlo rows run at tt only.
