Mixer
=====

The mixer is a double-balanced switched transconductor for the 2.4 GHz receiver. Four NMOS
switches take the RF on their gates and the LO on their sources, so no device is stacked and the
whole LO swing reaches the gate-source voltage. Each IF pin sums one switch whose source is on LOP
and one on LON, so the LO fundamental cancels at the IF in a matched quad.

The switches are biased by an LO-driven replica. MR1 and MR2 copy one switch pair with gate and
drain tied to the bias node, which is the IBIAS pin, and their sources on LOP and LON. The reference
current flows into IBIAS, so the bias node settles where the replica's average current under the
real LO equals the reference. CD filters the ripple at twice the LO frequency, and RBP and RBN carry
the bias to the switch gates behind the RF coupling capacitors CCP and CCN.

Sizes are a first cut in designs/mixer/sizing.toml, chosen without the device tables. The sizing study
replaces them in a later release.

Pins
----

=========== ========= ====================================================================
pin         direction function
=========== ========= ====================================================================
RFP, RFN    in        differential RF, AC coupled inside
LOP, LON    in        differential LO, DC coupled to the switch sources, which sink the
                      switch current
IBIAS       in        reference current into the replica, the bias node itself
IFP, IFN    out       differential IF
VDD         supply    1.2 V
VSS         supply    ground, substrate and guard-ring tie
=========== ========= ====================================================================

Devices
-------

Every matched transistor is listed once for each drawn unit of two 2 um fingers, so the schematic
and the extracted netlist carry the same number of mismatch samples. The resistors are drawn as
series segments of equal length.

=================== ============= ================= ============================== =========
device              kind          connections       size                           group
=================== ============= ================= ============================== =========
MA1_1 to MA1_4      sg13_lv_nmos  IFP, GP, LON      2 x 2 um, L 0.35 um, each unit quad
MA2_1 to MA2_4      sg13_lv_nmos  IFN, GN, LON      2 x 2 um, L 0.35 um, each unit quad
MB1_1 to MB1_4      sg13_lv_nmos  IFN, GP, LOP      2 x 2 um, L 0.35 um, each unit quad
MB2_1 to MB2_4      sg13_lv_nmos  IFP, GN, LOP      2 x 2 um, L 0.35 um, each unit quad
MR1_1, MR2_1        sg13_lv_nmos  IBIAS, IBIAS,     2 x 2 um, L 0.35 um            quad
                                  LOP or LON
RLP, RLN            rppd          VDD to IFP, IFN   w 0.5 um, 2 segments of 12 um  loads
RBP, RBN            rppd          IBIAS to GP, GN   w 0.5 um, 2 segments of 20 um  gate_bias
CCP, CCN            cap_cmim      GP to RFP,        20 x 20 um                     coupling
                                  GN to RFN
CD                  cap_cmim      IBIAS to VSS      30 x 30 um                     decoupling
=================== ============= ================= ============================== =========

The bulk of every transistor is VSS. The LO common mode is 0.4 V and the amplitude 0.4 V peak on
each side, so the LO trough sits at 0 V and no source junction is forward biased. IBIAS is 4 uA.

Layout
------

The quad and the replica are drawn as unit cells of the kit's nmos PCell in two rows, one above and
one below a routing channel. From left to right the rows read as follows, with a dummy unit at
each end that has all its terminals tied to VSS.

===== ==========================================================
row   units
===== ==========================================================
upper MA1 MB2 MB1 MA2 MR1 MA1 MB2 MB1 MA2
lower MA2 MB1 MB2 MA1 MR2 MA2 MB1 MB2 MA1
===== ==========================================================

Each switch thus has its four units placed symmetrically about the block's centre. The channel
between the rows carries LOP, LON, IBIAS, GP and GN on Metal3, and the IF drains run on Metal3
outside the rows.

The LO must couple alike into IFP and IFN, or it appears at the IF even with matched devices. The
mirror about the vertical axis swaps IFP with IFN and GP with GN, so every LO shape must map onto
its own net under it. Each LO net therefore rises on Metal4 at both plus and minus x (LOP at 0.8 um,
LON at 1.6 um). The IF and gate tracks of row B are in the reverse order of row A's, so the track
that lies nearer the devices carries IFP in one row and IFN in the other, and a full-width IBIAS
track in both rows shields the gate tracks from the LO tracks.

On the layout of commit 01f852e, with one riser for each LO net and the same track order in both
rows, the extracted netlist coupled LOP 0.30 fF more into IFP than into IFN, and
``signoff run signoff/mixer.toml`` measured -39.3 dBc of LO at the IF at tt with nominal devices,
against -119 dBc on the schematic. The two risers and the reversed IF tracks brought it to
-58.7 dBc. Row B's gate tracks then still sat open to its LO tracks, and LON coupled 0.8 to 0.9 fF
more into one gate net than into the other, depending on their order. That gave a nominal offset
of +2.0 or -1.75 mV, and the IBIAS shield brought it to 0.13 mV with -58.5 dBc of LO. These
figures came from ``signoff sim signoff/mixer.toml conversion --corner tt`` on scratch copies of
the tree while the layout was changed. A closed ptap guard ring of diffusion, contacts and Metal1 surrounds the quad and
is tied to VSS. The IF routes from the quad up to the loads are mirror images about the vertical
axis. The four load segments are interleaved as RLP RLN RLP RLN between two dummy segments tied to
VSS. The gate-bias resistors stand beside the ring, the coupling capacitors at the left and right
edges, with the RF pins on their bottom plates, and CD under the ring.

Every pin is labelled on its metal in the top cell. IFP, IFN, VDD, LOP and LON are on Metal4, RFP,
RFN and VSS on Metal5, and IBIAS on TopMetal1.

`make layout-check` confirms the guard ring, the dummies at the row ends and the mirrored IF
routes. The fault guard_ring_gap leaves out the right side of the ring and must make it fail.

Area
----

The block measures 83.2 by 71.6 um, which is 5,957 um2 against the limit of 20,000 um2. The figure
is mixer.area_um2 of `signoff run signoff/mixer.toml` on commit 19b61c8.

Power budget
------------

The receiver front end must stay under about 100 uW, and the mixer's supply current is only part
of what it costs. LOP and LON sink the switch current and load the LO buffer with their
capacitance, so the sizing must count, against the mixer's share of the front end's budget, both
VDD times the supply current and, for each LO pin, the pin's capacitance times the peak-to-peak LO
swing times the LO frequency times VDD. This is what a buffer that charges the pin from the supply
draws.

`make lo-load` measures the LO pin load of the first cut on the schematic at the typical corner.
On commit 19b61c8 it gave the following.

============================================================= ==========
quantity                                                      value
============================================================= ==========
LOP capacitance, AC at the LO common mode                     41.4 fF
LOP charge per LO cycle over the swing, after 400 ns settling 35.7 fF
drive power for each LO pin at 0.4 V peak, 2.448 GHz, 1.2 V   84 uW
============================================================= ==========

The two ways of measuring the load agree within 15 %, which rules out a factor of 2 in either.
We take the large-signal figure for the power. At these sizes the LO
drive alone takes 168 uW, so the first cut does not fit the front end. The sizing study must meet
the budget with the drive counted, with narrower switches, a smaller swing or a resonant LO drive,
and this stays open in signoff/pending under planned:mixer:sizing.

Benches
-------

Three benches under benches/mixer/ measure the binding rows. Each is a plain ngspice deck that
instantiates the block, feeds it from {vdd} and takes cif, rf_amp and f_lo from the corner. The
RF, LO and IBIAS sources and the IF loads are ideal and belong to the bench. The deck writes the
differential IF and the supply current on a uniform grid over its window, and
``python -m ninversionsizer.post BENCH`` takes a coherent FFT with a rectangular window and prints
the figures.

============ ======================================================= =============================
bench        stimulus and window                                     prints
============ ======================================================= =============================
conversion   RF at f_lo + 2 MHz, 500 ns holding 1224 LO cycles and   cg_db, lo_if_dbc, idd_ua,
             one IF cycle                                            cg_loss_db
bandwidth    four RF tones at once, for IF tones at 2, 10, 20 and    if_bw_mhz
             40 MHz, in the same 500 ns window
matching     RF at f_lo + 8 MHz, 125 ns holding 306 LO cycles and    if_offset_mv, lo_if_dbc
             one IF cycle, one Monte Carlo sample a run
============ ======================================================= =============================

Every bench settles for 400 ns before its window. VB settles with a time constant of about 54 ns at
ss_hot, the slowest corner, so that is more than seven time constants. The RF amplitude is
rf_amp peak, split as plus and minus half of it on RFP and RFN, and the LO is 0.4 V plus and minus
0.4 V on LOP and LON. The transient step is held under 40 ps, about ten points an LO cycle.
Against a 10 ps step on the schematic at tt, the gain moved by 0.003 dB and the supply current by
0.07 %, at a quarter of the run time.

The limits file writes f_if as 2M, which ngspice reads as 2 mHz. The decks therefore set the IF by
the window, one cycle in 500 ns, and the post script reads SIGNOFF_F_IF with M as mega and fails
unless it falls on a whole bin of the window. It fails in the same way for an LO that does not fit
the window, a missing or truncated data file, unevenly spaced samples, and a carrier that stands
less than 20 dB over the median of the other bins. A spur under that floor is read as the floor,
which can only be pessimistic.

The IF bandwidth is interpolated on a log frequency axis between the first tone that falls 3 dB
under the 2 MHz tone and the one before it. When no tone is 3 dB down, the bench prints 40 MHz,
which is then a lower bound. With all four tones at rf_amp the 2 MHz gain differed from a
single-tone run by 0.002 dB on the schematic.

cg_loss_db is the schematic gain at the same corner minus the gain just measured. The schematic
gains are in views/mixer/prelayout.toml, written by ``make prelayout`` from
``signoff sim signoff/mixer.toml conversion --schematic``. The file carries a digest of the
committed netlist, and the post script refuses it when the netlist has changed since.

``make bench-checks`` holds the bench figures against hand calculations from the device tables
and against second simulations built from the same decks. Its report is runs/mixer_checks.md. In
weak inversion the simulated gain follows CG = gm RL a / UT, where a is the LO amplitude on each
side. This is n times eq. 5.23 of the FD-SOI receiver front-end thesis (Section 5.2.2), because the
LO drives the sources, which enter the exponent with 1/UT rather than 1/(n UT). ``make mc RUNS=N``
runs the matching bench for more samples than sign-off does and writes runs/mixer_mc.md.

Results
-------

The first cut on the extracted netlist gave the figures below in ``signoff run
signoff/mixer.toml`` on commit db9a5eb, the CI run of that commit. IF bandwidth was 40 MHz, the
lower bound, at every corner, and the area is 5,957 um2.

=============== ============= =========== ============= ============
corner          supply (uA)   gain (dB)   LO at IF      cg_loss (dB)
                                          (dBc)
=============== ============= =========== ============= ============
tt              50.4          10.40       -58.5         0.36
ss_hot          49.2          9.90        -58.1         0.34
ff_cold         51.1          11.01       -59.1         0.38
ss_cold         46.9          12.10       -60.3         0.33
ff_hot_1v08     51.0          8.45        -56.6         0.39
ss_hot_low_r    50.3          8.39        -56.5         0.40
ff_cold_high_r  50.0          12.53       -60.7         0.32
tt_1v32         52.9          10.81       -58.9         0.36
ss_hot_1v32     51.6          10.31       -58.5         0.34
ff_cold_1v32    53.6          11.41       -59.5         0.38
limit           at most 80    at least 4  at most -40   within +-1
=============== ============= =========== ============= ============

Over the 40 Monte Carlo samples at tt, the offset sigma was 7.52 mV against a limit of 5 mV, the
mean plus and minus three sigma ran from -24.3 to +20.8 mV against +-15 mV, and the LO at the IF
reached -32.7 dBc in the worst sample, with 7 samples over -40 dBc. These three rows are missed
and stay open in signoff/pending until the sizing study replaces the first cut. ``make mc
RUNS=200`` gave 7.20 mV of sigma and a mean of 0.11 mV on the same layout (runs/mixer_mc.md).

Faults
------

Two faults guard the benches, each a patch that signoff applies to a copy of the project.
half_finger_switch draws MA1 with fingers of half the width, 1 um instead of 2 um, in the
description, so schematic and layout agree and only the offset can show it. The unit cell of the
quad takes an even finger count only, which rules out halving the count. On the schematic at tt
the fault gives a systematic offset of 64 mV (``signoff sim signoff/mixer.toml matching
--schematic --corner tt --samples 0`` on a patched copy of commit 06bc093). It must fail if_offset_envelope, but the first cut
already fails that row through its mismatch, so the fault cannot count as a catch until the sizing
brings the offset sigma under 5 mV. It stays open in signoff/pending.

short_load draws both segments of RLP at half their length in the layout only. On a patched copy
of commit 06bc093, ``signoff sim signoff/mixer.toml conversion --corner tt`` gave 8.37 dB of gain
against 10.44 dB clean, so cg_loss reads 2.39 dB and fails. Note that signoff's LVS also reports this fault,
because it adds up series resistor segments and compares their length, so cg_loss is not the only
check that sees a load of the wrong length.

Corners beyond the binding three
--------------------------------

The binding rows hold at 1.2 V at typical, slow with high-resistance passives at 85 C and fast
with low-resistance passives at -40 C. The matching bench alone cannot close the rest of the
range, because with nominal devices its offset and feedthrough are near zero whatever the gain.
signoff/mixer.toml therefore adds seven corners, at which every row that runs at the corners
holds, on the extracted netlist, in every CI run.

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
