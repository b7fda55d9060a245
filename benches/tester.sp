POMIR production test: step mode with test-mux reads, then a free-running frame and IMEAS

.include ../cells/pomir.spice
.include board.sp
.include power_up.sp

.param vtg=2.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include dut_sequenced.sp

* Free-running 250 kHz clock
vclk clk_src 0 pulse(0 {vddl} 1u 2n 2n 1998n 4u)

* Step mode from before reset, released at 830 us
vstep_mode step_mode_src 0 pwl(0 0 30u 0 30.002u {vddl} 830u {vddl} 830.002u 0)

* Step pulses of 10 us, longer than two clocks for the synchroniser: M1 to M2 at 245 us, M2 to M3 at 605 us
vstep step_src 0 pwl(0 0 245u 0 245.002u {vddl} 255u {vddl} 255.002u 0
+ 605u 0 605.002u {vddl} 615u {vddl} 615.002u 0)

* Test mux on in each held mode, off before step mode ends
vtmux_en tmux_en_src 0 pwl(0 0 150u 0 150.002u {vddl} 240u {vddl} 240.002u 0
+ 500u 0 500.002u {vddl} 600u {vddl} 600.002u 0
+ 720u 0 720.002u {vddl} 820u {vddl} 820.002u 0)

* Selection: CA in M1, then the OTA output and CB in M2, then the OTA output and the pass gate in M3
vtsel0 tsel0_src 0 pwl(0 0 140u 0 140.002u {vddl} 500u {vddl} 500.002u 0 770u 0 770.002u {vddl})
vtsel1 tsel1_src 0 pwl(0 0 550u 0 550.002u {vddl} 720u {vddl} 720.002u 0 770u 0 770.002u {vddl})

* Single level
vtwo_level two_level_src 0 0
vlevel level_src 0 0

.save v(atest) v(rtd_hi) v(rtd_lo) v(imeas) v(vdh) v(valid) v(phi1) v(phi2) v(phi3) v(xdut.out) v(xdut.ca) v(xdut.cb) v(xdut.pgate)
.tran 0.2u 1910u

* Reads at atest, each near the end of its selection
.meas tran ca_read_v find v(atest) at=235u
.meas tran out_m2_read_v find v(atest) at=545u
.meas tran cb_read_v find v(atest) at=595u
.meas tran out_m3_read_v find v(atest) at=765u
.meas tran pgate_read_v find v(atest) at=815u

* The nodes themselves, for the record
.meas tran ca_v find v(xdut.ca) at=235u
.meas tran out_m2_v find v(xdut.out) at=545u
.meas tran cb_v find v(xdut.cb) at=595u
.meas tran out_m3_v find v(xdut.out) at=765u
.meas tran pgate_v find v(xdut.pgate) at=815u

* Drive in the held M3, and the mode pins at each read
.meas tran hi_step find v(rtd_hi) at=815u
.meas tran lo_step find v(rtd_lo) at=815u
.meas tran vdut_step_error_mv param='(hi_step - lo_step - vtg) * 1000'
.meas tran phi1_at_ca find v(phi1) at=235u
.meas tran phi2_at_cb find v(phi2) at=595u
.meas tran phi3_at_pgate find v(phi3) at=815u

* IMEAS in the first regular M3 after the free-running frame, with the mux off
.meas tran valid_at_imeas find v(valid) at=1890u
.meas tran imeas_drop avg par('v(vdh) - v(imeas)') from=1880u to=1900u
.meas tran imeas_ua param='imeas_drop * 1000'
.meas tran hi_free find v(rtd_hi) at=1890u
.meas tran lo_free find v(rtd_lo) at=1890u
.meas tran vdut_free_error_mv param='(hi_free - lo_free - vtg) * 1000'

.end
