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

* With S3 open in M1 and M2 the pass gate sees only leakage below gmin, so those points fail to
* converge at some corners (ss, -40 C among them) unless it is pinned as well. In M3 the OTA
* outdrives the pin by far.
vpin_gate pin_gate 0 {vdd - 1.3}
rpin_gate pin_gate xdut.pgate 1T noisy=0

* Leakage alone holds CA, CB and the pass gate, so gmin must sit well below the 1 TOhm pins.
.option gmin=1e-15

.control
* Switch off ngspice's transient fallback. It is on by default, runs 10 us and passes on whatever
* state it reached as the operating point. With it off, a point that fails to converge voids the run.
optran 1 1 1 0 0 0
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
