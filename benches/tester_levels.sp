POMIR production test in the two-level mode: step mode through the start frame with test-mux reads of both levels, then IMEAS at each level

.include ../cells/pomir.spice
.include board.sp
.include power_up.sp

.param vtg=3.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include dut_sequenced.sp
.include schedule.sp

* Free-running 250 kHz clock
vclk clk_src 0 pulse(0 {vddl} 1u 2n 2n 1998n 4u)

* Held modes of the start frame
* A step pulse rises half a clock after an edge and ends its mode on the third edge after that, and the
* next held mode starts one gap later. Each mode is held for its regular length, then for one span a read.
.param half_clock={clock_period / 2}
.param span={12 * clock_period}
.param step_width=10u
.param step_to_mode={half_clock + (3 + gap) * clock_period}
.param t_m1_high={t_m1}
.param t_step_m1_high={t_m1_high + start_a * clock_period + span + half_clock}
.param t_m2_high={t_step_m1_high + step_to_mode}
.param t_step_m2_high={t_m2_high + start_b * clock_period + 2 * span + half_clock}
.param t_m1_low={t_step_m2_high + step_to_mode}
.param t_step_m1_low={t_m1_low + start_a * clock_period + span + half_clock}
.param t_m2_low={t_step_m1_low + step_to_mode}
.param t_step_m2_low={t_m2_low + start_b * clock_period + 2 * span + half_clock}
.param t_m3_held={t_step_m2_low + step_to_mode}
.param t_release={t_m3_held + settle_start * clock_period + 2 * span + half_clock}

* First regular frame after the release
* The synchroniser sees the release two clocks late, and M3 then runs its full drive cycles, since a held
* mode keeps its count. The frame calibrates level H, and its M3 drives H until the level input falls.
.param t_m3_free={t_release + half_clock + (2 + drive + 3 * gap + 2 * cal) * clock_period}
.param t_level_low={t_m3_free + 16 * clock_period + half_clock}
.param t_imeas_high={t_m3_free + 10 * clock_period}
.param t_imeas_low={t_level_low + (settle_level + 8) * clock_period}
.param imeas_span={5 * clock_period}

* Two-level mode and step mode from before reset, level H until the free M3
vtwo_level two_level_src 0 pwl(0 0 30u 0 30.002u {vddl})
vlevel level_src 0 pwl(0 0 30u 0 30.002u {vddl} {t_level_low} {vddl} {t_level_low + 2n} 0)
vstep_mode step_mode_src 0 pwl(0 0 30u 0 30.002u {vddl} {t_release} {vddl} {t_release + 2n} 0)

* Step pulses longer than two clocks, which the synchroniser needs
vstep step_src 0 pwl(0 0
+ {t_step_m1_high} 0 {t_step_m1_high + 2n} {vddl} {t_step_m1_high + step_width} {vddl} {t_step_m1_high + step_width + 2n} 0
+ {t_step_m2_high} 0 {t_step_m2_high + 2n} {vddl} {t_step_m2_high + step_width} {vddl} {t_step_m2_high + step_width + 2n} 0
+ {t_step_m1_low} 0 {t_step_m1_low + 2n} {vddl} {t_step_m1_low + step_width} {vddl} {t_step_m1_low + step_width + 2n} 0
+ {t_step_m2_low} 0 {t_step_m2_low + 2n} {vddl} {t_step_m2_low + step_width} {vddl} {t_step_m2_low + step_width + 2n} 0)

* Test mux on through the held start frame
* Its followers stay biased from before the first calibration, so no hold node shares charge with a
* follower turning on once the node is held.
vtmux_en tmux_en_src 0 pwl(0 0 30u 0 30.002u {vddl} {t_release} {vddl} {t_release + 2n} 0)

* Selection after each mode's regular length
* CA in M1 and the OTA output, then CB, in M2 at each level, then the OTA output and the pass gate in M3
.param t_out_m2_high={t_m2_high + start_b * clock_period + half_clock}
.param t_cb_high={t_out_m2_high + span}
.param t_ca_low={t_m1_low + start_a * clock_period + half_clock}
.param t_out_m2_low={t_m2_low + start_b * clock_period + half_clock}
.param t_cb_low={t_out_m2_low + span}
.param t_out_m3={t_m3_held + settle_start * clock_period + half_clock}
.param t_pgate={t_out_m3 + span}
vtsel0 tsel0_src 0 pwl(0 0 30u 0 30.002u {vddl}
+ {t_out_m2_high} {vddl} {t_out_m2_high + 2n} 0 {t_ca_low} 0 {t_ca_low + 2n} {vddl}
+ {t_out_m2_low} {vddl} {t_out_m2_low + 2n} 0 {t_pgate} 0 {t_pgate + 2n} {vddl})
vtsel1 tsel1_src 0 pwl(0 0
+ {t_cb_high} 0 {t_cb_high + 2n} {vddl} {t_ca_low} {vddl} {t_ca_low + 2n} 0
+ {t_cb_low} 0 {t_cb_low + 2n} {vddl} {t_out_m3} {vddl} {t_out_m3 + 2n} 0 {t_pgate} 0 {t_pgate + 2n} {vddl})

.save v(atest) v(rtd_hi) v(rtd_lo) v(imeas) v(vdh) v(valid) v(phi1) v(phi2) v(phi3) v(lev) v(lev_n)
+ v(xdut.out) v(xdut.ca) v(xdut.cb) v(xdut.ca_l) v(xdut.cb_l) v(xdut.pgate)
.tran 0.2u {t_imeas_low + imeas_span + 4 * clock_period}

* Reads at atest, each a clock before its span ends
.meas tran ca_high_read_v find v(atest) at={t_step_m1_high - clock_period}
.meas tran out_m2_high_read_v find v(atest) at={t_cb_high - clock_period}
.meas tran cb_high_read_v find v(atest) at={t_step_m2_high - clock_period}
.meas tran ca_low_read_v find v(atest) at={t_step_m1_low - clock_period}
.meas tran out_m2_low_read_v find v(atest) at={t_cb_low - clock_period}
.meas tran cb_low_read_v find v(atest) at={t_step_m2_low - clock_period}
.meas tran out_m3_read_v find v(atest) at={t_pgate - clock_period}
.meas tran pgate_read_v find v(atest) at={t_release - clock_period}

* The nodes themselves, for the record
.meas tran ca_high_v find v(xdut.ca) at={t_step_m1_high - clock_period}
.meas tran out_m2_high_v find v(xdut.out) at={t_cb_high - clock_period}
.meas tran cb_high_v find v(xdut.cb) at={t_step_m2_high - clock_period}
.meas tran ca_low_v find v(xdut.ca_l) at={t_step_m1_low - clock_period}
.meas tran out_m2_low_v find v(xdut.out) at={t_cb_low - clock_period}
.meas tran cb_low_v find v(xdut.cb_l) at={t_step_m2_low - clock_period}
.meas tran out_m3_v find v(xdut.out) at={t_pgate - clock_period}
.meas tran pgate_v find v(xdut.pgate) at={t_release - clock_period}

* Mode and steering level at the last read of each held mode
.meas tran phi1_at_ca_high find v(phi1) at={t_step_m1_high - clock_period}
.meas tran lev_at_ca_high find v(lev) at={t_step_m1_high - clock_period}
.meas tran phi2_at_cb_high find v(phi2) at={t_step_m2_high - clock_period}
.meas tran lev_at_cb_high find v(lev) at={t_step_m2_high - clock_period}
.meas tran phi1_at_ca_low find v(phi1) at={t_step_m1_low - clock_period}
.meas tran lev_n_at_ca_low find v(lev_n) at={t_step_m1_low - clock_period}
.meas tran phi2_at_cb_low find v(phi2) at={t_step_m2_low - clock_period}
.meas tran lev_n_at_cb_low find v(lev_n) at={t_step_m2_low - clock_period}
.meas tran phi3_at_pgate find v(phi3) at={t_release - clock_period}
.meas tran lev_at_pgate find v(lev) at={t_release - clock_period}

* Drive in the held M3 at level H
.meas tran hi_step find v(rtd_hi) at={t_release - clock_period}
.meas tran lo_step find v(rtd_lo) at={t_release - clock_period}
.meas tran vdut_step_error_mv param='(hi_step - lo_step - vtg) * 1000'

* IMEAS at each level in the free M3, with the mux off
.meas tran valid_at_imeas_high find v(valid) at={t_imeas_high + imeas_span / 2}
.meas tran lev_at_imeas_high find v(lev) at={t_imeas_high + imeas_span / 2}
.meas tran imeas_high_drop avg par('v(vdh) - v(imeas)') from={t_imeas_high} to={t_imeas_high + imeas_span}
.meas tran imeas_high_ua param='imeas_high_drop * 1000'
.meas tran hi_high find v(rtd_hi) at={t_imeas_high + imeas_span / 2}
.meas tran lo_high find v(rtd_lo) at={t_imeas_high + imeas_span / 2}
.meas tran vdut_high_error_mv param='(hi_high - lo_high - vtg) * 1000'
.meas tran valid_at_imeas_low find v(valid) at={t_imeas_low + imeas_span / 2}
.meas tran lev_n_at_imeas_low find v(lev_n) at={t_imeas_low + imeas_span / 2}
.meas tran imeas_low_drop avg par('v(vdh) - v(imeas)') from={t_imeas_low} to={t_imeas_low + imeas_span}
.meas tran imeas_low_ua param='imeas_low_drop * 1000'
.meas tran hi_low find v(rtd_hi) at={t_imeas_low + imeas_span / 2}
.meas tran lo_low find v(rtd_lo) at={t_imeas_low + imeas_span / 2}
.meas tran vdut_low_error_mv param='(hi_low - lo_low - vtg_low) * 1000'

* Measured edges against the schedule: the free M3's start, and valid's fall and rise at the level change
.meas tran m3_free_found when v(phi3)={vddl / 2} rise=1 td={t_release + clock_period}
.meas tran m3_free_lag_us param='(m3_free_found - t_m3_free) * 1e6'
.meas tran valid_fall_found when v(valid)={vddl / 2} fall=1 td={t_level_low}
.meas tran valid_rise_found when v(valid)={vddl / 2} rise=1 td={t_level_low}
.meas tran valid_low_cycles param='(valid_rise_found - valid_fall_found) / clock_period'

.end
