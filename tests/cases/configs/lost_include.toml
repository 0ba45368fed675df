include = "tests/cases/configs/absent.toml"
