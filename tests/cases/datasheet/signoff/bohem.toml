# A small stand-in for signoff/bohem.toml, for tests/test_datasheet.py: the core drawn, one
# project row.
include = "signoff/bohem.limits.toml"

[library]
cells = ["cp_bias", "cp_follower", "cp_trim"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "cp_core"
layout = "build/layout/cp_core.gds"

[[spec]]
name = "dac_lsb"
figure = "dac.dac_lsb_pct"
min = 0.45
max = 0.55
unit = "%"
about = "trim step seen at Iup"
