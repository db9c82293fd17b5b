Releases
========

No release has been tagged yet.

Release 0.2, the mixer
----------------------

Release 0.2 is the double-balanced switched-transconductance mixer of the mixer design note,
sized from the device tables, drawn, extracted and signed off at ten corners. It is not cut. The
two offset rows are still missed and stand in signoff/pending. Three sizings were carried to
figures, and the mixer design note (section The offset attempts) shows the rows out of reach
within the 28 uW LO line and the benches' 550 ns settling time together. Closing them needs a
change to the plan, which waits for review. The locked limits carry no out_of_reach records for
these rows, so ``signoff run signoff/mixer.toml --release`` refuses them. For the same reason
there is no git tag v0.2, and the datasheet has not been copied to views/mixer/.

State of the rows
~~~~~~~~~~~~~~~~~

Every figure below comes from ``signoff run signoff/mixer.toml`` on commit 5f21f1f, on the
RC-extracted netlist. The verdict was SIGNOFF FAIL only because the pending row of the RF input
capacitance had nothing left under it, and that row has since been dropped. The worst value of
each row is taken over the ten corners, or for a statistic over the 40 Monte Carlo samples at tt.
The margin is positive when the row is met.

========================== ================= ========== ========================= ========== =======
row                        limit             worst      where                     margin     status
========================== ================= ========== ========================= ========== =======
supply_current             at most 80 uA     8.25 uA    ff_hot_1v08               +71.7 uA   met
conversion_gain            at least 4 dB     4.49 dB    ff_hot_1v08               +0.49 dB   met
if_bandwidth               at least 10 MHz   13.2 MHz   ss_cold                   +3.2 MHz   met
lo_if_feedthrough          at most -40 dBc   -78.3 dBc  ss_hot_low_r              +38.3 dB   met
lo_if_feedthrough_mismatch at most -40 dBc   -44.8 dBc  tt, 40 samples            +4.8 dB    met
if_offset_sigma            at most 5 mV      5.35 mV    tt, 40 samples            -0.35 mV   missed
if_offset_envelope         -15 to 15 mV      18.0 mV    tt, 40 samples            -3.0 mV    missed
cg_loss                    -1 to 1 dB        0.62 dB    ss_hot_low_r              +0.38 dB   met
area                       at most 20000 um2 7087 um2   bounding box              +12913 um2 met
rf_input_capacitance       at most 100 fF    76.6 fF    ff_cold_high_r            +23.4 fF   met
supply_current_budget      at most 10 uA     8.25 uA    ff_hot_1v08               +1.75 uA   met
lo_drive_power             at most 40 uW     29.7 uW    ss_hot_1v32               +10.3 uW   met
========================== ================= ========== ========================= ========== =======

The stretch rows are measured in the same run at tt, ss_hot and ff_cold and gate nothing.

================== ================ ========== ======================= ========== =======
row                limit            worst      where                   margin     status
================== ================ ========== ======================= ========== =======
low_supply_gain    at least 4 dB    3.87 dB    ff_cold at 0.8 V        -0.13 dB   missed
low_supply_current at most 80 uA    6.19 uA    ss_hot at 0.8 V         +73.8 uA   met
iip3               at least -10 dBm 0.92 dBm   ff_cold                 +10.9 dB   met
dsb_noise_figure   at most 15 dB    30.3 dB    ss_hot                  -15.3 dB   missed
================== ================ ========== ======================= ========== =======

The gain at 0.8 V was met at the three binding corners by the first sizing (4.35 dB at ff_cold)
and is missed by this one, whose tt gain is 0.65 dB lower. The noise figure is referred to a
50 Ohm differential source and is set by the loads' and switches' noise against a gain of about
2. Its sources now repeat under signoff's seed, and two runs gave the same 28.94 dB at tt.

Views
~~~~~

The netlist, the LEF abstract, the xschem symbol and the Verilog-A model are committed under
views/mixer/, and signoff's rebuilt check found each equal to the build in the run above. The
Verilog-A model takes its figures from that run, and ``make model-check`` put it within 0.001 dB
of the extracted block's gain at tt, within 0.01 % of its IF bandwidth and equal in supply
current to the printed digit.

Checks outside sign-off
~~~~~~~~~~~~~~~~~~~~~~~

Our own checks compare the figures that signoff does not simulate again with a hand calculation
or a second simulation. Each report names the command and commit that made it. Three of them were
not run again on the new sizing and still describe the first one.

======================================== ============================================ ==============================
comparison                               result                                       report
======================================== ============================================ ==============================
bench figures on the schematic           pass on the new sizing, the RF pin between   runs/mixer_checks.md
                                         its frozen-LO .ac figures
sizing model against simulation          first sizing only: pass, offset 4.87 mV      runs/mixer_sizing_checks.md
                                         against 5.10 mV over 200
IIP3 at 10 and 20 mV against 20 and 40   first sizing only: within 0.18 dB            runs/mixer_iip3.md
noise against the hand calculation       first sizing only: 0.74 of the hand figure   runs/mixer_noise.md
                                         over 38 seeds on the schematic at tt
noise source white level                 -3.2 % against its .noise density, first     runs/mixer_noise.md
                                         sizing
Verilog-A model against the block        pass at tt                                   runs/mixer_model.md
======================================== ============================================ ==============================

The noise comparison's gap is listed as a miss, since part of it is not explained.

Not met
~~~~~~~

The offset sigma and the offset envelope are missed, with their figures in signoff/pending and the
attempts in the mixer design note. The 0.8 V gain and the noise figure are stretch rows that
missed in the run above.
