POMIR mirror alone: IMEAS against IRTD through the RTD and its wires, one-point trim at 19.5 mA

.include ../cells/pomir_mirror.spice

.param vdd=5.0 rtd=80

* Supplies and bias
vvdh vdh 0 {vdd}
iibias ibias 0 10u

* Bias reference as in the OTA, two 5 uA units
xref1 ibias ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 ibias ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Force drive through the RTD and its force wires
vdrive drive 0 1.5
rwire_force_hi drive rtd_hi 1
rrtd rtd_hi rtd_lo {rtd}
rwire_force_lo rtd_lo force_lo 1

* Mirror and the IMEAS sense resistor
xmirror force_lo imeas ibias vdh 0 pomir_mirror
rsense vdh imeas 1k

.control
dc vdrive 1.2 3.8 0.01
let irtd = (v(drive) - v(rtd_hi)) / 1
let imeas_a = (v(vdh) - v(imeas)) / 1000
let ratio = irtd / imeas_a
meas dc ratio_trim find ratio when irtd=19.5m
meas dc vb_low_v find v(force_lo) when irtd=8m
meas dc vb_full_scale_v find v(force_lo) when irtd=27.3m
let inside = (irtd >= 8m) * (irtd <= 27m)
let deviation = abs(ratio / ratio_trim - 1) * inside
let linearity = vecmax(deviation) * 100
let span = vecmax(irtd * inside) * 1000
echo "irtd_max_ma = $&span"
echo "linearity_pct = $&linearity"
.endc

.end
