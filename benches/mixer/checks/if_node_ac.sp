* IF node impedance at the DC point with the LO at its common mode and no RF.
* Equal and opposite AC currents drive IFP and IFN, as the differential mixing current does.
iifp 0 ifp dc 0 ac 0.5
iifn 0 ifn dc 0 ac 0.5 180

.control
set num_threads = 1
op
print v(ibias) v(ifp) v(ifn)
ac dec 100 100k 1G
let zdiff = mag(v(ifp) - v(ifn))
set wr_singlescale
set wr_vecnames
wrdata if_node.dat zdiff
.endc
.end
