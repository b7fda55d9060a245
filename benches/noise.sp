POMIR noise: measured-resistance noise in M3, an estimate from .noise

.include ../cells/pomir.spice
.include board.sp
.include static.sp

.param vtg=2.5 rtd=128 vdd=5.0 vddl=1.8 mode=1

.include dut.sp

* Hold nodes pinned through 1 TOhm once their own calibration mode has set them
vpin_ca pin_ca 0 1.2
rpin_ca pin_ca xdut.ca 1T noisy=0
vpin_cb pin_cb 0 {vdd - 1.1}
rpin_cb pin_cb xdut.cb 1T noisy=0

* Leakage alone holds CA and CB, so gmin must sit well below the 1 TOhm pins.
.option gmin=1e-15

.control
* Where Newton, gmin and source stepping all fail, settle the circuit in a 500 us transient instead,
* long enough for the calibration loops to integrate onto CA and CB.
optran 1 1 1 1u 500u 0
.include hold_points.sp
let imeas_dc = (v(vdh) - v(imeas)) / 1000
let r_read = vtg_value / (32 * imeas_dc)
set imeas_text = $&imeas_dc
set r_text = $&r_read

if regulating
  * Reload before .noise, whose own operating point fails to converge from the last one
  reset
  alter vpin_ca dc = $ca_pin
  alter vpin_cb dc = $cb_pin
  alter vvref1 ac = 1
  noise v(imeas) vvref1 dec 20 1 1k
  let r_noise = $r_text * onoise_total / $imeas_text
  let imeas_noise = onoise_total * 1e6
  echo "imeas_noise_na = $&imeas_noise"
  echo "r_noise_mohm = $&r_noise"
else
  echo "the M3 operating point does not regulate, so no noise figure is given"
  echo "r_noise_mohm = failed"
end
.endc

.end
