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
outside the rows. A closed ptap guard ring of diffusion, contacts and Metal1 surrounds the quad and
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

Corners beyond the binding three
--------------------------------

The binding rows hold at 1.2 V at typical, slow with high-resistance passives at 85 C and fast
with low-resistance passives at -40 C. Before the corners count as closed, the conversion and
bandwidth benches are also run on the extracted netlist at the four crossings (slow and cold,
fast and hot at 1.08 V, slow transistors with low-resistance passives and the reverse) and at
1.32 V, and gain, supply current and bandwidth are held to the binding limits there. The matching
bench alone cannot close them, because with nominal devices its offset and feedthrough are near
zero whatever the gain. The benches come in a later release, and the run stays open in
signoff/pending under planned:mixer:crossings.
