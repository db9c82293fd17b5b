Design review findings
======================

The plan was reviewed before any design work, and its sizing, budget and LNA parts again before
the sizing began. Every finding changed it. This table keeps each finding with the case that
showed it, the change we made and the test or run that covers it in this repository. A finding
whose part is not built yet says so, and its part stays open in signoff/pending.

Findings 1 to 8 come from the first review, 9 to 13 from the second and 14 to 21 from the
third. Finding 22 came from a schematic LNA made apart from the project as a reference. Findings P1 and P2 came
from our own reading of the plan and the specification before the second review.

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
       switch drains at VB missed by 27 to 30 % on the first cut. On the sized block the same
       prediction is within 0.6 % at the three binding corners (the bench check report, check 4),
       and the sizing model's supply current is checked against the schematic transient at tt in
       the sizing check report.
   * - 2
     - VB settles with a 60 to 70 ns time constant, so a bench that settles for 200 ns still reads
       the supply current 9 to 10 % high.
     - medium
     - Every bench settles for at least five VB time constants at the slowest corner, written to
       sizing.toml by the sizing.
     - Every bench settles for 550 ns, which the sizing writes as six times its slowest VB time
       constant (91.5 ns). `make bench-checks` doubles the settling time at ss_hot on the
       schematic for all four benches, and every figure moved by under 1 % or its stated limit
       (the bench check report, check 5).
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
     - tests/test_netlist.py, test_quad_length (18 quad instances of at least 0.35 um),
       tests/test_mixer.py, test_quad_too_short, and signoff's lvs on every CI run (22 devices
       match after series segments are merged). The matching bench runs 40 samples on the
       extracted netlist in every CI run. The sizing report gives the length term of the offset
       estimate (0.14 mV of 4.87 mV), and the sizing check report measures it with the kit's length
       mismatch scaled up.
   * - 6
     - With matched devices the LO fundamental cancels at the IF, so a feedthrough row at the
       nominal corners passes any design. Kit mismatch gave 0.50 mV worst over 24 samples.
     - medium
     - The matching bench prints the LO component against the IF carrier in each of 40 Monte
       Carlo samples, and a row holds every sample at -40 dBc.
     - benches/mixer/matching.sp on 40 samples in every CI run. The first cut missed the row
       (-32.7 dBc in the worst sample). The sized block meets it on the extracted netlist, at
       -45.0 dBc in the worst of the 40 samples (the mixer's design note, section Results) and
       -44.7 dBc in the worst of 200 (`make mc RUNS=200`, runs/mixer_mc.md).
   * - 7
     - The binding corners pair high resistance with heat, so they lie within 0.7 dB, while fast
       transistors with low-resistance passives at 85 C and 1.08 V lose 2.0 dB.
     - medium
     - The sizing runs at the binding corners and the four crossings and holds 5 dB on the
       schematic at the worst of them.
     - The four crossings are corners of signoff/mixer.toml, so every row that runs at the
       corners is held there on the extracted netlist in CI. The sizing study holds its 6 dB gain
       target at all 13 sizing corners in the model (6.03 dB at ss_hot_low_r, the sizing report),
       and the extracted block gives 5.29 dB there against the 4 dB row.
   * - 8
     - The datasheet read a file of the sign-off run that it was compared in, and `make` followed
       by `make test` would have run sign-off twice.
     - medium
     - The datasheet is built after sign-off and is not in [[rebuilt]]. CI runs `make test` alone.
     - .ci/run calls only `make test`, which runs `signoff run` once. The datasheet itself is not
       built yet (planned:mixer:datasheet).
   * - 9
     - The LNA as planned cannot reach 15 dB of voltage gain at ss_hot with 30 uA into 100 fF.
     - high
     - The LNA gets 40 uA (48 uW) of the front end, the mixer's LO drive row is 40 uW, and the
       off-chip parts take the Q of the thesis's parts.
     - The LNA sizing report (runs/lna_sizing.md, section At 30 uA) runs the chosen LNA with its
       reference set for 29 uA: 11.10 dB at ss_hot against 12.57 dB at the 37.5 uA target, so the
       40 uA share stands. The mixer's LO drive row is in signoff/mixer.limits.toml.
   * - 10
     - The replica's least VDS is VB minus the LO crest, which falls under the tables' first point
       of 0.05 V and turns negative, so the model would stop at the amplitude floor it is meant
       to explore.
     - high
     - The VDS axis adds 5, 10 and 25 mV, and a reversed device is looked up with drain and source
       swapped (Table.channel). The sizing model reads the replica through it.
     - ``make proof`` points 11 (VDS 18 mV) and 12 (VDS -72 mV) pass within 10 % (the device
       tables note, section Proof). The chosen point's VB sits at 0.14 to 0.34 V over the sizing
       corners with the LO crest at 0.16 V, so the replica is reversed for part of each cycle.
       The model against the schematic transient is in runs/mixer_sizing_checks.md.
   * - 11
     - The LO drive read from the rising-edge charge alone reads 15 to 24 % low, because the
       switch current leaves each pin near its trough.
     - medium
     - lo_drive_uw is VDD x f_lo x the sum over both pins of (Q_rise - Q_fall) / 2, from the lo_load
       bench under sign-off at every corner.
     - The lo_load bench and its post script, with a unit test in which a DC sink current cancels.
       The hand check against the AC pin capacitance times twice the amplitude is check 7 of
       runs/mixer_checks.md.
   * - 12
     - Holding the offset target at the worst corner does not close at the LO amplitude floor,
       because the gain runs over about 5 dB of the sizing corners with a fixed bias.
     - medium
     - The offset and Monte Carlo feedthrough targets hold at tt, and the sizing chose a PTAT
       reference, which the benches model with a B source that follows temper.
     - The sizing report: the gain spans 6.0 to 9.0 dB over the 13 sizing corners in the model,
       and the offset estimate at tt is 4.87 mV. The matching bench on the extracted netlist gave
       5.33 mV of offset sigma over the 40 samples of ``signoff run signoff/mixer.toml`` and
       5.10 mV over 200 (``make mc RUNS=200``), against the 5 mV limit, so the offset rows are
       still open (the mixer's design note, section Results).
   * - 13
     - The benches expected an RF frequency that the limits file does not give.
     - low
     - The decks compute the RF as f_lo + f_if, with f_if written 2meg in the limits file.
     - The conversion, bandwidth and matching benches at every corner in every CI run; the post
       script fails when a tone does not fall on a whole bin of its window.
   * - P1
     - The mixer row allows 96 uW from the supply and the LO drive power appears in no row, so
       a mixer could pass every row with LO pins that no buffer can drive within the front end's
       100 uW. On the first cut the LO pins took 35.7 fF and 84 uW each at 0.4 V peak.
     - high
     - The mixer's sizing counts the supply power and, for each LO pin, its capacitance times the
       peak-to-peak swing times the LO frequency times VDD against its share of 100 uW. The rule
       is written in the mixer's design note, section Power budget.
     - The sizing counts it, the LO wiring of the extracted layout included, and the lo_load
       bench holds it under sign-off in the lo_drive_power row. The sized block meets the row at
       29.4 to 36.2 uW over the ten corners on the extracted netlist (the mixer's design note,
       section Results).
   * - P2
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
   * - 14
     - The offset target of the second round still fails the envelope row. Sign-off's 40
       samples had a mean of 1.95 mV, and at a planned 4.5 mV sigma the envelope would read
       15.8 mV.
     - high
     - The targets come from the envelope: mean plus three sigma at or under 13.5 mV over 200
       samples, about 3.9 mV in the sizing model. A mean near 1 to 2 mV is looked for in the
       extracted LO and IF routing first.
     - The sizing's offset target is 3.9 mV (the sizing report, section Targets), and no
       candidate within the LO line and the settling target reaches it (the mixer's design note,
       section Sizing). The matching bench without mismatch on the extracted netlist at tt gives
       0.018 mV, so the 1.94 mV mean of the 40 samples is not systematic (the mixer's design
       note, section Results). The two offset rows stay in signoff/pending with their figures.
   * - 15
     - The LO buffer's power row and the offset rows cannot both close on the levers first named,
       because offset squared times LO drive is nearly a constant times the gain squared.
     - high
     - The mixer is sized against an LO drive of 28 uW at the binding corners, with the T/R
       reference, the coupling ratio and the gain target as levers, and a miss is recorded under
       the three-attempts rule.
     - The sizing report's sections Attempts and Levers and its chart of offset against LO drive
       for each reference law. The sized block takes 25.9 to 27.0 uW at the binding corners in
       ``signoff run signoff/mixer.toml`` on commit 5f21f1f. The offset rows stay open, with the
       three attempts in the mixer's design note, section The offset attempts.
   * - 16
     - The LO buffer would be signed off against the lighter schematic load of the mixer.
     - high
     - The buffer's bench loads it with the mixer's RC-extracted netlist and fails when it is
       missing.
     - Not built yet (planned:lobuffer:block), taken up by the LO buffer's issue.
   * - 17
     - The CI shares overflowed 60 minutes.
     - high
     - Shares of 50 minutes planned from measured times, with the mixer at 22 minutes on two
       cores, and ripple sweeps run outside CI.
     - The CI time on two cores in each closing note. The mixer's sizing holds every bench's VB
       settling to 550 ns so that its benches stay within the share.
   * - 18
     - The mixer is sized and signed off with a sine LO, while a buffer delivers a squarer wave.
     - medium
     - The buffer's topology comparison gives the mixer's gain with each sampled pin waveform,
       and the mixer's sizing takes the chosen buffer's waveform.
     - Not built yet (planned:lobuffer:block), taken up by the LO buffer's issue.
   * - 19
     - The series-capacitor formula of the capacitive divider was off by two.
     - low
     - C_pin x 2A / (VDD - 2A).
     - Not built yet (planned:lobuffer:block), taken up by the LO buffer's issue.
   * - 20
     - The RF input capacitance reads negative from ngspice's source current, and a negative
       figure passes a maximum.
     - medium
     - The bench takes the charge into each pin, which is minus the integral of the source's
       current, and fails on a figure at or under zero.
     - The conversion bench prints rf_cin_ff at every corner under sign-off, 73.6 to 76.6 fF on
       the extracted netlist on commit 5f21f1f. tests/test_rf_input.py holds the figure to two
       kit cap_cmim capacitors (38.30 and 54.96 fF) within 2 %, and fails a negative, a zero and
       a missing figure. ``make bench-checks`` holds the transient figure between .ac runs with
       the LO frozen at its trough and crest.
   * - 21
     - The skew row paired LO crossings in opposite directions, and the beta-multiplier
       reference was written as n UT ln K / R in place of UT ln K / R.
     - low
     - Skew pairs rising crossings, with a test of plus and minus 2 ps in both orders. The
       reference formula is corrected.
     - The skew row is not built yet (planned:lobuffer:block). The T/R law of the benches is a
       voltage proportional to temper across a kit rppd, so its current is UT ln K / R for a
       fixed K; tests/test_spice.py holds it to ibias times T/300.15 times the resistance ratio
       at tt, hot, cold and both resistor corners. The transistor-level reference comes with the
       tile (planned:tile:bias_reference).
   * - 22
     - The LNA's gain and noise rows are at risk once K, B1 and a real bias are held at every
       corner. The reference design reached 12.6 dB of gain and 5.1 dB of noise figure at ss_hot
       with a plain mirror, and 14.05 dB and 4.52 dB with a beta multiplier, while its damping for
       K cost noise.
     - high
     - The LNA holds its current with a beta multiplier, and the sizing holds K, B1 and S11 at
       every corner while it ranks candidates by gain. A noise or gain row it cannot close is
       recorded with three attempts.
     - runs/lna_sizing.md and the LNA's ac and noise benches at every corner. The gain and noise
       rows are missed (12.57 dB and 5.11 dB at ss_hot on the schematic) and stand in
       signoff/pending with their attempts. Holding the supply row in every Monte Carlo sample
       needed a degenerated mirror that gives part of the current to the reference, which costs
       about 0.5 dB against the first bias.
