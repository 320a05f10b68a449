include = "tests/cases/results_limits.toml"

[[spec]]
name = "im3"
figure = "im3.im3_dbc"
max = -40
unit = "dBc"
about = "third-order intermodulation of two tones"

[[spec]]
name = "dynamic_range"
figure = "model.dr_db"
min = 60
unit = "dB"
stretch = true
about = "dynamic range at 1% THD, on the model"
