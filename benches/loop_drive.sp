POMIR loop_drive: drive-loop phase margin, broken at the OTA output

.include ../cells/pomir.spice
.include open_loop.sp
.include board.sp
.include static.sp

.param vtg=2.5 rtd=128 vdd=5.0 vddl=1.8 mode=1

.include dut_open.sp

* Hold nodes pinned through 1 TOhm once their own calibration mode has set them
vpin_ca pin_ca 0 1.2
rpin_ca pin_ca xdut.ca 1T
vpin_cb pin_cb 0 {vdd - 1.1}
rpin_cb pin_cb xdut.cb 1T

* With S3 open in M1 and M2 the pass gate sees only leakage below gmin, so those points fail to
* converge at some corners (ss, -40 C among them) unless it is pinned as well. In M3 the OTA
* outdrives the pin by far.
vpin_gate pin_gate 0 {vdd - 1.3}
rpin_gate pin_gate xdut.pgate 1T

* Leakage alone holds CA, CB and the pass gate, so gmin must sit well below the 1 TOhm pins.
.option gmin=1e-15

.control
* Switch off ngspice's transient fallback. It is on by default, runs 10 us and passes on whatever
* state it reached as the operating point. With it off, a point that fails to converge voids the run.
optran 1 1 1 0 0 0
.include hold_points.sp

if regulating
  * Inject a series voltage, then a shunt current, and combine the two return ratios
  reset
  alter vpin_ca dc = $ca_pin
  alter vpin_cb dc = $cb_pin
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
  meas ac f_unity when t_db=0 fall=1
  meas ac phase_unity find t_phase at=f_unity
  let pm = 180 + phase_unity
  let dc_gain_db = t_db[0]
  echo "loop_gain_1hz_db = $&dc_gain_db"
  echo "pm_deg = $&pm"
else
  echo "the M3 operating point does not regulate, so no phase margin is given"
  echo "pm_deg = failed"
end
.endc

.end
