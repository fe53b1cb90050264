# mixer case: three corners, a row of each kind
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "conversion_gain"
figure = "conversion.gain_db"
min = 0.0
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "supply_power"
figure = "conversion.supply_mw"
max = 120.0
unit = "mW"
about = "Supply power"
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "vce_peak"
figure = "stress.vce_peak_v"
max = 1.5
unit = "V"
about = "Peak Vce"
at = { vdd = 3.6 }

[[spec]]
name = "lo_leakage"
figure = "leakage.p2lo_dbm"
max = -35.0
unit = "dBm"
about = "2fLO output"
samples = 3

[[spec]]
name = "band_flatness"
figure = "model.gain_ripple_db"
max = 3.0
unit = "dB"
about = "Gain variation (model)"

[[spec]]
name = "model_agreement"
figure = "model.agreement_db"
max = 1.0
unit = "dB"
about = "Model against transistors"
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "output_p1db"
figure = "p1db.op1db_dbm"
min = -14.0
unit = "dBm"
about = "Output P1dB"
stretch = true

[[spec]]
name = "lo_power_1db"
figure = "model.lo_1db_dbm"
max = -3.0
unit = "dBm"
about = "LO power for gain within 1 dB of peak (model)"
stretch = true
