POMIR levels_step: VDUT settling after lev turns over in M3, from L to H and back

.include ../cells/pomir.spice
.include board.sp

.param vtg=3.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include level_states.sp

.save v(rtd_hi) v(rtd_lo) v(xdut.pgate) v(xdut.inp) v(xdut.inn)
.save v(xdut.ca) v(xdut.cb) v(xdut.ca_l) v(xdut.cb_l) v(vref1_src) v(vref2_src) v(vref4_src)

.control
* Switch off ngspice's transient fallback, so that a point that fails to converge voids the run
optran 1 1 1 0 0 0

.include level_points.sp

* Start from level L's M3 point, turn to H at 20 us and back to L at 120 us
alterparam state=5
alterparam level=0
alterparam t_turn=20u
alterparam t_back=120u
reset
alter vpin_ca_h dc = $ca_h_pin_l
alter vpin_cb_h dc = $cb_h_pin_l
alter vpin_ca_l dc = $ca_l_pin_l
alter vpin_cb_l dc = $cb_l_pin_l
tran 0.1u 220u

* Measure VDUT's distance from each level in mV
let error_h = abs(v(rtd_hi) - v(rtd_lo) - (v(vref1_src) - v(vref2_src))) * 1000
let error_l = abs(v(rtd_hi) - v(rtd_lo) - (v(vref4_src) - v(vref2_src))) * 1000
meas tran error_h_10us find error_h at=30u
meas tran error_l_10us find error_l at=130u
meas tran end_error_h find error_h at=119u
meas tran end_error_l find error_l at=219u
echo "error_h_10us_mv = $&error_h_10us"
echo "error_l_10us_mv = $&error_l_10us"
echo "error_h_99us_mv = $&end_error_h"
echo "error_l_99us_mv = $&end_error_l"

* Take the last time the drive is more than 3 mV off after each edge
* A drive that never comes within 3 mV reads the whole 100 us window, so no measure can come back empty.
let last_far_h = vecmax((error_h gt 3) * (time ge 20u) * (time le 120u) * time)
let last_far_l = vecmax((error_l gt 3) * (time ge 120u) * (time le 220u) * time)
let settle_h = (last_far_h - 20u) * 1e6
let settle_l = (last_far_l - 120u) * 1e6
echo "settle_to_h_us = $&settle_h"
echo "settle_to_l_us = $&settle_l"
wrdata levels_step.txt error_h error_l v(xdut.pgate) v(xdut.inp) v(xdut.inn)
.endc

.end
