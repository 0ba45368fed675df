include = "tests/cases/configs/limits.toml"
routing = {top_layer = "Metal5"}

[library]
cells = ["csa"]

[[bench]]
name = "lin"
deck = "benches/lin.sp"
