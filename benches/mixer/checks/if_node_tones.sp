* Differential current tones into the IF pins at the bandwidth bench's four IF frequencies, for a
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

