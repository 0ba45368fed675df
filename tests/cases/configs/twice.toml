include = "tests/cases/configs/limits.toml"
kit = "sky130"

[library]
cells = ["csa"]

[[bench]]
name = "lin"
deck = "benches/lin.sp"
