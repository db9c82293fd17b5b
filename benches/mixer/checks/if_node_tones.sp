* Differential current tones into the IF pins at the bandwidth bench's IF frequencies, for a
* run with the LO running and no RF, so the IF node is seen under the real switching.
.param i_tone = 0.1u
iifp1 0 ifp sin(0 {i_tone} {f_if1})
iifn1 0 ifn sin(0 {-i_tone} {f_if1})
iifp2 0 ifp sin(0 {i_tone} {f_if2})
iifn2 0 ifn sin(0 {-i_tone} {f_if2})
iifp3 0 ifp sin(0 {i_tone} {f_if3})
iifn3 0 ifn sin(0 {-i_tone} {f_if3})
iifp4 0 ifp sin(0 {i_tone} {f_if4})
iifn4 0 ifn sin(0 {-i_tone} {f_if4})
iifp5 0 ifp sin(0 {i_tone} {f_if5})
iifn5 0 ifn sin(0 {-i_tone} {f_if5})
iifp6 0 ifp sin(0 {i_tone} {f_if6})
iifn6 0 ifn sin(0 {-i_tone} {f_if6})
iifp7 0 ifp sin(0 {i_tone} {f_if7})
iifn7 0 ifn sin(0 {-i_tone} {f_if7})
iifp8 0 ifp sin(0 {i_tone} {f_if8})
iifn8 0 ifn sin(0 {-i_tone} {f_if8})
iifp9 0 ifp sin(0 {i_tone} {f_if9})
iifn9 0 ifn sin(0 {-i_tone} {f_if9})
iifp10 0 ifp sin(0 {i_tone} {f_if10})
iifn10 0 ifn sin(0 {-i_tone} {f_if10})
iifp11 0 ifp sin(0 {i_tone} {f_if11})
iifn11 0 ifn sin(0 {-i_tone} {f_if11})
iifp12 0 ifp sin(0 {i_tone} {f_if12})
iifn12 0 ifn sin(0 {-i_tone} {f_if12})
iifp13 0 ifp sin(0 {i_tone} {f_if13})
iifn13 0 ifn sin(0 {-i_tone} {f_if13})
iifp14 0 ifp sin(0 {i_tone} {f_if14})
iifn14 0 ifn sin(0 {-i_tone} {f_if14})
iifp15 0 ifp sin(0 {i_tone} {f_if15})
iifn15 0 ifn sin(0 {-i_tone} {f_if15})
iifp16 0 ifp sin(0 {i_tone} {f_if16})
iifn16 0 ifn sin(0 {-i_tone} {f_if16})

