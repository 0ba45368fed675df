include = "tests/cases/configs/limits.toml"

[library]
cells = ["csa"]
