POMIR model: charge injection as the hold switches open

* Supplies and bias
vvdh vdh 0 {vdd}
vvddl vddl 0 {vddl}
iibias ibias 0 10u
ribias ibias 0 10meg
* The OTA's reference diode, which sets the sinks' cascode bias
xref1 ibias ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 ibias ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvref1 vref1 0 {0.9 + vtg}
vok ok 0 {vdd}
vokn ok_n 0 0

* Both switches closed onto their calibrated levels, SA opened at 5 us and SB at 45 us, with 2 ns edges through 50 Ohm
vsa sa_src 0 pwl(0 {vddl} 5u {vddl} 5.002u 0)
vsan sa_n_src 0 pwl(0 0 5u 0 5.002u {vddl})
rsa sa_src sa 50
rsan sa_n_src sa_n 50
vsb sb_src 0 pwl(0 {vddl} 45u {vddl} 45.002u 0)
vsbn sb_n_src 0 pwl(0 0 45u 0 45.002u {vddl})
rsb sb_src sb 50
rsbn sb_n_src sb_n 50

* The OTA output through 1 kOhm, at the calibrated level of CA and then of CB
* SB's own resistance and CB make a time constant near 1 us, so CB gets 34 us to settle.
vout out_src 0 pwl(0 {ca_level} 10u {ca_level} 11u {vdd - cb_level})
rout out_src out 1k

* Inputs and resistor tops as in calibration
vinp inp 0 0.7
vinn rb_bot 0 0.7
vrb_top rb_top 0 0.9

* Level H active, level L's switches open and its hold nodes at their working levels
vvref4 vref4 0 1.9
vlev lev 0 {vddl}
vlevn lev_n 0 0
voff off 0 0
voffn off_n 0 {vddl}
vca_l ca_l 0 1.2
vcb_l vdh cb_l 1.1

xshift vref1 vref4 vref1 inp rb_top rb_bot out ca cb ca_l cb_l sa sa_n sb sb_n off off_n off off_n lev lev_n
+ ibias ok ok_n vdh 0 pomir_shift

.tran 10n 55u
.meas tran ca_closed find v(ca) at=4.9u
.meas tran ca_held find v(ca) at=9u
.meas tran cb_settling find v(cb) at=40u
.meas tran cb_closed find v(cb) at=44.9u
.meas tran cb_held find v(cb) at=54u
.meas tran settle_b_mv param='(cb_closed - cb_settling) * 1000'
.meas tran inject_a_mv param='(ca_held - ca_closed) * 1000'
.meas tran inject_b_mv param='(cb_held - cb_closed) * 1000'

.end
