include = "tests/cases/datasheet/chain.limits.toml"
