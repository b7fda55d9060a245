POMIR frame: the start frame, the first regular frame and its drive

.include ../cells/pomir.spice
.include board.sp
.include power_up.sp

.param vtg=2.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include dut_sequenced.sp
.include tester_idle.sp
.include schedule.sp

* Free-running 250 kHz clock
vclk clk_src 0 pulse(0 {vddl} 1u 2n 2n 1998n 4u)

* Drive error in mV, and the same gated by valid
bdrive_error drive_error 0 v='abs(v(rtd_hi) - v(rtd_lo) - vtg) * 1000'
bvalid_on valid_on 0 v='v(valid) > vddl / 2 ? 1 : 0'
bvalid_error valid_error 0 v='v(valid_on) * v(drive_error)'

.save v(drive_error) v(valid) v(valid_on) v(valid_error)
.options klu
.tran 0.1u {t_valid_next + 94.5u}

* First M3 after the start frame, over its whole valid window
.meas tran first_drive_mv max v(valid_error) from={t_m3} to={t_m3_next - 0.5u}
.meas tran first_valid_s integ v(valid_on) from={t_m3} to={t_m3_next - 0.5u}
.meas tran first_valid_us param='first_valid_s * 1e6'

* C3 alone holds the drive from the end of the first M3 to the start of the second
.meas tran frame_hold_mv max v(drive_error) from={t_m3_end + 0.5u} to={t_m3_next - 0.5u}
.meas tran frame_hold_average_mv avg v(drive_error) from={t_m3_end + 2.5u} to={t_m3_next - 2.5u}

* Second M3, from valid rising to the end of the run
.meas tran frame_valid_mv find v(drive_error) when v(valid)='vddl / 2' rise=2
.meas tran frame_drive_mv max v(drive_error) from={t_valid_next + 0.5u} to={t_valid_next + 94.5u}

.end
