# Limits of the datasheet's test case

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27
params = {vddl = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 4.75
temp = -40
res = "high"
cap = "high"
params = {vddl = 1.62}

[[spec]]
name = "function"
about = "|VDUT - VTG| at VTG 2.5 V"
figure = "cycle.vdut_error_mv"
unit = "mV"
max = 3

[[spec]]
name = "accuracy_range"
about = "|VDUT - VTG| at both ends of the VTG range"
figure = "cycle.vdut_error_mv"
unit = "mV"
max = 3
at = {vtg = [1.0, 3.5]}

[[spec]]
name = "error_rising"
about = "A max row whose worst value comes last"
figure = "cycle.error_mv"
unit = "mV"
max = 3

[[spec]]
name = "error_falling"
about = "A max row whose worst value comes first"
figure = "cycle.error_mv"
unit = "mV"
max = 3

[[spec]]
name = "margin_falling"
about = "A min row whose worst value comes last"
figure = "loop.pm_deg"
unit = "deg"
min = 55
at = {rtd = [80, 160]}

[[spec]]
name = "margin_rising"
about = "A min row whose worst value comes first"
figure = "loop.pm_deg"
unit = "deg"
min = 55

[[spec]]
name = "offset_reported"
about = "Offset before calibration, reported only"
figure = "offset.precal_mv"
unit = "mV"
stretch = true
samples = 3

[[spec]]
name = "missed_row"
about = "A row that one corner misses"
figure = "cycle.other_mv"
unit = "mV"
max = 1

[[spec]]
name = "model_agreement"
about = "Model against transistors"
figure = "model.imeas_error_pct"
unit = "%"
max = 0.3
