# The locked mixer limits without the iip3 and dsb_noise_figure rows, whose benches are not written yet
# Mixer specification: corners, bench conditions and rows
kind = "analog"
kit = "ihp-sg13g2"

# Corners: binding rows hold at 1.2 V at all three
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {cif = "200f", rf_amp = "10m", f_lo = "2.448G", f_if = "2meg"}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 85
res = "wcs"
cap = "wcs"
params = {cif = "200f", rf_amp = "10m", f_lo = "2.448G", f_if = "2meg"}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "bcs"
cap = "bcs"
params = {cif = "200f", rf_amp = "10m", f_lo = "2.448G", f_if = "2meg"}

# Binding rows
[[spec]]
name = "supply_current"
figure = "conversion.idd_ua"
max = 80
unit = "uA"
about = "average current from the supply, IBIAS included, LO and RF running"

[[spec]]
name = "conversion_gain"
figure = "conversion.cg_db"
min = 4
unit = "dB"
about = "differential IF at f_if over differential RF at f_lo + f_if, rf_amp peak, cif on each IF pin"

[[spec]]
name = "if_bandwidth"
figure = "bandwidth.if_bw_mhz"
min = 10
unit = "MHz"
about = "IF frequency where the conversion gain is 3 dB under its value at f_if"

[[spec]]
name = "lo_if_feedthrough"
figure = "conversion.lo_if_dbc"
max = -40
unit = "dBc"
about = "differential IF component at f_lo against the IF carrier, nominal devices"

[[spec]]
name = "lo_if_feedthrough_mismatch"
figure = "matching.lo_if_dbc"
max = -40
unit = "dBc"
samples = 40
about = "the same in every Monte Carlo sample, because matched devices cancel it exactly"

[[spec]]
name = "if_offset_sigma"
figure = "matching.if_offset_mv"
max = 5
unit = "mV"
samples = 40
statistic = "sigma"
about = "differential IF DC offset with the LO running"

[[spec]]
name = "if_offset_envelope"
figure = "matching.if_offset_mv"
min = -15
max = 15
unit = "mV"
samples = 40
statistic = "3sigma"
about = "mean plus and minus three sigma of the offset, so a systematic offset fails too"

[[spec]]
name = "cg_loss"
figure = "conversion.cg_loss_db"
min = -1
max = 1
unit = "dB"
about = "schematic conversion gain at the same corner minus the extracted one"

[[spec]]
name = "area"
figure = "mixer.area_um2"
max = 20000
unit = "um2"

# Front-end budget: LNA, mixer and the drive of the mixer's LO pins under 100 uW at 1.2 V
[[spec]]
name = "supply_current_budget"
figure = "conversion.idd_ua"
max = 10
unit = "uA"
about = "the mixer's share of the front end, 12 uW at 1.2 V, IBIAS included"

[[spec]]
name = "lo_drive_power"
figure = "lo_load.lo_drive_uw"
max = 40
unit = "uW"
about = "VDD times f_lo times half of (charge in while rising minus charge in while falling) summed over LOP and LON, the capacitive charge that a CMOS LO buffer takes from its supply"

# Stretch rows: measured and printed, they gate nothing
[[spec]]
name = "low_supply_gain"
figure = "conversion.cg_db"
min = 4
unit = "dB"
at = {vdd = 0.8}
stretch = true

[[spec]]
name = "low_supply_current"
figure = "conversion.idd_ua"
max = 80
unit = "uA"
at = {vdd = 0.8}
stretch = true
