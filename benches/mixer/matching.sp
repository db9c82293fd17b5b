Mixer IF offset and LO-to-IF feedthrough, one Monte Carlo sample a run
* An 8 MHz IF puts one IF cycle and 306 LO cycles in the 125 ns window.
.param window = 125n points = 8192
.param f_rf = {f_lo + 1 / window}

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
linearize v(ifp) v(ifn) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata matching.dat v(ifp) v(ifn) i(vdd)
.endc
.end
