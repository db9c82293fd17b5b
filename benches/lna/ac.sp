LNA supply current, input match, voltage gain and stability
* The input match and the gain see the 50 Ohm source and cload alone. For stability, S is taken
* from two .ac runs, one with each port driven. Port 2 is a 50 Ohm termination behind a 1 uF
* block, which keeps the operating point of OUT, and is held open until those runs.
.param r_cmatch1 = {1 / (6.283185307179586 * f_rf * c_match1 * q_cap)}
.param r_lmatch = {6.283185307179586 * f_rf * l_match / q_match}
.param r_lbond = {6.283185307179586 * f_rf * l_bond / q_bond}
.csparam f_rf = {f_rf}
.csparam f_low = {f_low}
.csparam f_high = {f_high}

xlna rfin out vdd 0 lna
vdd vdd 0 {vdd}
cload out 0 {cload}

* source, off-chip L-section, bond wire and pad
vsource source 0 dc 0 ac 1
rsource source board 50
cmatch1 board cmatch1_loss {c_match1}
rcmatch1 cmatch1_loss 0 {r_cmatch1}
lmatch board lmatch_loss {l_match}
rlmatch lmatch_loss pcb {r_lmatch}
lbond pcb lbond_loss {l_bond}
rlbond lbond_loss rfin {r_lbond}
cpad rfin 0 {c_pad}

* port 2
vport2 port2_source 0 dc 0 ac 0
rport2 port2_source port2 1e12
cblock port2 out 1u

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

op
wrdata ac_op.dat i(vdd)

* match over the band and gain at f_rf, port 2 open
ac lin 41 $&f_low $&f_high
wrdata ac_band.dat v(source) v(board) v(out)
ac lin 1 $&f_rf $&f_rf
wrdata ac_gain.dat v(source) v(board) v(out)

* two-port, port 1 driven, then port 2
alter rport2 = 50
ac dec 200 100meg 10g
wrdata ac_port1.dat v(source) v(board) v(port2_source) v(port2)
alter vsource acmag = 0
alter vport2 acmag = 1
ac dec 200 100meg 10g
wrdata ac_port2.dat v(source) v(board) v(port2_source) v(port2)
.endc
.end
