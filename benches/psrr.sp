POMIR psrr: VDUT's rejection of VDH in M3 and with the pass gate held on C3

.include ../cells/pomir.spice
.include board.sp
.include static.sp

.param vtg=2.5 rtd=128 vdd=5.0 vddl=1.8 mode=1

.include dut.sp

* Hold nodes pinned through 1 TOhm once their own calibration mode has set them
vpin_ca pin_ca 0 1.2
rpin_ca pin_ca xdut.ca 1T
vpin_cb pin_cb 0 {vdd - 1.1}
rpin_cb pin_cb xdut.cb 1T

* The pass gate gets the same pin for the held case. In M3 the OTA outdrives it by far.
vpin_gate pin_gate 0 {vdd - 1.3}
rpin_gate pin_gate xdut.pgate 1T

* Leakage alone holds CA, CB and the pass gate, so gmin must sit well below the 1 TOhm pins.
.option gmin=1e-15

.control
* Switch off ngspice's transient fallback. It is on by default, runs 10 us and passes on whatever
* state it reached as the operating point. With it off, a point that fails to converge voids the run.
optran 1 1 1 0 0 0
.include hold_points.sp
set gate_held = $&gate_v

if regulating
  * Close the drive loop in M3
  reset
  alter vpin_ca dc = $ca_pin
  alter vpin_cb dc = $cb_pin
  alter vvdh ac = 1
  ac dec 20 10 10meg
  let psrr_m3_db = -db(v(rtd_hi) - v(rtd_lo))
  set m3_name = "{$curplot}.psrr_m3_db"
  meas ac psrr_m3_100hz_db find psrr_m3_db at=100
  meas ac psrr_m3_100khz_db find psrr_m3_db at=100k
  let m3_worst = vecmin(psrr_m3_db)
  echo "psrr_m3_worst_db = $&m3_worst"

  * Hold the gate on C3 in M2 at its M3 level, trimming the pin against leakage
  alterparam mode=2
  reset
  set gate_pin = $gate_held
  repeat 8
    alter vpin_ca dc = $ca_pin
    alter vpin_cb dc = $cb_pin
    alter vpin_gate dc = $gate_pin
    op
    let pin = $gate_pin + ($gate_held - v(xdut.pgate))
    set gate_pin = $&pin
  end
  let gate_miss_mv = (v(xdut.pgate) - $gate_held) * 1000
  let held_error_mv = abs(v(rtd_hi) - v(rtd_lo) - v(vref1_src) + v(vref2_src)) * 1000
  echo "gate_miss_mv = $&gate_miss_mv"
  echo "held_error_mv = $&held_error_mv"

  * Sweep the held drive with the same pins
  reset
  alter vpin_ca dc = $ca_pin
  alter vpin_cb dc = $cb_pin
  alter vpin_gate dc = $gate_pin
  alter vvdh ac = 1
  ac dec 20 10 10meg
  let psrr_held_db = -db(v(rtd_hi) - v(rtd_lo))
  let psrr_m3_db = $m3_name
  meas ac psrr_held_100hz_db find psrr_held_db at=100
  meas ac psrr_held_100khz_db find psrr_held_db at=100k
  let held_worst = vecmin(psrr_held_db)
  echo "psrr_held_worst_db = $&held_worst"
else
  echo "the M3 operating point does not regulate, so no rejection is given"
  echo "psrr_m3_worst_db = failed"
end
.endc

.end
