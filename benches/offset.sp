POMIR offset: OTA input offset at the calibration common mode, before calibration

.include ../cells/pomir_ota.spice

.param vdd=5.0 vddl=1.8

* Supply, bias and the inverting input at VREF3 through 100 kOhm
vvdh vdh 0 {vdd}
iibias ibias 0 10u
ribias ibias 0 10meg
vvref3 vref3 0 0.7
rinn vref3 inn 100k

* OTA loaded by the pass gate's hold capacitance
xota inp inn out ibias vdh 0 pomir_ota
cload out vdh 65p

* Servo the non-inverting input until the output sits at the drive level
eservo servo 0 vol='0.7 - (v(out) - (vdd - 1.3)) * 1'
rinp servo inp 100k

.control
op
let precal = (v(inp) - v(inn)) * 1000
let out_level = v(out)
echo "out_v = $&out_level"
echo "precal_mv = $&precal"
.endc

.end
