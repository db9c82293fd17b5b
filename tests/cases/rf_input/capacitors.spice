* Stand-in for the mixer with one kit cap_cmim on each RF pin
.subckt mixer rfp rfn lop lon ibias ifp ifn vdd vss
xcap_rfp rfp vss cap_cmim w=5u l=5u
xcap_rfn rfn vss cap_cmim w=6u l=6u

* ideal product at the IF and loads on the supply and IBIAS, so that the other figures read
bifp ifp vss v = 0.6 + 10 * v(rfp, rfn) * v(lop, lon)
bifn ifn vss v = 0.6 - 10 * v(rfp, rfn) * v(lop, lon)
rsupply vdd vss 100k
rbias ibias vss 1meg
.ends mixer
