Mixer IF bandwidth from IF tones in one window
* The first tone is at f_if and the others, from 4 to 60 times f_if, bracket the -3 dB point.
* Each is a whole number of cycles in the window. Each tone gets rf_amp over the number of
* tones, so the RF peak stays within rf_amp.
.param window = {1 / f_if} points = 32768
.param tone_amp = {rf_amp / 16}
.param f_if1 = {f_if} f_if2 = {4 * f_if} f_if3 = {5 * f_if} f_if4 = {6 * f_if}
.param f_if5 = {7 * f_if} f_if6 = {9 * f_if} f_if7 = {11 * f_if} f_if8 = {13 * f_if}
.param f_if9 = {16 * f_if} f_if10 = {19 * f_if} f_if11 = {23 * f_if} f_if12 = {28 * f_if}
.param f_if13 = {34 * f_if} f_if14 = {41 * f_if} f_if15 = {50 * f_if} f_if16 = {60 * f_if}

xmixer rfp rfn lop lon ibias ifp ifn vdd 0 mixer
xreference vdd ibias reference
vdd vdd 0 {vdd}
vrfp1 rfp rfp1 sin(0 {tone_amp / 2} {f_lo + f_if1})
vrfp2 rfp1 rfp2 sin(0 {tone_amp / 2} {f_lo + f_if2})
vrfp3 rfp2 rfp3 sin(0 {tone_amp / 2} {f_lo + f_if3})
vrfp4 rfp3 rfp4 sin(0 {tone_amp / 2} {f_lo + f_if4})
vrfp5 rfp4 rfp5 sin(0 {tone_amp / 2} {f_lo + f_if5})
vrfp6 rfp5 rfp6 sin(0 {tone_amp / 2} {f_lo + f_if6})
vrfp7 rfp6 rfp7 sin(0 {tone_amp / 2} {f_lo + f_if7})
vrfp8 rfp7 rfp8 sin(0 {tone_amp / 2} {f_lo + f_if8})
vrfp9 rfp8 rfp9 sin(0 {tone_amp / 2} {f_lo + f_if9})
vrfp10 rfp9 rfp10 sin(0 {tone_amp / 2} {f_lo + f_if10})
vrfp11 rfp10 rfp11 sin(0 {tone_amp / 2} {f_lo + f_if11})
vrfp12 rfp11 rfp12 sin(0 {tone_amp / 2} {f_lo + f_if12})
vrfp13 rfp12 rfp13 sin(0 {tone_amp / 2} {f_lo + f_if13})
vrfp14 rfp13 rfp14 sin(0 {tone_amp / 2} {f_lo + f_if14})
vrfp15 rfp14 rfp15 sin(0 {tone_amp / 2} {f_lo + f_if15})
vrfp16 rfp15 0 sin(0 {tone_amp / 2} {f_lo + f_if16})
vrfn1 rfn rfn1 sin(0 {-tone_amp / 2} {f_lo + f_if1})
vrfn2 rfn1 rfn2 sin(0 {-tone_amp / 2} {f_lo + f_if2})
vrfn3 rfn2 rfn3 sin(0 {-tone_amp / 2} {f_lo + f_if3})
vrfn4 rfn3 rfn4 sin(0 {-tone_amp / 2} {f_lo + f_if4})
vrfn5 rfn4 rfn5 sin(0 {-tone_amp / 2} {f_lo + f_if5})
vrfn6 rfn5 rfn6 sin(0 {-tone_amp / 2} {f_lo + f_if6})
vrfn7 rfn6 rfn7 sin(0 {-tone_amp / 2} {f_lo + f_if7})
vrfn8 rfn7 rfn8 sin(0 {-tone_amp / 2} {f_lo + f_if8})
vrfn9 rfn8 rfn9 sin(0 {-tone_amp / 2} {f_lo + f_if9})
vrfn10 rfn9 rfn10 sin(0 {-tone_amp / 2} {f_lo + f_if10})
vrfn11 rfn10 rfn11 sin(0 {-tone_amp / 2} {f_lo + f_if11})
vrfn12 rfn11 rfn12 sin(0 {-tone_amp / 2} {f_lo + f_if12})
vrfn13 rfn12 rfn13 sin(0 {-tone_amp / 2} {f_lo + f_if13})
vrfn14 rfn13 rfn14 sin(0 {-tone_amp / 2} {f_lo + f_if14})
vrfn15 rfn14 rfn15 sin(0 {-tone_amp / 2} {f_lo + f_if15})
vrfn16 rfn15 0 sin(0 {-tone_amp / 2} {f_lo + f_if16})
vlop lop 0 sin({lo_cm} {lo_amp} {f_lo})
vlon lon 0 sin({lo_cm} {-lo_amp} {f_lo})
cifp ifp 0 {cif}
cifn ifn 0 {cif}

.tran {window / points} {settle + window} {settle} 40p
.control
set num_threads = 1
run
linearize v(ifp) v(ifn) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata bandwidth.dat v(ifp) v(ifn) i(vdd)
.endc
.end
