Design review findings
======================

The plan was reviewed once before any design work, and every finding changed it. This table keeps
each finding with the case that showed it, the change we made and the test or run that covers it
in this repository. A finding whose part is not built yet says so, and its part stays open in
signoff/pending.

Findings 9 and 10 come from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The replica's drain sits at VB while the switches' drains sit near the IF level, so DIBL
       makes each switch carry 1.5 to 2.2 times the width ratio. A quad sized for 60 uA drew 87
       to 116 uA over process, temperature and supply.
     - high
     - The sizing takes the switch-to-replica ratio from the tables at each device's own VDS, at
       every sizing corner and at 1.08 and 1.32 V, and the supply-current hand check uses it.
     - `make bench-checks` predicts the supply current from the tables at each device's own VDS
       within 1.6 % of the conversion bench at the three binding corners, where taking the
       switch drains at VB misses by 27 to 30 % (the bench check report, check 4). The sizing study
       is not built yet (planned:mixer:sizing).
   * - 2
     - VB settles with a 60 to 70 ns time constant, so a bench that settles for 200 ns still reads
       the supply current 9 to 10 % high.
     - medium
     - Every bench settles for at least five VB time constants at the slowest corner, written to
       sizing.toml by the sizing.
     - Every bench settles for 400 ns, over seven time constants of the 54 ns measured at ss_hot.
       `make bench-checks` doubles the settling time at ss_hot on the schematic, and every figure
       moved by under 1 % (the bench check report, check 5).
   * - 3
     - PSP's operating-point capacitances are intrinsic only, so the planned tables gave an fT
       several times too high in weak inversion, and the planned proof measured a third quantity.
     - high
     - The tables store total Cgg, Cgs and Cdd, and the proof drives the source and reads
       Im(i_gate)/omega, which is the stored Cgs.
     - `make proof` in every CI run (Cgs within 10 % of Im(i_gate)/omega at ten points off the
       grid), and tests/test_proof.py, test_cgg_against_gate_drive (stored Cgg within 5 % of a
       gate-driven AC run for both devices).
   * - 4
     - A table taken at 2 um fingers misses the current of 1 um and 5 um fingers by 11 to 63 %.
     - high
     - Every table-sized MOS device uses 2 um fingers and varies only the finger count.
     - tests/test_devices.py, test_mos_limits, and tests/test_lookup.py, test_finger_width: in
       both, 2 um passes and 1.99 um fails. `make proof` checks finger counts from 1 to 12
       against ngspice.
   * - 5
     - The kit draws a 2 nm length deviation for each instance, which sets an offset floor that
       width does not remove (5.8 mV sigma for a quad at L = 0.13 um).
     - high
     - The quad uses L of at least 0.35 um, and every drawn unit of two fingers is its own
       instance in the description, so the schematic and the extracted netlist carry the same
       mismatch samples. The sizing's offset estimate adds the length term.
     - tests/test_netlist.py, test_quad_length (18 quad instances at 0.35 um), tests/test_mixer.py,
       test_quad_too_short, and signoff's lvs on every CI run (29 devices match). The matching
       bench runs 40 samples on the extracted netlist in every CI run. The offset estimate is not
       built yet (planned:mixer:sizing).
   * - 6
     - With matched devices the LO fundamental cancels at the IF, so a feedthrough row at the
       nominal corners passes any design. Kit mismatch gave 0.50 mV worst over 24 samples.
     - medium
     - The matching bench prints the LO component against the IF carrier in each of 40 Monte
       Carlo samples, and a row holds every sample at -40 dBc.
     - benches/mixer/matching.sp on 40 samples in every CI run. The first cut misses the row
       (-32.7 dBc in the worst sample), so it stays open in signoff/pending until the sizing.
   * - 7
     - The binding corners pair high resistance with heat, so they lie within 0.7 dB, while fast
       transistors with low-resistance passives at 85 C and 1.08 V lose 2.0 dB.
     - medium
     - The sizing runs at the binding corners and the four crossings and holds 5 dB on the
       schematic at the worst of them.
     - The four crossings are corners of signoff/mixer.toml, so every row holds there on the
       extracted netlist in CI. The sizing at the crossings is not built yet
       (planned:mixer:sizing).
   * - 8
     - The datasheet read a file of the sign-off run that it was compared in, and `make` followed
       by `make test` would have run sign-off twice.
     - medium
     - The datasheet is built after sign-off and is not in [[rebuilt]]. CI runs `make test` alone.
     - .ci/run calls only `make test`, which runs `signoff run` once. The datasheet itself is not
       built yet (planned:mixer:datasheet).
   * - 9
     - The mixer row allows 96 uW from the supply and the LO drive power appears in no row, so
       a mixer could pass every row with LO pins that no buffer can drive within the front end's
       100 uW. `make lo-load` on the first cut gave 35.7 fF and 84 uW for each LO pin at 0.4 V peak.
     - high
     - The mixer's sizing counts the supply power and, for each LO pin, its capacitance times the
       peak-to-peak swing times the LO frequency times VDD against its share of 100 uW. The rule
       is written in the mixer's design note, section Power budget.
     - Not built yet. It stays open under planned:mixer:sizing with the first cut's figures.
   * - 10
     - The run that closes the temperature and supply ranges was the matching bench, which prints
       only offset and feedthrough. A mixer that loses gain at fast, hot and 1.08 V would pass it.
       Not simulated here, because no conversion bench exists yet.
     - medium
     - The conversion and bandwidth benches run on the extracted netlist at the four crossings
       and at 1.32 V, held to the binding gain, current and bandwidth limits. The rule is written
       in the mixer's design note, section Corners beyond the binding three.
     - signoff/mixer.toml adds the four crossings and the three binding corners at 1.32 V as
       corners, so the conversion and bandwidth benches hold gain, supply current and bandwidth
       there on the extracted netlist in every CI run. The rule is in the mixer's design note,
       section Corners beyond the binding three.
