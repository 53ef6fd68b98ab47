include = "tests/cases/config_limits.toml"

[library]
cells = ["dut"]

[[bench]]
name = "ac"
deck = "bench/ac.sp"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 0
