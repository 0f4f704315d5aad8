kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "atten_range"
figure = "ac.range_db"
min = 30
unit = "dB"

[[spec]]
name = "rms_phase_error_mismatch"
figure = "ac.rms_phase_deg"
max = 5
unit = "deg"
samples = 3

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 0.3
unit = "dB"

[[spec]]
name = "powerdown_current"
figure = "powerdown.icc_ua"
max = 2
unit = "uA"
stretch = true
