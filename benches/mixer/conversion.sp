Mixer conversion gain, LO-to-IF feedthrough and supply current
* One IF cycle in the window, so the FFT is coherent with a rectangular window.
.param window = {1 / f_if} points = 32768
.param f_rf = {f_lo + f_if}

xmixer rfp rfn lop lon ibias ifp ifn vdd 0 mixer
xreference vdd ibias reference
vdd vdd 0 {vdd}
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

* RF pin charge, integrated on ngspice's own time points before linearize. At the 40 ps step the
* trapezoidal rule reads a capacitor's current C tan(x) / x high, x = omega h / 2, while the
* integral of that current is the capacitor's charge. i(vrfp) flows out of the pin into the
* source, so the charge into the pin is minus its integral.
let q_rfp = -integ(i(vrfp))
let q_rfn = -integ(i(vrfn))

linearize v(ifp) v(ifn) i(vdd) v(rfp) v(rfn) q_rfp q_rfn
set wr_singlescale
set wr_vecnames
wrdata conversion.dat v(ifp) v(ifn) i(vdd) v(rfp) v(rfn) q_rfp q_rfn
.endc
.end
