* Small-signal load of each LO pin at the DC point with the LO at its common mode and no RF.
* The pins are driven in antiphase, as the LO drives them, so a capacitance between them counts
* as the large-signal drive sees it.
.ac lin 1 {f_lo} {f_lo}
.control
set num_threads = 1
op
print v(ibias)
alter @vlop[acmag] = 1
alter @vlon[acmag] = 1
alter @vlon[acphase] = 180
run
let omega = 2 * pi * real(frequency)
let c_lop = imag(-i(vlop)) / omega
let c_lon = -imag(-i(vlon)) / omega
print c_lop c_lon
.endc
.end
