POMIR loop_cal: phase margins of the M1 and M2 calibration loops, broken at the OTA output

.include ../cells/pomir.spice
.include open_loop.sp
.include board.sp
.include static.sp

.param vtg=2.5 rtd=128 vdd=5.0 vddl=1.8 mode=1

.include dut_open.sp

* CB pinned through 1 TOhm in M1, CA held in M2
vpin_ca pin_ca 0 1.2
rpin_ca pin_ca xdut.ca 1T
vpin_cb pin_cb 0 {vdd - 1.1}
rpin_cb pin_cb xdut.cb 1T

.control
* Switch off ngspice's transient fallback. It is on by default, runs 10 us and passes on whatever
* state it reached as the operating point. With it off, a point that fails to converge voids the run.
optran 1 1 1 0 0 0

* M1 loop through the IA trim share
op
let held = v(xdut.ca)
set ca_held = $&held
alter vinj ac = 1
ac dec 20 1 100meg
let t_voltage = -v(out_ota) / v(out)
set voltage_name = "{$curplot}.t_voltage"
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 100meg
let i_load = -i(vinj)
let t_current = (1 - i_load) / i_load
let t_voltage_run = $voltage_name
let t_loop = (t_voltage_run * t_current - 1) / (t_voltage_run + t_current + 2)
let t_db = db(t_loop)
let t_phase = cph(t_loop) * 180 / pi
let gain_a_1hz_db = t_db[0]
echo "loop_gain_a_1hz_db = $&gain_a_1hz_db"
meas ac f_unity_a when t_db=0 fall=1
meas ac phase_a find t_phase at=f_unity_a
let pm_a = 180 + phase_a
echo "pm_a_deg = $&pm_a"

* M2 loop through MP1, MN5 and the IB sink, with CA held
alterparam mode=2
reset
alter vpin_ca dc = $ca_held
alter rpin_ca = 1
alter vinj ac = 0
alter iinj ac = 0
op
alter vinj ac = 1
ac dec 20 1 100meg
let t_voltage = -v(out_ota) / v(out)
set voltage_name = "{$curplot}.t_voltage"
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 100meg
let i_load = -i(vinj)
let t_current = (1 - i_load) / i_load
let t_voltage_run = $voltage_name
let t_loop = (t_voltage_run * t_current - 1) / (t_voltage_run + t_current + 2)
let t_db = db(t_loop)
let t_phase = cph(t_loop) * 180 / pi
let gain_b_1hz_db = t_db[0]
echo "loop_gain_b_1hz_db = $&gain_b_1hz_db"
meas ac f_unity_b when t_db=0 fall=1
meas ac phase_b find t_phase at=f_unity_b
let pm_b = 180 + phase_b
echo "pm_b_deg = $&pm_b"
.endc

.end
