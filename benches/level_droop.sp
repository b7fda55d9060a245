POMIR level_droop: VDUT at VTG_L over a 2 ms hold in M3 after the two-level start frame

.include ../cells/pomir.spice
.include board.sp
.include power_up.sp

.param vtg=3.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include dut_sequenced.sp
.include schedule.sp
vatest atest 0 0

* Two-level mode at level low, tester pins idle
vtwo_level two_level_src 0 pwl(0 0 30u 0 30.002u {vddl})
vlevel level_src 0 0
vstep_mode step_mode_src 0 0
vstep step_src 0 0
vtmux_en tmux_en_src 0 0
vtsel1 tsel1_src 0 0
vtsel0 tsel0_src 0 0

* Clock stops a few cycles into M3, so the sequencer stays in M3 and CA_L and CB_L hold
vclk clk_src 0 pulse(0 {vddl} 1u 2n 2n 1998n 4u {(t_m3_two - 1u) / clock_period + 4})

.save v(rtd_hi) v(rtd_lo) v(phi3) v(level_now)
.options klu
.tran 0.2u {t_m3_two + 2100.5u}

.meas tran phi3_level find v(phi3) at={t_m3_two + 100.5u}
.meas tran level_now_v find v(level_now) at={t_m3_two + 100.5u}
.meas tran hi_start find v(rtd_hi) at={t_m3_two + 100.5u}
.meas tran lo_start find v(rtd_lo) at={t_m3_two + 100.5u}
.meas tran hi_end find v(rtd_hi) at={t_m3_two + 2100.5u}
.meas tran lo_end find v(rtd_lo) at={t_m3_two + 2100.5u}
.meas tran level_droop_mv param='abs((hi_end - lo_end) - (hi_start - lo_start)) * 1000'
.meas tran level_start_error_mv param='abs(hi_start - lo_start - vtg_low) * 1000'

.end
