Mixer IF bandwidth from four IF tones in one window
* Bias of the first cut in designs/mixer/sizing.toml, and a settling time of more than five VB
* time constants at ss_hot.
.param lo_cm = 0.4 lo_amp = 0.4 ibias = 4u
.param settle = 400n window = 500n points = 32768

* RF tones for IF tones at 2, 10, 20 and 40 MHz, each a whole number of cycles in the window.
* The window sets the 2 MHz IF, because ngspice reads the limits file's 2M as 2 mHz.
.param f_if1 = {1 / window} f_if2 = {5 / window} f_if3 = {10 / window} f_if4 = {20 / window}

xmixer rfp rfn lop lon ibias ifp ifn vdd 0 mixer
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
vrfp1 rfp rfp1 sin(0 {rf_amp / 2} {f_lo + f_if1})
vrfp2 rfp1 rfp2 sin(0 {rf_amp / 2} {f_lo + f_if2})
vrfp3 rfp2 rfp3 sin(0 {rf_amp / 2} {f_lo + f_if3})
vrfp4 rfp3 0 sin(0 {rf_amp / 2} {f_lo + f_if4})
vrfn1 rfn rfn1 sin(0 {-rf_amp / 2} {f_lo + f_if1})
vrfn2 rfn1 rfn2 sin(0 {-rf_amp / 2} {f_lo + f_if2})
vrfn3 rfn2 rfn3 sin(0 {-rf_amp / 2} {f_lo + f_if3})
vrfn4 rfn3 0 sin(0 {-rf_amp / 2} {f_lo + f_if4})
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
wrdata bandwidth.dat v(ifp) v(ifn) i(vdd)
.endc
.end
