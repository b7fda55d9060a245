* POMIR calibration of both levels and their M3 operating points

* Set CA_H in M1_H
alterparam state=1
reset
op
let held = v(xdut.ca)
set ca_h_held = $&held

* Set CB_H in M2_H with CA_H held hard
alterparam state=2
reset
alter vpin_ca_h dc = $ca_h_held
alter rpin_ca_h = 1
op
let held = v(xdut.cb)
set cb_h_held = $&held

* Set CA_L in M1_L, level H's nodes held hard though idle
alterparam state=3
reset
alter vpin_ca_h dc = $ca_h_held
alter vpin_cb_h dc = $cb_h_held
alter rpin_ca_h = 1
alter rpin_cb_h = 1
op
let held = v(xdut.ca_l)
set ca_l_held = $&held

* Set CB_L in M2_L with CA_L held hard
alterparam state=4
reset
alter vpin_ca_h dc = $ca_h_held
alter vpin_cb_h dc = $cb_h_held
alter vpin_ca_l dc = $ca_l_held
alter rpin_ca_h = 1
alter rpin_cb_h = 1
alter rpin_ca_l = 1
op
let held = v(xdut.cb_l)
set cb_l_held = $&held

echo "ca_h_held_v = $ca_h_held"
echo "cb_h_held_v = $cb_h_held"
echo "ca_l_held_v = $ca_l_held"
echo "cb_l_held_v = $cb_l_held"

* Drive in M3 at each level with all four pinned, each pin trimmed until its node sits at the held value
alterparam state=5
foreach level_now 1 0
  alterparam level=$level_now
  reset
  set ca_h_pin = $ca_h_held
  set cb_h_pin = $cb_h_held
  set ca_l_pin = $ca_l_held
  set cb_l_pin = $cb_l_held
  repeat 12
    alter vpin_ca_h dc = $ca_h_pin
    alter vpin_cb_h dc = $cb_h_pin
    alter vpin_ca_l dc = $ca_l_pin
    alter vpin_cb_l dc = $cb_l_pin
    op
    set moved = 0
    let pin = $ca_h_pin + ($ca_h_held - v(xdut.ca))
    set next = $&pin
    if ($next ne $ca_h_pin)
      set moved = 1
    end
    set ca_h_pin = $next
    let pin = $cb_h_pin + ($cb_h_held - v(xdut.cb))
    set next = $&pin
    if ($next ne $cb_h_pin)
      set moved = 1
    end
    set cb_h_pin = $next
    let pin = $ca_l_pin + ($ca_l_held - v(xdut.ca_l))
    set next = $&pin
    if ($next ne $ca_l_pin)
      set moved = 1
    end
    set ca_l_pin = $next
    let pin = $cb_l_pin + ($cb_l_held - v(xdut.cb_l))
    set next = $&pin
    if ($next ne $cb_l_pin)
      set moved = 1
    end
    set cb_l_pin = $next

    * Stop once no pin moves, since every further step would solve the same point again
    if $moved eq 0
      break
    end
  end

  * Report the level's error against its own target
  if $level_now eq 1
    let vtg_value = v(vref1_src) - v(vref2_src)
    set name = h
  else
    let vtg_value = v(vref4_src) - v(vref2_src)
    set name = l
  end
  let error_mv = abs(v(rtd_hi) - v(rtd_lo) - vtg_value) * 1000
  let gate_v = v(xdut.pgate)
  echo "op_error_{$name}_mv = $&error_mv"
  echo "op_gate_{$name}_v = $&gate_v"
  set ca_h_pin_{$name} = $ca_h_pin
  set cb_h_pin_{$name} = $cb_h_pin
  set ca_l_pin_{$name} = $ca_l_pin
  set cb_l_pin_{$name} = $cb_l_pin
end
