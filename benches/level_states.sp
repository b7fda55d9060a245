* POMIR in the two-level mode, held in one state

* Supplies, references and bias
vvdh vdh 0 {vdd}
vvddl vddl 0 {vddl}
vvref1 vref1_src 0 {0.9 + vtg}
vvref2 vref2_src 0 0.9
vvref3 vref3_src 0 0.7
vvref4 vref4_src 0 {0.9 + vtg_low}
iibias ibias 0 10u

* State: M1_H (1), M2_H (2), M1_L (3), M2_L (4) or M3 (5), with level giving M3's level
* lev starts at the state's level and, in a transient, turns over at t_turn and back at t_back.
.param state=1 level=1 t_turn=1 t_back=2
.param lev_start='state < 3 ? 1 : (state < 5 ? 0 : level)'
vphi1 phi1_a 0 {(state == 1 || state == 3) ? vddl : 0}
vphi2 phi2_a 0 {(state == 2 || state == 4) ? vddl : 0}
vphi3 phi3_a 0 {state == 5 ? vddl : 0}
vphi12 phi12_a 0 {state < 5 ? vddl : 0}
vphi23 phi23_a 0 {(state == 1 || state == 3) ? 0 : vddl}
vsel3 ref3_a 0 {(state == 1 || state == 3) ? vddl : 0}
vs3 s3_a 0 {state == 5 ? vddl : 0}
vsa_h sa_h_a 0 {state == 1 ? vddl : 0}
vsb_h sb_h_a 0 {state == 2 ? vddl : 0}
vsa_l sa_l_a 0 {state == 3 ? vddl : 0}
vsb_l sb_l_a 0 {state == 4 ? vddl : 0}
vsel1 ref1_a 0 {state < 3 ? vddl : 0}
vsel4 ref4_a 0 {(state == 3 || state == 4) ? vddl : 0}
vlev lev_a 0 pwl(0 {lev_start * vddl} {t_turn} {lev_start * vddl} {t_turn + 2n} {(1 - lev_start) * vddl}
+ {t_back} {(1 - lev_start) * vddl} {t_back + 2n} {lev_start * vddl})

* Both polarities of each control from kit inverters at VDDL
.subckt levels_control in out out_n vddl vss_l
xinv1 in vss_l vss_l vddl vddl out_n sky130_fd_sc_hd__inv_2
xinv2 out_n vss_l vss_l vddl vddl out sky130_fd_sc_hd__inv_2
.ends
xphi1 phi1_a phi1 phi1_n vddl vss_l levels_control
xphi2 phi2_a phi2 phi2_n vddl vss_l levels_control
xphi3 phi3_a phi3 phi3_n vddl vss_l levels_control
xphi12 phi12_a phi12 phi12_n vddl vss_l levels_control
xphi23 phi23_a phi23 phi23_n vddl vss_l levels_control
xref3 ref3_a ref3 ref3_n vddl vss_l levels_control
xs3 s3_a s3 s3_n vddl vss_l levels_control
xsa_h sa_h_a sa_h sa_h_n vddl vss_l levels_control
xsb_h sb_h_a sb_h sb_h_n vddl vss_l levels_control
xsa_l sa_l_a sa_l sa_l_n vddl vss_l levels_control
xsb_l sb_l_a sb_l sb_l_n vddl vss_l levels_control
xref1 ref1_a ref1 ref1_n vddl vss_l levels_control
xref4 ref4_a ref4 ref4_n vddl vss_l levels_control
xlev lev_a lev lev_n vddl vss_l levels_control

* POMIR with the drive enabled and test access off
xdut vdh vss vddl force_hi sense_hi force_lo sense_lo imeas vref1 vref2 vref3 ibias atest vdh_ok limit
+ phi1 phi1_n phi2 phi2_n phi3 phi3_n phi12 phi12_n phi23 phi23_n ref3 ref3_n s3 s3_n vddl vss_l
+ vss_l vddl vss_l vddl vss_l vddl vss_l vddl vss_l vddl
+ vref4 sa_h sa_h_n sa_l sa_l_n sb_h sb_h_n sb_l sb_l_n ref1 ref1_n ref4 ref4_n lev lev_n vss_l vddl vss_l vddl pomir

* Hold nodes pinned through 1 TOhm once their own calibration state has set them
vpin_ca_h pin_ca_h 0 1.2
rpin_ca_h pin_ca_h xdut.ca 1T
vpin_cb_h pin_cb_h 0 {vdd - 1.1}
rpin_cb_h pin_cb_h xdut.cb 1T
vpin_ca_l pin_ca_l 0 1.2
rpin_ca_l pin_ca_l xdut.ca_l 1T
vpin_cb_l pin_cb_l 0 {vdd - 1.1}
rpin_cb_l pin_cb_l xdut.cb_l 1T

* The pass gate floats on C3 outside M3, so it is pinned as well; in M3 the OTA outdrives the pin by far.
vpin_gate pin_gate 0 {vdd - 1.3}
rpin_gate pin_gate xdut.pgate 1T

* Start Newton near the regulating point, since from nothing it can land on one with the gate near ground
.nodeset v(xdut.pgate)={vdd - 1.3} v(xdut.inp)=0.7 v(xdut.inn)=0.7

* Leakage alone holds the hold nodes and the pass gate, so gmin must sit well below the 1 TOhm pins.
.option gmin=1e-15
