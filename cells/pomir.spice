* POMIR top level
.subckt pomir vdh vss vddl force_hi sense_hi force_lo sense_lo imeas vref1 vref2 vref3 ibias atest vdh_ok limit
+ phi1 phi1_n phi2 phi2_n phi3 phi3_n phi12 phi12_n phi23 phi23_n ref3 ref3_n s3 s3_n drive_en drive_en_n
+ tmux_en tmux_en_n t0 t0_n t1 t1_n t2 t2_n t3 t3_n vref4 sa_h sa_h_n sa_l sa_l_n sb_h sb_h_n sb_l sb_l_n
+ ref1 ref1_n ref4 ref4_n lev lev_n t1l t1l_n t2l t2l_n

* VDDL detector
xok vddl ok ok_n vdh_ok vdh vss pomir_supply_ok

* Error amplifier and level shift
* CA_H and CB_H keep the single-level names ca and cb, which the whole-circuit decks probe.
xota inp inn out ibias vdh vss pomir_ota
xshift vref1 vref4 ra_top inp rb_top rb_bot out ca cb ca_l cb_l sa_h sa_h_n sb_h sb_h_n sa_l sa_l_n sb_l sb_l_n lev lev_n
+ ibias ok ok_n vdh vss pomir_shift
xmux vref1 vref2 vref3 vref4 sense_hi sense_lo ra_top rb_top rb_bot inn phi12 phi12_n ref1 ref1_n ref4 ref4_n
+ phi3 phi3_n ref3 ref3_n phi23 phi23_n ok ok_n vdh vss pomir_mode_mux
xaid inp inn out ibias phi1 phi1_n phi2 phi2_n s3 s3_n ok ok_n vdh vss pomir_start_aid

* Drive and sense
xpass out pgate force_hi s3 s3_n drive_en drive_en_n ok ok_n limit ibias vddl vdh vss pomir_pass
xmirror force_lo imeas ibias vdh vss pomir_mirror

* Two-wire fall-back for an open sense wire
xsense_hi force_hi sense_hi vss sky130_fd_pr__res_high_po w=1 l=3 $ 1 kOhm, 27 uV of error at the normal IA
xsense_lo force_lo sense_lo vss sky130_fd_pr__res_high_po w=1 l=3 $ 1 kOhm, same as the high side

* Test access
xtest out ca cb ca_l cb_l pgate atest tmux_en tmux_en_n t0 t0_n t1 t1_n t2 t2_n t3 t3_n t1l t1l_n t2l t2l_n
+ ibias ok ok_n vdh vss pomir_test_mux
.ends

.include pomir_supply_ok.spice
.include pomir_level_shifter.spice
.include pomir_ota.spice
.include pomir_shift.spice
.include pomir_mode_mux.spice
.include pomir_start_aid.spice
.include pomir_pass.spice
.include pomir_mirror.spice
.include pomir_test_mux.spice
