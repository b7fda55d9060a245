POMIR cycle: power-up, start frame and first drive

.include ../cells/pomir.spice
.include board.sp
.include power_up.sp

.param vtg=2.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include dut_sequenced.sp
.include tester_idle.sp
.include schedule.sp

* Free-running 250 kHz clock
vclk clk_src 0 pulse(0 {vddl} 1u 2n 2n 1998n 4u)

.save v(rtd_hi) v(rtd_lo) v(imeas) v(vdh) v(valid) v(xdut.inp) v(xdut.inn) v(xdut.out) v(xdut.pgate) v(xdut.ca) v(xdut.cb) v(phi1) v(phi2) v(phi3) @m.xdut.xpass.xlimit.xclamp.msky130_fd_pr__pfet_g5v0d10v5[id]
.options klu acct
.tran 0.1u {t_read + 1u}

* Calibration input and residue, the change of INP - INN over the last 10 us of M1 and M2
.meas tran inp_a0 find v(xdut.inp) at={t_m1_end - 10.5u}
.meas tran inn_a0 find v(xdut.inn) at={t_m1_end - 10.5u}
.meas tran inp_a find v(xdut.inp) at={t_m1_end - 0.5u}
.meas tran inn_a find v(xdut.inn) at={t_m1_end - 0.5u}
.meas tran inp_b0 find v(xdut.inp) at={t_m2_end - 10.5u}
.meas tran inn_b0 find v(xdut.inn) at={t_m2_end - 10.5u}
.meas tran inp_b find v(xdut.inp) at={t_m2_end - 0.5u}
.meas tran inn_b find v(xdut.inn) at={t_m2_end - 0.5u}
.meas tran cal_a_input_mv param='(inp_a - inn_a) * 1000'
.meas tran cal_b_input_mv param='(inp_b - inn_b) * 1000'
.meas tran cal_a_residue_mv param='((inp_a - inn_a) - (inp_a0 - inn_a0)) * 1000'
.meas tran cal_b_residue_mv param='((inp_b - inn_b) - (inp_b0 - inn_b0)) * 1000'

* Drive error and IMEAS 19.5 us after valid rises
.meas tran rtd_hi_v find v(rtd_hi) at={t_read}
.meas tran rtd_lo_v find v(rtd_lo) at={t_read}
.meas tran valid_level find v(valid) at={t_read}
.meas tran vdut_error_mv param='abs(rtd_hi_v - rtd_lo_v - vtg) * 1000'
.meas tran vdh_v find v(vdh) at={t_read}
.meas tran imeas_v find v(imeas) at={t_read}
.meas tran imeas_ua param='(vdh_v - imeas_v) * 1000'
.meas tran r_read_ohm param='vtg * 1000 / (32 * (vdh_v - imeas_v))'

* Limit clamp's channel current into the pass gate, which must stay cut off
.meas tran clamp_id find @m.xdut.xpass.xlimit.xclamp.msky130_fd_pr__pfet_g5v0d10v5[id] at={t_read}
.meas tran clamp_na param='clamp_id * 1e9'

* Drive error as valid rises
.meas tran rtd_hi_valid find v(rtd_hi) when v(valid)='vddl / 2' rise=1
.meas tran rtd_lo_valid find v(rtd_lo) when v(valid)='vddl / 2' rise=1
.meas tran vdut_valid_error_mv param='abs(rtd_hi_valid - rtd_lo_valid - vtg) * 1000'

.end
