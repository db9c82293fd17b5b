Releases
========

No release has been tagged yet.

Release 0.2, the mixer
----------------------

Release 0.2 is the double-balanced switched-transconductance mixer of the mixer design note,
sized from the device tables, drawn, extracted and signed off at ten corners. It is not cut. The
two offset rows are still missed and stand in signoff/pending, and the plan lets a release stand
with a missed row only when analysis and three recorded attempts show it out of reach. The
sizing report records the attempts on the offset, but its analysis does not show the rows out of
reach. Finer switch sizes between the study's 16 and 32 um, a PTAT reference over an rppd
resistor and an RC section at the IF are levers that have not been tried, and each waits for a
review of the plan. The locked limits also carry no out_of_reach records for these rows, so
``signoff run signoff/mixer.toml --release`` would refuse them. For the same reason there is no
git tag v0.2, and the datasheet has not been copied to views/mixer/.

State of the rows
~~~~~~~~~~~~~~~~~

Every figure below comes from the ``signoff run signoff/mixer.toml`` that .ci/run made on a clean
clone of commit dac8ec5, on two cores, on the RC-extracted netlist. The verdict was SIGNOFF OPEN,
with only the two offset rows failing. The worst value of each row is taken over the ten corners,
or for a statistic over the 40 Monte Carlo samples at tt. The margin is positive when the row is
met.

========================== ================= ========== ========================= ========== =======
row                        limit             worst      where                     margin     status
========================== ================= ========== ========================= ========== =======
supply_current             at most 80 uA     7.93 uA    ff_hot_1v08               +72.1 uA   met
conversion_gain            at least 4 dB     5.29 dB    ss_hot_low_r              +1.29 dB   met
if_bandwidth               at least 10 MHz   12.6 MHz   ss_cold                   +2.6 MHz   met
lo_if_feedthrough          at most -40 dBc   -76.8 dBc  ss_hot_low_r              +36.8 dB   met
lo_if_feedthrough_mismatch at most -40 dBc   -45.1 dBc  tt, sample 38 of 40       +5.1 dB    met
if_offset_sigma            at most 5 mV      5.33 mV    tt, 40 samples            -0.33 mV   missed
if_offset_envelope         -15 to 15 mV      17.9 mV    tt, 40 samples            -2.9 mV    missed
cg_loss                    -1 to 1 dB        0.62 dB    ss_hot_low_r              +0.38 dB   met
area                       at most 20000 um2 7289 um2   bounding box              +12711 um2 met
supply_current_budget      at most 10 uA     7.93 uA    ff_hot_1v08               +2.07 uA   met
lo_drive_power             at most 40 uW     36.2 uW    ss_hot_1v32               +3.8 uW    met
========================== ================= ========== ========================= ========== =======

The stretch rows are measured in the same run and gate nothing.

================== ================ ========== ======================= ========== =======
row                limit            worst      where                   margin     status
================== ================ ========== ======================= ========== =======
low_supply_gain    at least 4 dB    3.18 dB    ss_hot_low_r at 0.8 V   -0.82 dB   missed
low_supply_current at most 80 uA    6.75 uA    ff_hot_1v08 at 0.8 V    +73.2 uA   met
iip3               at least -10 dBm 1.21 dBm   ff_cold                 +11.2 dB   met
dsb_noise_figure   at most 15 dB    29.5 dB    ff_hot_1v08             -14.5 dB   missed
================== ================ ========== ======================= ========== =======

The gain at 0.8 V misses at ss_hot_low_r and ff_hot_1v08 only. The noise figure is referred to a
50 Ohm differential source and is set by the loads' and switches' noise against a gain of about
2.2. It misses at every corner by 10.8 to 14.5 dB, and it scatters from run to run because ngspice's
trnoise does not repeat under any seed. At tt it read 28.4 dB in this run and 25.9 to 27.0 dB in
four earlier runs (runs/mixer_noise.md).

Views
~~~~~

The netlist, the LEF abstract, the xschem symbol and the Verilog-A model are committed under
views/mixer/, and signoff's rebuilt check found each equal to the build in the run above. The
model check of the same run put the Verilog-A model within 0.001 dB of the extracted block's gain
at tt, within 0.05 % of its IF bandwidth and within 0.01 % of its supply current. ``make
datasheet`` built the datasheet from that run without a missing row or value.

Checks outside sign-off
~~~~~~~~~~~~~~~~~~~~~~~

Our own checks compare the figures that signoff does not simulate again with a hand calculation
or a second simulation. Each report names the command and commit that made it.

======================================== =================================================== ==============================
comparison                               result                                              report
======================================== =================================================== ==============================
bench figures on the schematic           pass, including every settle pair and iip3's        runs/mixer_checks.md
sizing model against simulation          pass, offset 4.87 mV against 5.10 mV over 200       runs/mixer_sizing_checks.md
IIP3 at 10 and 20 mV against 20 and 40   within 0.18 dB at every corner                      runs/mixer_iip3.md
noise against the hand calculation       bench IF noise 0.66 of the hand figure at tt        runs/mixer_noise.md
Verilog-A model against the block        pass at tt                                          runs/mixer_model.md
======================================== =================================================== ==============================

Of the noise comparison's gap, the switches' output resistance on the IF node explains a factor of
0.85 and the switches' measured noise per ampere 0.97. A factor of about 0.8 is not explained, so
that comparison is listed as a miss.

Not met
~~~~~~~

The offset sigma and the offset envelope are missed, with their figures and attempts in
signoff/pending and in the sizing report. The 0.8 V gain and the noise figure are stretch rows that
missed in the run above.

The locked limits have changed since that run. The four stretch rows now run at tt, ss_hot and
ff_cold only, so the 'tool:' row that recorded the repeated 0.8 V runs at the 1.32 V corners is
gone. A binding row, rf_input_capacitance, holds each RF pin to 100 fF at f_rf, because the LNA's
specification loads the LNA with 100 fF for the mixer. The conversion bench does not print that
figure yet, so the row stands open in signoff/pending.
