Device tables
=============

The sizing does not simulate a transistor for every trial size. It reads the device's small-signal
quantities from gm/ID tables, which hold one DC sweep of VGS for every length, VDS and VSB on a
fixed grid. Each table covers one device at one corner and temperature, and one batch ngspice run
per corner and temperature sweeps both devices at once. The tables are built into build/tables
and are not committed.

Contents
--------

There is one table file for each device, corner and temperature, named after all three (for
example sg13_lv_nmos_mos_tt_27C.npz). That gives 30 files.

=============== =============================================================================
axis            values
=============== =============================================================================
device          sg13_lv_nmos, sg13_lv_pmos
corner          mos_tt, mos_ss, mos_ff, mos_sf, mos_fs of cornerMOSlv.lib
temperature     -40, 27 and 85 C
L               0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 5 um (11 values)
VGS             0 to 1.2 V in steps of 10 mV (121 values)
VDS             5, 10, 25 and 50 mV, then 0.1 to 1.2 V in steps of 0.1 V (16 values)
VSB             0, 0.2, 0.4 and 0.6 V
=============== =============================================================================

Every device in the sweep has 4 fingers of 2 um, and the source is grounded. For the PMOS the
voltages are applied with the opposite sign, so every axis is a magnitude, and ID, VTH and VDSAT
are stored as magnitudes too. Each file holds the arrays below, indexed [L, VGS, VDS, VSB], and a
header with the kit, a digest of the model files, the axes and the command that made it. The
reader checks the header against the device, corner and temperature asked for. The header also
holds a format number, 3 since the junctions were stored apart, and the reader refuses a table
of another format and asks for it to be rebuilt.

======== ==== =====================================
quantity unit PSP operating-point values
======== ==== =====================================
id       A    ids
gm       S    gm
gds      S    gds
gmb      S    gmb
vth      V    vth
vdss     V    vdss
cgg      F    cgg + cgsol + cgdol
cgs      F    cgs + cgsol
cdd      F    cdd + cgdol + cjd
css      F    css + cgsol + cjs
cjd      F    cjd
cjs      F    cjs
======== ==== =====================================

Cgg, Cgs, Cdd and Css are totals that include the overlap and junction parts, so Cdd and Css are
the whole capacitance of the drain and source nodes. Cjd and Cjs are those nodes' junctions alone,
so that a user can put another diffusion's junction on a terminal. The mixer does this, because it
draws the LO on the shared middle diffusion of each two-finger unit. The PSP operating-point
capacitances are intrinsic only, and an fT taken from the intrinsic Cgg comes out several times too
high in weak inversion.

Lookup
------

``lookup.load(device, corner, temperature)`` reads one table, and ``Table.at(length, vgs, vds,
vsb, fingers, finger_width)`` returns every quantity at any point inside the grid. The arguments
are broadcast against each other, so a whole sweep is one call. The interpolation is linear in
log L and in the three voltages, except that the VDS cells under 50 mV are linear in log VDS,
because ID goes nearly as VDS there. ID and the capacitances are interpolated as their logarithm, and
gm, gds and gmb as their ratio to ID, because gm turns negative near VGS = 0 in several tables,
where the drain current is mostly leakage. Currents, conductances and capacitances are then scaled
by the finger count over 4. The finger width must be the table's 2 um, and a point outside any
axis is an error that names the axis and its range.

Besides the stored quantities, ``at`` returns these:

======= ===== ================================================
name    unit  definition
======= ===== ================================================
gm_id   1/V   gm / ID
gm_gds        gm / gds
ft      Hz    gm / (2 pi Cgg)
id_w    A/um  ID over the total width, fingers x 2 um
n             EKV slope factor of the curve
ic            EKV inversion coefficient ID / IS
======= ===== ================================================

The inversion coefficient follows the EKV model, in which gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)).
For every (L, VDS, VSB) curve we take n from the peak of gm/ID, n = 1 / (UT max(gm/ID)). Going
up in VGS from the peak, gm/ID first falls to 0.9 of its peak at IC = 0.1235 by the relation
above, so the specific current IS is the ID at that point divided by 0.1235. Both n and log IS are
interpolated between curves like the other quantities, and IS is scaled by the finger count.

The interpolation holds every column in one flat array in which each corner of a table cell is
a fixed offset from the cell's first row. A block of a few thousand points then costs one search
per axis, one gather of the 16 corner rows and one matrix product with the corner weights. It
gives scipy's RegularGridInterpolator results to rounding and is nearly three times as fast
(runs/tables.md).

``Table.channel(length, vgs, vds, vsb=0.0, fingers=4, finger_width=2.0)`` serves devices whose
VDS goes to zero or below, such as the bias replica of the mixer over an LO cycle. It takes the
terminals as given and returns ID into the drain and gm, gds and gmb as dID/dVG, dID/dVD and
dID/dVB, with Cgg, Css and Cdd. From the first VDS point up it is ``at``. For a negative VDS the
device is looked up with drain and source swapped, at VGD = VGS - VDS, -VDS and VDB = VSB + VDS,
and the results are mapped back to the terminals as below (primes mark the swapped lookup).

======== ===============================
quantity reversed device
======== ===============================
id       -id'
gm       -gm'
gds      gm' + gds' + gmb'
gmb      -gmb'
cgg      cgg'
css      cdd'
cdd      css'
cjs      cjd'
cjd      cjs'
======== ===============================

Between zero and the first VDS point of 5 mV the current follows the weak-inversion law: it is
the lookup at 5 mV times (1 - exp(-VDS/UT)) / (1 - exp(-5 mV/UT)), on either side, so ID goes
through zero at VDS = 0 and meets the table at 5 mV. gm and gmb scale with it and gds is its
slope, so gds is the same on both sides of zero. A VGD, VDS or VDB outside the table is an error
that names it, so a reversed device whose drain falls under the bulk (VDB under 0 V) is
refused.

Note that the swap is exact for the channel but not for the junctions. For an even finger count
the kit's subcircuit gives the source the larger diffusion (AS 2.12 um2 against AD 1.52 um2 for
four 2 um fingers), so a reversed device's Css and Cdd carry the junction of the other diffusion
and jump across VDS = 0. On the tables of commit 7cdccca + uncommitted changes,
``lookup.load("sg13_lv_nmos").channel(0.35, 0.3, [0, -0.0025], 0.2)`` gives Css 7.98 and
7.19 fF and Cdd 7.08 and 8.10 fF.

Two inverse lookups give VGS on the strong-inversion side of the gm/ID peak for a wanted gm/ID
(``vgs_for_gm_id``) or a wanted IC (``vgs_for_ic``).

Commands
--------

=============== =================================================================================
command         what it does
=============== =================================================================================
``make tables`` Builds all 30 tables into build/tables, one ngspice run per corner and
                temperature, run in parallel. It reruns when tables/build.py or kit.py changes.
``make charts`` Draws the four charts below into doc/tables from the built tables.
``make proof``  Checks the tables against independent ngspice decks (see Proof).
``make speed``  Times the table build against one ngspice run per point, and the lookup.
=============== =================================================================================

The build must stay within 10 minutes on 2 cores. ``taskset -c 6,7 make tables`` took 119 s on
commit 7cdccca + uncommitted changes, with the 16-point VDS axis.

The unit tests use a small table in tests/cases/tables (mos_tt at 27 C on a coarser grid), made
by ``python -m ninversionsizer.tables.build small --out tests/cases/tables``.

Charts
------

The charts were made by ``make charts`` on commit 4c9d062. They show both devices at mos_tt,
27 C, VDS = 0.6 V and VSB = 0 V for L = 0.13, 0.35, 1 and 5 um. Points with ID below 1 pA are
left out, because the current there is mostly leakage, and so are points with gm/ID below 2 /V.
The charts drawn against gm/ID keep only the strong-inversion side of the gm/ID peak, because
gm/ID falls slightly again below its peak and the curves would fold back on themselves.

.. figure:: tables/gm_id_ic.png
   :width: 100%

   gm/ID against the inversion coefficient.

.. figure:: tables/ft_gm_id.png
   :width: 100%

   Transit frequency against gm/ID.

.. figure:: tables/gm_gds_gm_id.png
   :width: 100%

   Intrinsic gain against gm/ID.

.. figure:: tables/id_w_gm_id.png
   :width: 100%

   Current density against gm/ID.

Note that the NMOS intrinsic gain at VDS = 0.6 V stays below 70 at every length charted, while the
PMOS gain rises to several thousand at L = 5 um in weak inversion.

Proof
-----

``make proof`` compares the tables with independent ngspice decks at ten points that lie off
every grid line and differ in device, corner, temperature, length, finger count and all three
voltages. Each deck gives ID as the source current, gm as the central difference over VGS plus and
minus 1 mV, and Cgs as Im(i_gate)/omega under a 1 MHz AC drive on the source. Every value must lie
within 10 % of the deck's. The run also checks that at least three points are in weak inversion
(IC under 0.1), three in moderate inversion and three are PMOS, and that at one point or more the
other device's table is more than 10 % off, so a swapped reader cannot pass. CI runs the proof on
every build, and the swapped_tables fault checks that it fails when the reader swaps the devices.

Two more points are looked up through ``Table.channel``, one at 18 mV of VDS and one reversed at
-72 mV, which the table sees as VGD 0.327 V, VDS 0.072 V and VDB 0.298 V. Both must lie off the
grid lines as the table sees them. Their decks are the same, except that the capacitance judged is
Css, the source node's own capacitance, read as -Im(i_source)/omega under the same source drive.
The deck measures the magnitudes of ID and gm, so the reversed point compares them with -ID and
-gm of ``channel``. The same 10 % limit holds.

The run of ``make proof`` on commit 7cdccca + uncommitted changes gave the errors below, in
percent of the deck's value. The ten table points gave the same figures as on commit a033da7.

== ====== ====== ===== ====== ======= ====== ====== ====== ====== ====== ============
#  device corner T (C) L (um) fingers VGS    VDS    VSB    ID     gm     Cgs or Css
== ====== ====== ===== ====== ======= ====== ====== ====== ====== ====== ============
1  NMOS   tt     27    0.42   3       0.207  0.63   0.13   -2.5   -2.9   -0.6
2  NMOS   ss     85    0.15   8       0.486  0.85   0.05   -5.4   -2.6   +5.3
3  NMOS   ff     -40   1.25   2       0.223  0.25   0.33   -1.4   -1.8   -1.6
4  NMOS   sf     27    0.21   6       0.533  0.45   0.27   -4.2   -3.0   +0.7
5  NMOS   fs     85    4      1       0.203  1.05   0.55   -0.5   -0.5   -2.5
6  PMOS   tt     -40   0.3    5       0.443  0.75   0.07   -2.5   -2.3   -0.8
7  PMOS   ss     27    2.5    10      0.363  0.37   0.45   +0.0   -0.2   +4.0
8  PMOS   ff     85    0.6    4       0.217  0.15   0.15   -1.5   -2.1   +1.6
9  PMOS   sf     -40   0.9    7       0.546  1.15   0.35   -0.6   -0.1   -0.0
10 PMOS   fs     27    1.8    12      0.412  0.55   0.50   -0.7   -1.3   -0.8
11 NMOS   tt     27    0.3    4       0.315  0.018  0.25   -7.0   -7.7   +1.9 (Css)
12 NMOS   ff     85    0.45   6       0.255  -0.072 0.37   -7.7   -7.7   -2.8 (Css)
== ====== ====== ===== ====== ======= ====== ====== ====== ====== ====== ============

Points 1, 3, 7 and 8 are in weak inversion and the others in moderate inversion. The first version
of the lookup interpolated gm linearly wherever it was not positive in the whole table, and at point 7
it was 10.5 % high, because gm grows by several times across one VSB cell in weak inversion. Since
then gm, gds and gmb are interpolated as their ratio to ID, which hardly changes across a cell.
Points 11 and 12 pass with less room than the others, at about -7 to -8 % in ID and gm.
A unit test also compares the stored Cgg with Im(i_gate)/omega under a 1 MHz drive on the gate, for
both devices at L = 0.25 um, VGS = 0.5 V and VDS = 0.6 V, within 5 %.
