# limits of the lo_range tests, in the form of the locked limits file
[[spec]]
name = "conversion_gain"
figure = "conversion.gain_db"
min = 0.0

[[spec]]
name = "compression"
figure = "compression.gain_delta_db"
max = 1.0

[[spec]]
name = "vce_peak"
figure = "stress.vce_peak_v"
max = 1.5
at = { vdd = 3.6 }

[[spec]]
name = "lo_leakage"
figure = "leakage.p2lo_dbm"
max = -35.0
samples = 8
