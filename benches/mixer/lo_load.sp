Mixer LO drive power from the charge into the LO pins
* The conversion drive without RF, written over whole LO cycles after the settling time.
.param cycles = 32 window = {cycles / f_lo} points = {cycles * 256}

xmixer rfp rfn lop lon ibias ifp ifn vdd 0 mixer
xreference vdd ibias reference
vdd vdd 0 {vdd}
vrfp rfp 0 0
vrfn rfn 0 0
vlop lop 0 sin({lo_cm} {lo_amp} {f_lo})
vlon lon 0 sin({lo_cm} {-lo_amp} {f_lo})
cifp ifp 0 {cif}
cifn ifn 0 {cif}

* The pin currents peak where the pins turn, so the step is held to 1/100 of an LO cycle.
.tran {window / points} {settle + window} {settle} 20p
.control
set num_threads = 1
run
linearize v(lop) v(lon) i(vlop) i(vlon)
set wr_singlescale
set wr_vecnames
wrdata lo_load.dat v(lop) v(lon) i(vlop) i(vlon)
.endc
.end
