* Small-signal load of each RF pin at f_rf with the LO frozen at its trough and then at its crest.
* The RF pins are driven in antiphase, as in the conversion bench. LON is frozen at the same level
* as LOP at both points, so that all four switches sit at the gate voltage that one extreme of the
* LO gives them. With LON at the opposite level each gate would keep one switch at either extreme,
* and the two points would read alike.
* VB is held at vb_running, its mean in the conversion run on the same netlist, because the replica
* would otherwise move VB with the frozen LO and give the switches back their common-mode VGS.
vhold ibias 0 {vb_running}
.csparam lo_trough = {lo_cm - lo_amp}
.csparam lo_crest = {lo_cm + lo_amp}
.ac lin 1 {f_rf} {f_rf}
.control
set num_threads = 1
alter @vrfp[acmag] = 1
alter @vrfn[acmag] = 1
alter @vrfn[acphase] = 180

* trough
alter @vlop[dc] = lo_trough
alter @vlon[dc] = lo_trough
op
let trough_vb = v(ibias)
let trough_lop = v(lop)
let trough_lon = v(lon)
print trough_vb trough_lop trough_lon
run
let omega = 2 * pi * real(frequency)
let trough_rfp = imag(-i(vrfp) / v(rfp)) / omega
let trough_rfn = imag(-i(vrfn) / v(rfn)) / omega
print trough_rfp trough_rfn

* crest
alter @vlop[dc] = lo_crest
alter @vlon[dc] = lo_crest
op
let crest_vb = v(ibias)
let crest_lop = v(lop)
let crest_lon = v(lon)
print crest_vb crest_lop crest_lon
run
let omega = 2 * pi * real(frequency)
let crest_rfp = imag(-i(vrfp) / v(rfp)) / omega
let crest_rfn = imag(-i(vrfn) / v(rfn)) / omega
print crest_rfp crest_rfn
.endc
.end
