include = "tests/cases/crossings_benches.toml"
