include = ["tests/cases/configs/limits.toml", "tests/cases/configs/extra.toml"]
name = "channel"

[library]
cells = ["csa", "gmcell"]
schematic = "spice/{cell}.spice"
bias = {VPB = "vdd - 0.1", IB = "open"}

[spice]
options = "reltol=1e-4"
init = ["set num_threads=1"]

[[bench]]
name = "lin"
deck = "benches/lin.sp"
post = "python3 benches/measure.py lin \"quoted\" C:\\path"
minutes = 2

[[spec]]
name = "cal_gain"
figure = "pulse.cal_ratio"
min = 0.85

[[fault]]
patch = "tests/faults/x.patch"
fails = "spec:gain"
