Mixer conversion gain, LO-to-IF feedthrough and supply current
* Bias of the first cut in designs/mixer/sizing.toml, and a settling time of more than five VB
* time constants at ss_hot.
.param lo_cm = 0.4 lo_amp = 0.4 ibias = 4u
.param settle = 400n window = 500n points = 32768

* f_if is written 2M in the limits file, which ngspice reads as 2 mHz, so the window sets the
* IF to one cycle and the post script checks it against the limits file.
.param f_rf = {f_lo + 1 / window}

xmixer rfp rfn lop lon ibias ifp ifn vdd 0 mixer
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vrfp rfp 0 sin(0 {rf_amp / 2} {f_rf})
vrfn rfn 0 sin(0 {-rf_amp / 2} {f_rf})
vlop lop 0 sin({lo_cm} {lo_amp} {f_lo})
vlon lon 0 sin({lo_cm} {-lo_amp} {f_lo})
cifp ifp 0 {cif}
cifn ifn 0 {cif}

.tran {window / points} {settle + window} {settle} 40p
.control
set num_threads = 1
run
linearize v(ifp) v(ifn) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat v(ifp) v(ifn) i(vdd)
.endc
.end
