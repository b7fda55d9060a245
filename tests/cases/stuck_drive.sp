POMIR stuck drive: the cycle deck with the saves and measures of the nominal finding run

.include ../../cells/pomir.spice
.include ../../benches/board.sp
.include ../../benches/power_up.sp

.param vtg=2.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include ../../benches/dut_sequenced.sp
.include ../../benches/tester_idle.sp
.include ../../benches/schedule.sp

* Free-running 250 kHz clock
vclk clk_src 0 pulse(0 {vddl} 1u 2n 2n 1998n 4u)

* Keep these saves, probes and measures as they are, since the failure hung on the time steps they give.
* The failure was met with a 1 MHz clock, so the 250 kHz clock gives other steps.
.save v(irtd_ma) v(iref1_ua) v(rtd_hi) v(rtd_lo) v(xdut.pgate)
.tran 0.1u {t_read + 1u}

birtd irtd_ma 0 v='(v(force_hi) - v(rtd_hi)) * 1000'
biref1 iref1_ua 0 v='abs(v(vref1_src) - v(vref1)) / 10 * 1e6'
.meas tran irtd_reset_peak_ma max v(irtd_ma) from=0 to=41u
.meas tran iref1_reset_peak_ua max v(iref1_ua) from=0 to=41u
.meas tran irtd_end_ma find v(irtd_ma) at={t_read + 1u}
.meas tran rtd_hi_end find v(rtd_hi) at={t_read + 1u}
.meas tran rtd_lo_end find v(rtd_lo) at={t_read + 1u}
.meas tran vdut_end param='rtd_hi_end - rtd_lo_end'
.meas tran pgate_end find v(xdut.pgate) at={t_read + 1u}

.end
