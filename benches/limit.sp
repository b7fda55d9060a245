POMIR limit: current limit with force_hi shorted to ground in M3

.include ../cells/pomir.spice
.include board.sp
.include static.sp

.param vtg=2.5 rtd=128 vdd=5.0 vddl=1.8 mode=3

.include dut.sp

* Short force_hi at the pin
vshort force_hi 0 0

* Pin the held nodes near their calibrated levels
* With the sense wires at ground both sinks are out of compliance, so these levels barely matter.
vpin_ca pin_ca 0 1.2
rpin_ca pin_ca xdut.ca 1meg
vpin_cb pin_cb 0 {vdd - 1.1}
rpin_cb pin_cb xdut.cb 1meg

.control
op
let limit_current = i(vshort) * 1000
let flag = v(limit)
echo "limit_ma = $&limit_current"
echo "limit_flag_v = $&flag"
.endc

.end
