include = "tests/cases/config_limits.toml"

[library]
cells = ["tobiq_bias"]
schematic = "cells/{cell}.spice"
layout = ""

[[bench]]
name = "swingsearch"
cell = ["tobiq_bias"]
command = "tclsh tests/cases/swing_levels.tcl"
