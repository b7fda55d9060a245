POMIR power: supply power averaged over 100 us of M3 after the start frame

.include ../cells/pomir.spice
.include board.sp
.include power_up.sp

.param vtg=2.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include dut_sequenced.sp
.include tester_idle.sp
.include schedule.sp

* Free-running 250 kHz clock
vclk clk_src 0 pulse(0 {vddl} 1u 2n 2n 1998n 4u)

.save v(power_vdh) v(power_vddl) v(power_rtd) v(power_paths) v(valid)
.options klu
.tran 0.1u {t_valid + 120.5u}

* Power into each supply, the RTD and the two measured paths
bpower_vdh power_vdh 0 v='-v(vdh) * i(vvdh)'
bpower_vddl power_vddl 0 v='-v(vddl) * i(vvddl)'
bpower_rtd power_rtd 0 v='(v(rtd_hi) - v(rtd_lo)) * (v(force_hi) - v(rtd_hi))'
bpower_paths power_paths 0 v='v(vdh) * ((v(force_hi) - v(rtd_hi)) + (v(vdh) - v(imeas)) / 1000)'

* Averages in M3 with valid high
.meas tran valid_level find v(valid) at={t_valid + 20.5u}
.meas tran p_vdh avg v(power_vdh) from={t_valid + 20.5u} to={t_valid + 120.5u}
.meas tran p_vddl avg v(power_vddl) from={t_valid + 20.5u} to={t_valid + 120.5u}
.meas tran p_rtd avg v(power_rtd) from={t_valid + 20.5u} to={t_valid + 120.5u}
.meas tran p_paths avg v(power_paths) from={t_valid + 20.5u} to={t_valid + 120.5u}
.meas tran efficiency_pct param='p_rtd / p_vdh * 100'
.meas tran quiescent_mw param='(p_vdh - p_paths + p_vddl) * 1000'

.end
