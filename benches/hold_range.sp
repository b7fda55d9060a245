POMIR hold range: CA, CB and the pass gate of a good part over VTG, VDH and RTD at one corner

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
vpin_gate pin_gate 0 {vdd - 1.3}
rpin_gate pin_gate xdut.pgate 1T

* Leakage alone holds CA, CB and the pass gate, so gmin must sit well below the 1 TOhm pins.
.option gmin=1e-15

.control
optran 1 1 1 0 0 0

* Visit both ends of VTG, VDH and RTD, and VTG 2.5 V
foreach vtg_value 1.0 2.5 3.5
  foreach vdd_value 4.75 5.25
    foreach rtd_value 80 160
      alterparam vtg = $vtg_value
      alterparam vdd = $vdd_value
      alterparam rtd = $rtd_value
      alterparam mode = 1
      reset
.include hold_points.sp
      echo "point $vtg_value $vdd_value $rtd_value $ca_held $cb_held $&gate_v $&error_mv $&regulating"
    end
  end
end
.endc
