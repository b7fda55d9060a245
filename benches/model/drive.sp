POMIR model: pass gate and mirror ratio against IRTD, and the mirror's noise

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

* Pass device and mirror with the gate driven in the OTA's place
xok vddl ok ok_n vdh_ok vdh 0 pomir_supply_ok
xpass gate pgate force_hi s3 s3_n drive_en drive_en_n ok ok_n limit ibias vddl vdh 0 pomir_pass
xmirror force_lo imeas ibias vdh 0 pomir_mirror
* The gate ramps over 10 ms, slow enough to read as a DC sweep. A DC sweep of this
* deck fails Newton at every point and falls back to gmin stepping, about ten times the cost.
vsg vdh gate dc 1.5 pwl(0 0.6 10m 2.6) ac 1

* RTD with its force wires, and the IMEAS sense resistor
rwire_force_hi force_hi rtd_hi 1
rrtd rtd_hi rtd_lo {rtd}
rwire_force_lo rtd_lo force_lo 1
rsense vdh imeas 1k

* IRTD over the ratio into the same 1 kOhm, so that v(imeas, ideal) is the mirror's own error
bideal ideal 0 v='v(vdh) - (v(force_hi) - v(rtd_hi)) * v(scale)'
vscale scale 0 31.25
.csparam irtd_target={vtg / rtd}

.control
* Sweep the gate over the whole current range
tran 10u 10m
let irtd = v(force_hi) - v(rtd_hi)
let imeas_a = (v(vdh) - v(imeas)) / 1000
let gate_v = v(pgate)
let vb = v(force_lo)
wrdata drive_sweep.txt irtd imeas_a gate_v vb

* Set the gate for VTG across the RTD and take the mirror's noise there
meas tran time_target when irtd=irtd_target
let vsg_target = 0.6 + 2.0 * time_target / 10m
alter vsg dc = $&vsg_target
op
let scale_value = (v(vdh) - v(imeas)) / (v(force_hi) - v(rtd_hi))
alter vscale dc = $&scale_value
noise v(imeas, ideal) vsg dec 20 1 1k
setplot previous
wrdata drive_noise.txt onoise_spectrum
.endc

.end
