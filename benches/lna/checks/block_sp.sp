LNA block alone, S from ngspice's .sp analysis
* Port 1 is RFIN itself and port 2 sits behind a 1 uF block on OUT, which keeps cload. The
* sweeps are those of the ac bench.
.csparam f_rf = {f_rf}
.csparam f_low = {f_low}
.csparam f_high = {f_high}

xlna rfin out vdd 0 lna
vdd vdd 0 {vdd}
cload out 0 {cload}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock port2 out 1u

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
sp lin 41 $&f_low $&f_high
wrdata block_band.dat S_1_1 S_1_2 S_2_1 S_2_2
sp lin 1 $&f_rf $&f_rf
wrdata block_gain.dat S_1_1 S_1_2 S_2_1 S_2_2
sp dec 200 100meg 10g
wrdata block_sweep.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
