POMIR bitstream: two-level drive under a 10 kHz bitstream, from power-up through a regular frame of each level

.include ../cells/pomir.spice
.include board.sp
.include power_up.sp

.param vtg=3.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include dut_sequenced.sp
.include schedule.sp

* Free-running 250 kHz clock
vclk clk_src 0 pulse(0 {vddl} 1u 2n 2n 1998n 4u)

* Two-level mode from before the reset release, tester pins idle
vtwo_level two_level_src 0 pwl(0 0 30u 0 30.002u {vddl})
vstep_mode step_mode_src 0 0
vstep step_src 0 0
vtmux_en tmux_en_src 0 0
vtsel1 tsel1_src 0 0
vtsel0 tsel0_src 0 0

* Bitstream at 10 kHz from 510 us, 1 for VTG_H
* The bits are those of the 9-bit LFSR x^9 + x^5 + 1 from the state 458, which holds each level for two
* bits or more in every M3 of the run, so that valid rises at both levels. The first M3 has valid only in
* its last 55 cycles, after the start frame's settling count.
* 010100111011010001111001
vlevel level_src 0 pwl(0 0 610u 0 610.002u {vddl} 710u {vddl} 710.002u 0 810u 0 810.002u {vddl}
+ 910u {vddl} 910.002u 0 1110u 0 1110.002u {vddl} 1410u {vddl} 1410.002u 0 1510u 0 1510.002u {vddl}
+ 1710u {vddl} 1710.002u 0 1810u 0 1810.002u {vddl} 1910u {vddl} 1910.002u 0 2210u 0 2210.002u {vddl}
+ 2610u {vddl} 2610.002u 0 2810u 0 2810.002u {vddl})

* Error at each level while valid is high and level_now says that level, else zero
* valid falls on the clock edge at which level_now changes, a few nanoseconds after it through the
* buffers, so each gate also waits for a 10 ns lag of level_now and never opens across a level edge.
rlevel_lag level_now level_lag 10k
clevel_lag level_lag 0 1p
bhigh_gate high_gate 0 v='(v(valid) > vddl / 2 && v(level_now) > vddl / 2 && v(level_lag) > vddl / 2) ? 1 : 0'
blow_gate low_gate 0 v='(v(valid) > vddl / 2 && v(level_now) < vddl / 2 && v(level_lag) < vddl / 2) ? 1 : 0'
bhigh_error high_error 0 v='v(high_gate) * abs(v(rtd_hi) - v(rtd_lo) - vtg) * 1000'
blow_error low_error 0 v='v(low_gate) * abs(v(rtd_hi) - v(rtd_lo) - vtg_low) * 1000'

* Power in the RTD, and the power that level_now counts
bpower_rtd power_rtd 0 v='(v(rtd_hi) - v(rtd_lo)) * (v(rtd_hi) - v(rtd_lo)) / rtd'
bpower_counted power_counted 0 v='(v(level_now) > vddl / 2 ? vtg * vtg : vtg_low * vtg_low) / rtd'
bpower_asked power_asked 0 v='(v(level) > vddl / 2 ? vtg * vtg : vtg_low * vtg_low) / rtd'

.save v(rtd_hi) v(rtd_lo) v(imeas) v(vdh) v(valid) v(level) v(level_now) v(high_error) v(low_error)
+ v(high_gate) v(low_gate) v(power_rtd) v(power_counted) v(power_asked)
.options klu acct
.tran 0.1u {t_m3_two + 2 * frame_period + 225u}

* Largest error at each level with valid high, in the M3 after the start frame and after each regular frame
.meas tran high_start_mv max v(high_error) from={t_m3_two} to={t_m3_two + drive * clock_period}
.meas tran low_start_mv max v(low_error) from={t_m3_two} to={t_m3_two + drive * clock_period}
.meas tran high_frame_mv max v(high_error) from={t_m3_two + frame_period} to={t_m3_two + frame_period + drive * clock_period}
.meas tran low_frame_mv max v(low_error) from={t_m3_two + 2 * frame_period} to={t_m3_two + 2 * frame_period + 225u}
.meas tran level_high_error_mv param='max(high_start_mv, high_frame_mv)'
.meas tran level_low_error_mv param='max(low_start_mv, low_frame_mv)'

* Time with valid high at each level in those three M3s, which must not be zero
.meas tran high_start_us integ v(high_gate) from={t_m3_two} to={t_m3_two + drive * clock_period}
.meas tran low_start_us integ v(low_gate) from={t_m3_two} to={t_m3_two + drive * clock_period}
.meas tran high_frame_us integ v(high_gate) from={t_m3_two + frame_period} to={t_m3_two + frame_period + drive * clock_period}
.meas tran low_frame_us integ v(low_gate) from={t_m3_two + 2 * frame_period} to={t_m3_two + 2 * frame_period + 225u}
.meas tran level_valid_us param='min(min(high_start_us, low_start_us), min(high_frame_us, low_frame_us)) * 1e6'

.control
* Quit at the end, so that batch mode does not run the .tran line a second time on a spent cosimulation
run

* Compare each bit's energy in the RTD with the energy that level_now counts, and with the asked level's
* The record is put on the 0.1 us grid of the .tran line, so that bit k's edges are indices.
linearize v(power_rtd) v(power_counted) v(power_asked)
let delivered = integ(v(power_rtd))
let counted = integ(v(power_counted))
let asked = integ(v(power_asked))
let first = 6100
let last = 27100
let worst = 0
let bits = 0
let edge = first
while edge lt last
  let next = edge + 1000
  let error = abs((delivered[next] - delivered[edge]) / (counted[next] - counted[edge]) - 1) * 100
  if error gt worst
    let worst = error
  end
  let bits = bits + 1
  let edge = next
end
let record = ((delivered[last] - delivered[first]) / (counted[last] - counted[first]) - 1) * 1e6
let asked_error = ((delivered[last] - delivered[first]) / (asked[last] - asked[first]) - 1) * 100
echo "energy_bits = $&bits"
echo "bit_energy_error_pct = $&worst"
echo "record_energy_error_ppm = $&record"
echo "asked_energy_error_pct = $&asked_error"
quit
.endc

.end
