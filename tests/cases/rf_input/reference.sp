Kit .ac of the stand-in's RF pins at f_rf
xmixer rfp rfn lop lon ibias ifp ifn vdd 0 mixer
vdd vdd 0 {vdd}
vrfp rfp 0 dc 0 ac 1
vrfn rfn 0 dc 0 ac 1 180
vlop lop 0 0
vlon lon 0 0
.ac lin 1 {f_lo + f_if} {f_lo + f_if}
.control
set num_threads = 1
run
let omega = 2 * pi * real(frequency)
let c_rfp = imag(-i(vrfp) / v(rfp)) / omega
let c_rfn = imag(-i(vrfn) / v(rfn)) / omega
print c_rfp c_rfn
.endc
.end
