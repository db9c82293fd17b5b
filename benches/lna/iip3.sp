LNA input third-order intercept from two tones at two levels
* Tones at f_rf and f_rf + 1 MHz put whole cycles of both tones and of their difference in the
* 1 us window, IM3 at f_rf - 1 MHz and f_rf + 2 MHz. tone_amp is the open-circuit peak of each
* tone, -50 dBm available from 50 Ohm in the first run and -44 dBm in the second, and the level
* node carries it into the data of each run. RB and CG hold the PMOS gate bias with a 0.2 us
* time constant, so the window starts after 1 us.
.param window = 1u points = 16384 settle = 1u
.param tone_amp = 2.0m
.param r_cmatch1 = {1 / (6.283185307179586 * f_rf * c_match1 * q_cap)}
.param r_lmatch = {6.283185307179586 * f_rf * l_match / q_match}
.param r_lbond = {6.283185307179586 * f_rf * l_bond / q_bond}

xlna rfin out vdd 0 lna
vdd vdd 0 {vdd}
cload out 0 {cload}
vlevel level 0 {tone_amp}

* two-tone source, off-chip L-section, bond wire and pad
vtone1 source tone2 sin(0 {tone_amp} {f_rf})
vtone2 tone2 0 sin(0 {tone_amp} {f_rf + 1meg})
rsource source board 50
cmatch1 board cmatch1_loss {c_match1}
rcmatch1 cmatch1_loss 0 {r_cmatch1}
lmatch board lmatch_loss {l_match}
rlmatch lmatch_loss pcb {r_lmatch}
lbond pcb lbond_loss {l_bond}
rlbond lbond_loss rfin {r_lbond}
cpad rfin 0 {c_pad}

* With a cubic stand-in for the block, the 10 ps step reads the intercept 0.10 dB over its hand
* value, 5 ps 0.03 dB and 20 ps 0.36 dB.
.tran {window / points} {settle + window} {settle} 10p
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
run
linearize v(out) v(level)
wrdata iip3_low.dat v(out) v(level)
alterparam tone_amp = 3.9905m
reset
run
linearize v(out) v(level)
wrdata iip3_high.dat v(out) v(level)
.endc
.end
