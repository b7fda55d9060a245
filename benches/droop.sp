POMIR droop: VDUT over a 1 ms hold in M3 after the start frame

.include ../cells/pomir.spice
.include board.sp
.include power_up.sp

.param vtg=2.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include dut_sequenced.sp
.include tester_idle.sp
.include schedule.sp
vatest atest 0 0

* Clock stops a few cycles into M3, so the sequencer stays in M3 and CA and CB hold
vclk clk_src 0 pulse(0 {vddl} 1u 2n 2n 1998n 4u {(t_m3 - 1u) / clock_period + 4})

.save v(rtd_hi) v(rtd_lo) v(phi3) v(xdut.ca) v(xdut.cb)
.options klu
.tran 0.2u {t_m3 + 1100.5u}

.meas tran phi3_level find v(phi3) at={t_m3 + 100.5u}
.meas tran hi_start find v(rtd_hi) at={t_m3 + 100.5u}
.meas tran lo_start find v(rtd_lo) at={t_m3 + 100.5u}
.meas tran hi_end find v(rtd_hi) at={t_m3 + 1100.5u}
.meas tran lo_end find v(rtd_lo) at={t_m3 + 1100.5u}
.meas tran droop_mv param='abs((hi_end - lo_end) - (hi_start - lo_start)) * 1000'

.end
