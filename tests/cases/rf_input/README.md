The conversion bench runs on `capacitors.spice` in place of the mixer, so that its RF input figure can be held against capacitors of known size. Each RF pin carries one kit cap_cmim to VSS (5 by 5 um on RFP, 6 by 6 um on RFN), and ideal elements give the IF and supply figures that the post script also reads. `reference.sp` takes the same pins' capacitance from an .ac analysis at f_rf, and `bias.spice` stands in for the bias file that `make views` writes.
