* POMIR calibration operating points for the drive-mode benches

* Set CA in M1
op
let held = v(xdut.ca)
set ca_held = $&held
set ca_pin = $ca_held

* Set CB in M2 with CA held hard, since SA is open and only its voltage matters here
alterparam mode=2
reset
alter vpin_ca dc = $ca_held
alter rpin_ca = 1
op
let held = v(xdut.cb)
set cb_held = $&held
set cb_pin = $cb_held

* Drive in M3 with both pinned, each pin trimmed until its node sits at the held value
* Leakage at 105 C needs the pin a few volts away from the node, hence up to 12 steps.
alterparam mode=3
reset
set ca_pin = $ca_held
set cb_pin = $cb_held
repeat 12
  alter vpin_ca dc = $ca_pin
  alter vpin_cb dc = $cb_pin
  op
  set ca_used = $ca_pin
  set cb_used = $cb_pin
  let pin = $ca_pin + ($ca_held - v(xdut.ca))
  set ca_pin = $&pin
  let pin = $cb_pin + ($cb_held - v(xdut.cb))
  set cb_pin = $&pin

  * Stop once neither pin moves. The pins are kept to six digits, so they settle within a few steps,
  * and every further step would solve the same point again.
  if ($ca_pin eq $ca_used) and ($cb_pin eq $cb_used)
    break
  end
end

* Refuse an M3 point that does not regulate
let vtg_value = v(vref1_src) - v(vref2_src)
let error_mv = abs(v(rtd_hi) - v(rtd_lo) - vtg_value) * 1000
let gate_v = v(xdut.pgate)
let ca_miss_mv = (v(xdut.ca) - $ca_held) * 1000
let cb_miss_mv = (v(xdut.cb) - $cb_held) * 1000
echo "ca_held_v = $ca_held"
echo "cb_held_v = $cb_held"
echo "ca_miss_mv = $&ca_miss_mv"
echo "cb_miss_mv = $&cb_miss_mv"
echo "op_error_mv = $&error_mv"
echo "op_gate_v = $&gate_v"
let regulating = (error_mv lt 10) and (gate_v gt 0.3) and (gate_v lt v(vdh) - 0.3)
