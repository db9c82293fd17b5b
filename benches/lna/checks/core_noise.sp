LNA block alone, noise at f_rf from the source impedance that the network presents
* r_source, l_source and c_source are set so that the source impedance equals the network's
* output impedance at f_rf. The series capacitor leaves RFIN without a DC path, so a noiseless
* 1 GOhm resistor gives it one.
.param r_source = 50 l_source = 1n c_source = 1p
.csparam f_rf = {f_rf}

xlna rfin out vdd 0 lna
vdd vdd 0 {vdd}
cload out 0 {cload}
vsource source 0 dc 0 ac 1
rsource source source_r {r_source} noisy=0
lsource source_r source_l {l_source}
csource source_l rfin {c_source}
rdc rfin 0 1g noisy=0

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option sparse
ac lin 1 $&f_rf $&f_rf
wrdata core_gain.dat v(source) v(out)
noise v(out) vsource lin 1 $&f_rf $&f_rf
setplot noise1
wrdata core_noise.dat onoise_spectrum
.endc
.end
