* Operating point with the LO at its common mode: one unit of switch MA1 and the DC levels.
.control
set num_threads = 1
op
let id_unit = @n.xmixer.xma1_1.nsg13_lv_nmos[ids]
let gm_unit = @n.xmixer.xma1_1.nsg13_lv_nmos[gm]
print v(ibias) v(ifp) v(ifn) id_unit gm_unit
.endc
.end
