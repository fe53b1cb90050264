# core case: one row on the drawn block
kind = "analog"
kit = "ihp-sg13g2"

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
name = "core_conversion_gain"
figure = "conversion.gain_db"
min = 0.0
unit = "dB"
about = "Conversion gain, core extracted"
cell = "core"
