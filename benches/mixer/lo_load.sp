LO pin load of the mixer, typical corner, schematic
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/mixer/mixer.spice

.param vcm = 0.4 amp = 0.4 flo = 2.448G

* block with the bench's ideal sources
xmixer rfp rfn lop lon ibias ifp ifn vdd 0 mixer
vdd vdd 0 1.2
ibias vdd ibias 4u
vrfp rfp 0 0
vrfn rfn 0 0
cifp ifp 0 200f
cifn ifn 0 200f
vlop lop 0 dc {vcm} ac 1 sin({vcm} {amp} {flo})
vlon lon 0 dc {vcm} sin({vcm} {-amp} {flo})

.control
set num_threads = 1

* small-signal load of LOP at the LO common mode
op
print v(ibias) i(vdd)
ac lin 1 2.448G 2.448G
let c_ac = -imag(i(vlop)) / (2 * pi * 2.448G)
print c_ac

* large signal: charge into LOP per LO cycle over a settled window
tran 5p 420n 400n
let inward = -i(vlop)
meas tran average avg inward from=400n to=420n
let rising = (inward - average) * ((inward - average) gt 0)
meas tran charge integ rising from=400n to=420n
let cycles = 20n * 2.448G
let c_tran = charge / cycles / (2 * 0.4)
let p_side = charge / cycles * 2.448G * 1.2
print average c_tran p_side
.endc
.end
