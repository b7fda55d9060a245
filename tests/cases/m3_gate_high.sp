POMIR M3 from the pass gate at VDH: the drive must leave the off state

.include ../../cells/pomir.spice
.include ../../benches/board.sp
.include ../../benches/static.sp

.param vtg=2.5 rtd=128 vdd=5.0 vddl=1.8 mode=1

.include ../../benches/dut.sp

* Hold nodes pinned through 1 TOhm once their own calibration mode has set them
vpin_ca pin_ca 0 1.2
rpin_ca pin_ca xdut.ca 1T
vpin_cb pin_cb 0 {vdd - 1.1}
rpin_cb pin_cb xdut.cb 1T

* Drive error in mV
bdrive_error drive_error 0 v='abs(v(rtd_hi) - v(rtd_lo) - vtg) * 1000'

* Start every operating point and the transient from the pass device off
.nodeset v(xdut.pgate)={vdd}
.ic v(xdut.pgate)={vdd}

* Hold the pass gate at VDH for the first 200 us with more current than the OTA can pull
* The .ic alone fails to converge at some corners, and the run then silently starts from the
* regulating point. The 200 us also let INP and INN settle to the off state before the release.
ikick 0 xdut.pgate pwl(0 0 0.1u 10u 200u 10u 200.1u 0)

.option gmin=1e-15

.control
optran 1 1 1 1u 500u 0

* Record the M1 input, which is the OTA's offset with its sign turned
op
let m1_input = (v(xdut.inp) - v(xdut.inn)) * 1000
echo "m1_input_mv = $&m1_input"

.include ../../benches/hold_points.sp
let regulating_value = regulating
echo "op_regulating = $&regulating_value"

* Hold CA and CB hard at their calibrated levels
* Through 1 TOhm the forced start would move them by millivolts, since their leakage changes with the gate.
reset
alter vpin_ca dc = $ca_held
alter vpin_cb dc = $cb_held
alter rpin_ca = 1
alter rpin_cb = 1

* M3 point from the gate at VDH
op
let held_error = abs(v(rtd_hi) - v(rtd_lo) - (v(vref1_src) - v(vref2_src))) * 1000
let held_gate = v(xdut.pgate)
echo "held_op_error_mv = $&held_error"
echo "held_op_gate_v = $&held_gate"

* Release the gate from VDH in a transient
tran 0.1u 700u
meas tran gate_start find v(xdut.pgate) at=200.1u
meas tran inp_start find v(xdut.inp) at=200u
meas tran inn_start find v(xdut.inn) at=200u
meas tran gate_10us find v(xdut.pgate) at=210.1u
meas tran t_on when v(rtd_hi)=0.1 rise=1 td=200.1u
meas tran t_within when v(drive_error)=3 fall=last
meas tran release_error find v(drive_error) at=700u
let start_input = (inp_start - inn_start) * 1000
let gate_drop_10us = gate_start - gate_10us
let gate_below_vdh = v(vdh)[0] - gate_start
let on_us = (t_on - 200.1e-6) * 1e6
let within_us = (t_within - 200.1e-6) * 1e6
echo "gate_below_vdh_v = $&gate_below_vdh"
echo "start_input_mv = $&start_input"
echo "gate_drop_10us_v = $&gate_drop_10us"
echo "on_us = $&on_us"
echo "within_us = $&within_us"
echo "release_error_mv = $&release_error"
.endc

.end
