POMIR model: OTA transfer, transconductance and input noise

* Supply, bias and the inputs at the calibration common mode
vvdh vdh 0 {vdd}
iibias ibias 0 10u
ribias ibias 0 10meg
vinn inn 0 0.7 ac 1

* Servo the non-inverting input until the output sits at vdh - vback
* A 1 F capacitor grounds inp above a few microhertz, so the AC runs see the open loop.
xota inp inn out ibias vdh 0 pomir_ota
vback back 0 1.4
eservo servo 0 vol='0.7 - (v(out) - (v(vdh) - v(back)))'
rservo servo inp 100k
cservo inp 0 1
cload out vdh 65p

* Second OTA with its output held, for the transconductance
iibias2 ibias2 0 10u
ribias2 ibias2 0 10meg
xgm inp inn held ibias2 vdh 0 pomir_ota
vheld vdh held 1.4

.control
* Sweep the output over the range that CB and the pass gate use
dc vback 0.3 3.0 0.02
let out_v = v(out)
let input_v = v(inp) - v(inn)
wrdata ota_transfer.txt out_v input_v

* Take the transconductance at the drive level
op
ac dec 10 1 10meg
let gm = abs(i(vheld))
let gain = abs(v(out))
wrdata ota_ac.txt gm gain

* Refer the output noise to the input with both inputs driven from 0 Ohm
noise v(out) vinn dec 20 1 1meg
setplot previous
wrdata ota_noise.txt inoise_spectrum
.endc

.end
