include = "tests/cases/results_limits.toml"

[[spec]]
name = "offset_spread"
figure = "mc.offset_mv"
max = 25
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["ss_cold"]
reason = "mismatch at the slow and cold corner"
about = "offset, mean plus three standard deviations"
