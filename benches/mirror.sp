POMIR mirror: IMEAS against IRTD through the pass device and mirror, one-point trim at 19.5 mA

.include ../cells/pomir_supply_ok.spice
.include ../cells/pomir_level_shifter.spice
.include ../cells/pomir_pass.spice
.include ../cells/pomir_mirror.spice
.include ../cells/pomir_ota.spice

.param vdd=5.0 vddl=1.8 rtd=80

* Supplies and bias
vvdh vdh 0 {vdd}
vvddl vddl 0 {vddl}
iibias ibias 0 10u
ribias ibias 0 10meg
vvss_l vss_l 0 0

* Drive held on and S3 closed through kit inverters at VDDL
xinv1 vss_l vss_l vss_l vddl vddl s3 sky130_fd_sc_hd__inv_2
xinv2 vddl vss_l vss_l vddl vddl s3_n sky130_fd_sc_hd__inv_2
xinv3 vss_l vss_l vss_l vddl vddl drive_en sky130_fd_sc_hd__inv_2
xinv4 vddl vss_l vss_l vddl vddl drive_en_n sky130_fd_sc_hd__inv_2

* The OTA holds the bias reference; its output is left to a hold capacitor
xota vref3 vref3 ota_out ibias vdh 0 pomir_ota
vvref3 vref3 0 0.7
cota ota_out 0 1p

* Pass device, mirror and VDDL detector with the gate swept in the OTA's place
xok vddl ok ok_n vdh_ok vdh 0 pomir_supply_ok
xpass gate pgate force_hi s3 s3_n drive_en drive_en_n ok ok_n limit ibias vddl vdh 0 pomir_pass
xmirror force_lo imeas ibias vdh 0 pomir_mirror
* The gate ramps over 10 ms, slow enough to read as a DC sweep. A DC sweep of this
* deck fails Newton at every point and falls back to gmin stepping, 50 times the cost.
vsg vdh gate pwl(0 0.6 10m 2.6)

* RTD with its force wires, and the IMEAS sense resistor
rwire_force_hi force_hi rtd_hi 1
rrtd rtd_hi rtd_lo {rtd}
rwire_force_lo rtd_lo force_lo 1
rsense vdh imeas 1k

.control
tran 10u 10m
let irtd = (v(force_hi) - v(rtd_hi)) / 1
let imeas_a = (v(vdh) - v(imeas)) / 1000
let ratio = irtd / imeas_a
meas tran ratio_trim find ratio when irtd=19.5m
meas tran vb_low find v(force_lo) when irtd=8m
meas tran vb_high find v(force_lo) when irtd=27m
let inside = (irtd >= 8m) * (irtd <= 27m)
let deviation = abs(ratio / ratio_trim - 1) * inside
let linearity = vecmax(deviation) * 100
let span = vecmax(irtd * inside) * 1000
echo "irtd_max_ma = $&span"
echo "linearity_pct = $&linearity"
.endc

.end
