# Crossings of the specification's ranges, run by make crossings and never by CI

benches = ["offset", "mirror", "loop_cal", "loop_drive", "noise", "limit", "cycle"]

[[crossing]]
name = "slow_cold_high"
about = "ss, -40 C, VDH 5.25 V, VDDL 1.98 V, slow passives"
process = "ss"
passives = "high"
temp = -40
vdd = 5.25
vddl = 1.98

[[crossing]]
name = "fast_hot_low"
about = "ff, 105 C, VDH 4.75 V, VDDL 1.62 V, fast passives"
process = "ff"
passives = "low"
temp = 105
vdd = 4.75
vddl = 1.62

[[crossing]]
name = "ff_slow_passives"
about = "ff with res and cap high, 27 C, VDH 5.0 V"
process = "ff"
passives = "high"
temp = 27
vdd = 5.0
vddl = 1.8

[[crossing]]
name = "ss_fast_passives"
about = "ss with res and cap low, 27 C, VDH 5.0 V"
process = "ss"
passives = "low"
temp = 27
vdd = 5.0
vddl = 1.8

[[crossing]]
name = "sf"
about = "slow NMOS, fast PMOS, 27 C, VDH 5.0 V"
process = "sf"
passives = "nom"
temp = 27
vdd = 5.0
vddl = 1.8

[[crossing]]
name = "fs"
about = "fast NMOS, slow PMOS, 27 C, VDH 5.0 V"
process = "fs"
passives = "nom"
temp = 27
vdd = 5.0
vddl = 1.8
