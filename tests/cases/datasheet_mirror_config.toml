# The drawn mirror of the datasheet's test case

[library]
cells = ["pomir_mirror"]
layout = "build/layout/{cell}.gds"
schematic = "cells/{cell}.spice"

[[spec]]
name = "mirror_vb_low"
about = "VB at force_lo with 8 mA through the mirror"
figure = "mirror.vb_low_v"
unit = "V"
min = 0.6
