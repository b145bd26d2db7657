# Locked limits of a small configuration for the datasheet generator's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "speed_low"
figure = "vco.f_low_ghz"
max = 0.8
unit = "GHz"

[[spec]]
name = "overlap"
figure = "vco.band_overlap_min_pct"
min = 20
unit = "%"

[[spec]]
name = "offset"
figure = "bbpd.static_phase_error_ps"
max = 80
samples = 3
unit = "ps"

[[spec]]
name = "margin"
figure = "model.pm_min_deg"
min = 50
samples = 2
unit = "deg"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 14
unit = "mW"
corners = ["tt"]
reason = "at typical only"

[[spec]]
name = "spur"
figure = "model.frac_spur_max_dbc"
max = -35
unit = "dBc"
stretch = true
