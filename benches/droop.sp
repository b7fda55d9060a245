POMIR droop: VDUT over a 1 ms hold in M3 after the start frame

.include ../cells/pomir.spice
.include board.sp
.include power_up.sp

.param vtg=2.5 rtd=128 vdd=5.0 vddl=1.8

.include dut_sequenced.sp
.include tester_idle.sp
vatest atest 0 0

* Clock stops 460 cycles in, so the sequencer stays in M3 and CA and CB hold
vclk clk_src 0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u 460)

.save v(rtd_hi) v(rtd_lo) v(phi3) v(xdut.ca) v(xdut.cb)
.options klu
.tran 0.2u 1546u

.meas tran phi3_level find v(phi3) at=546u
.meas tran hi_start find v(rtd_hi) at=546u
.meas tran lo_start find v(rtd_lo) at=546u
.meas tran hi_end find v(rtd_hi) at=1546u
.meas tran lo_end find v(rtd_lo) at=1546u
.meas tran droop_mv param='abs((hi_end - lo_end) - (hi_start - lo_start)) * 1000'

.end
