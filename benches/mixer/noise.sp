Mixer double-sideband noise figure at the IF from trrandom sources sized by .noise
* Four 2 us windows follow the settling time, each holding 4896 LO cycles and four IF cycles, so
* the gain tone at f_if sits on its own bin and the noise is read from the bins around it.
* The output step is 500 ps. At 250 ps the transient of the extracted netlist ran for over 30
* minutes at tt, against about 90 s at 500 ps.
.param window = {4 / f_if} windows = 4 points = 4000
.param f_rf = {f_lo + f_if}
.param noise_step = 4n
.csparam f_noise = {f_if}
.csparam noise_step = {noise_step}
.csparam record_start = {settle}
.csparam record_stop = {settle + windows * window}
.csparam sample_step = {window / points}

xmixer rfp rfn lop lon ibias ifp ifn vddpin 0 mixer
xreference vdd ibias reference
vdd vdd 0 {vdd}
vsupply vdd vddpin 0
vrfp rfp 0 sin(0 {rf_amp / 2} {f_rf})
vrfn rfn 0 sin(0 {-rf_amp / 2} {f_rf})
vlop lop 0 sin({lo_cm} {lo_amp} {f_lo})
vlon lon 0 sin({lo_cm} {-lo_amp} {f_lo})
cifp ifp 0 {cif}
cifn ifn 0 {cif}

* differential test current and temperature for the sizing
itest ifn ifp dc 0 ac 1
bkelvin kelvin 0 v = temper + 273.15

* Unit Gaussian noise, one source a device, each value held for noise_step. The values come from
* ngspice's generator, which the .option seed line of signoff's header seeds when the deck is
* read. signoff writes seed 1 for a row without samples, whatever its --seed, so every run of
* this bench draws the same noise and repeats its figure. set rndseed in .control comes too late
* to reseed it, and trnoise sources would not repeat under the seed.
vunitlp unitlp 0 trrandom(2 {noise_step} 0 1 0)
vunitln unitln 0 trrandom(2 {noise_step} 0 1 0)
vunita1 unita1 0 trrandom(2 {noise_step} 0 1 0)
vunita2 unita2 0 trrandom(2 {noise_step} 0 1 0)
vunitb1 unitb1 0 trrandom(2 {noise_step} 0 1 0)
vunitb2 unitb2 0 trrandom(2 {noise_step} 0 1 0)

* Each load's noise is placed across it, from VDD to its IF pin, and each switch's from its drain
* on an IF pin to its source on an LO pin. A switch's density follows the supply current, of
* which each switch carries a quarter on average, so its share of shot noise holds under the LO.
vloadscale loadscale 0 0
vswitchscale switchscale 0 0
bloadp vdd ifp i = v(loadscale) * v(unitlp)
bloadn vdd ifn i = v(loadscale) * v(unitln)
bswitcha1 ifp lon i = v(switchscale) * sqrt(abs(i(vsupply))) * v(unita1)
bswitchb2 ifp lop i = v(switchscale) * sqrt(abs(i(vsupply))) * v(unitb2)
bswitcha2 ifn lon i = v(switchscale) * sqrt(abs(i(vsupply))) * v(unita2)
bswitchb1 ifn lop i = v(switchscale) * sqrt(abs(i(vsupply))) * v(unitb1)

.control
set num_threads = 1

* operating point, LO at its common mode
op
let supply_current = i(vsupply)
let kelvin = v(kelvin)
let load = 2 * (v(vddpin) - v(ifp)) / supply_current

* ngspice runs no noise analysis under KLU, so the sparse solver takes this one
option sparse
noise v(ifp, ifn) itest lin 1 $&f_noise $&f_noise
let side_density = 2 * inoise_spectrum ^ 2
setplot op1
let side_density = noise1.side_density
option klu

* Densities per side and per ampere of switch current. A held unit value has a one-sided density
* of 2 noise_step per Hz, within 0.1 % up to 3.5 MHz.
let load_density = 4 * 1.380649e-23 * kelvin / load
let switch_density = (side_density - load_density) / (supply_current / 2)
let loadscale = sqrt(load_density / (2 * noise_step))
let switchscale = sqrt(switch_density / (8 * noise_step))
set wr_singlescale
set wr_vecnames
wrdata noise_sizing.dat supply_current kelvin load side_density load_density switch_density
alter vloadscale dc = $&loadscale
alter vswitchscale dc = $&switchscale

* IF pins and one load's noise current, whose white level is checked against its sizing
save all @bloadp[i]
tran $&sample_step $&record_stop $&record_start 150p
linearize v(ifp) v(ifn) @bloadp[i]
wrdata noise.dat v(ifp) v(ifn) @bloadp[i]
.endc
.end
