[[spec]]
name = "mc_q"
figure = "mc.q"
min = 8
max = 12.5

[[spec]]
name = "mc_offset"
figure = "mc.offset_mv"
max = 25
unit = "mV"
samples = 30
