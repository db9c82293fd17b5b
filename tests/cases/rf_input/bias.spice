* Bias of the stand-in, with a constant reference and a short settle
.param lo_cm = 0.08 lo_amp = 0.08
.param ibias = 0.35u ibias_ptat = 0
.param settle = 50n

.subckt reference supply out
ireference supply out dc {ibias}
.ends reference
