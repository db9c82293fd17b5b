LNA spot noise figure at f_rf
* The source resistor is noiseless, and the post adds its noise at 290 K, so the figure holds
* whatever the corner's temperature. The losses of the network, bond wire and pad are noisy at
* the corner's temperature.
.param r_cmatch1 = {1 / (6.283185307179586 * f_rf * c_match1 * q_cap)}
.param r_lmatch = {6.283185307179586 * f_rf * l_match / q_match}
.param r_lbond = {6.283185307179586 * f_rf * l_bond / q_bond}
.csparam f_rf = {f_rf}

xlna rfin out vdd 0 lna
vdd vdd 0 {vdd}
cload out 0 {cload}

* source, off-chip L-section, bond wire and pad
vsource source 0 dc 0 ac 1
rsource source board 50 noisy=0
cmatch1 board cmatch1_loss {c_match1}
rcmatch1 cmatch1_loss 0 {r_cmatch1}
lmatch board lmatch_loss {l_match}
rlmatch lmatch_loss pcb {r_lmatch}
lbond pcb lbond_loss {l_bond}
rlbond lbond_loss rfin {r_lbond}
cpad rfin 0 {c_pad}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* ngspice runs no noise analysis under KLU
option sparse

ac lin 1 $&f_rf $&f_rf
wrdata noise_gain.dat v(source) v(out)
noise v(out) vsource lin 1 $&f_rf $&f_rf
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
