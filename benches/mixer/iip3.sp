Mixer input third-order intercept from two RF tones at two levels
* Tones at f_lo + 2 MHz and f_lo + 3 MHz put whole cycles of the LO, both tones and their IF
* products in the 1 us window, IM3 at 1 and 4 MHz. tone_amp is the peak differential amplitude
* of each tone, and the level node carries it into the data of each run.
.param window = 1u points = 32768
.param f_rf1 = {f_lo + 2meg} f_rf2 = {f_lo + 3meg}
.param tone_amp = 20m

* The gain still drifts after the sizing's settling time, and its sidebands fall on the IM3
* bins, so this bench settles twice as long.
.param iip3_settle = {2 * settle}

xmixer rfp rfn lop lon ibias ifp ifn vdd 0 mixer
xreference vdd ibias reference
vdd vdd 0 {vdd}
vrfp1 rfp rfp1 sin(0 {tone_amp / 2} {f_rf1})
vrfp2 rfp1 0 sin(0 {tone_amp / 2} {f_rf2})
vrfn1 rfn rfn1 sin(0 {-tone_amp / 2} {f_rf1})
vrfn2 rfn1 0 sin(0 {-tone_amp / 2} {f_rf2})
vlop lop 0 sin({lo_cm} {lo_amp} {f_lo})
vlon lon 0 sin({lo_cm} {-lo_amp} {f_lo})
cifp ifp 0 {cif}
cifn ifn 0 {cif}
vlevel level 0 {tone_amp}

* An 80 ps step takes half the time of 40 ps and moves IM3 by about 0.3 dB at tt, so IIP3 by
* about 0.15 dB.
.tran {window / points} {iip3_settle + window} {iip3_settle} 80p
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
run
linearize v(ifp) v(ifn) v(level)
wrdata iip3_low.dat v(ifp) v(ifn) v(level)
alterparam tone_amp = 40m
reset
run
linearize v(ifp) v(ifn) v(level)
wrdata iip3_high.dat v(ifp) v(ifn) v(level)
.endc
.end
