include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["pomir_ota", "pomir_mirror"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "pomir_mirror"
layout = "build/layout/pomir_mirror.gds"

[[spec]]
name = "noise_stretch"
about = "A stretch row that is missed"
figure = "cycle.noise_mohm"
unit = "mOhm"
max = 2
stretch = true

[[spec]]
name = "unlisted"
about = "A row that is not run and has no pending entry"
figure = "cycle.unlisted_mv"
unit = "mV"
max = 3
