kind = "models"

[[spec]]
name = "gain"
figure = "lin.gain_mv_fc"
min = 2.5
unit = "mV/fC"

[[spec]]
name = "inl"
figure = "lin.inl_pct"
max = 2
unit = "%"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 6
corners = ["tt"]

[[spec]]
name = "gain_sigma"
figure = "pulse.gain_mv_fc"
samples = 30
statistic = "sigma/mean"
max = 0.02

[[spec]]
name = "function"
figure = "pulse.peak_mv"
min = 75
unit = "mV"

[[spec]]
name = "band"
figure = "pulse.cal_ratio"
min = 0.85
max = 1.15

[[spec]]
name = "enc_stretch"
figure = "noise.enc_e"
max = 1200
stretch = true
