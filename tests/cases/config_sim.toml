include = "tests/cases/config_limits.toml"

[library]
cells = ["tobiq_bias", "tobiq_ota", "tobiq_capbank", "tobiq_trimbuf", "tobiq_postfilter", "tobiq_integrator"]
schematic = "cells/{cell}.spice"
layout = ""
mag_path = ["build/layout"]

[[cell]]
name = "tobiq_ota"
layout = "build/layout/tobiq_ota.mag"

[[cell]]
name = "tobiq_capbank"
layout = "build/layout/tobiq_capbank.mag"

[[cell]]
name = "tobiq_trimbuf"
layout = "build/layout/tobiq_trimbuf.mag"

[[cell]]
name = "tobiq_integrator"
layout = "build/layout/tobiq_integrator.mag"

[[bench]]
name = "power"
deck = "bench/power.sp"

[[spec]]
name = "power_sim"
figure = "power.power_uw"
max = 60
unit = "uW"
corners = ["tt_1v80_27C"]
reason = "one short bench for the make test"
