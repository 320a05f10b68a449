kind = "models"
kit = "sky130"

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 400
unit = "uVrms"
about = "output noise, 10 kHz to 10 MHz"

[[spec]]
name = "vc"
figure = "tune.vc_v"
min = 0.5
max = 1.3
unit = "V"
about = "the V_C for 1 MHz"

[[spec]]
name = "swing"
figure = "thd.vbp_mvpp"
min = 300
unit = "mVpp"
about = "bandpass swing | at which THD is taken"

[[spec]]
name = "offset"
figure = "mc.offset_mv"
max = 25
unit = "mV"
samples = 30
corners = ["ss_cold"]
about = "untrimmed offset, every mismatch sample"
