* POMIR VDDL detector
.subckt pomir_supply_ok vddl ok ok_n vdh_ok vdh vss

* sense load from VDH
xload vdh sense vss sky130_fd_pr__res_high_po w=0.35 l=540 $ about 540 kOhm, 5 uA at the trip point
* Tie sense to vdh with a small capacitor so that it follows a fast VDH ramp while VDDL is absent.
xfollow vdh sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, sense tracks VDH

* VDDL sense devices
xsense sense vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near zero TC at 5 uA
xhyst sense vddl hyst_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the sense device, sets hysteresis
xhyst_en hyst_mid ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only

* first inverter
xdet_n present sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long, limits crowbar current
xdet_p present sense vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits crowbar current

* output drivers
xokn_n ok_n present vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 13 shifter gates and wire
xokn_p ok_n present vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 13 shifter gates and wire
xok_n ok ok_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 13 shifter gates and wire
xok_p ok ok_n vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 13 shifter gates and wire
cwire_ok ok vss 100f $ wire estimate
cwire_ok_n ok_n vss 100f $ wire estimate

* VDH divider, compared with VDDL
* VDDL is the only regulated voltage here, so the VDH threshold scales with it (3.69 to 4.51 V over 1.62 to 1.98 V).
xdiv_hyst vdh div_top vss sky130_fd_pr__res_high_po w=0.35 l=33 $ shorted once VDH is good, about 0.15 V of hysteresis
xdiv_top div_top tap vss sky130_fd_pr__res_high_po w=0.35 l=478 $ rises at 2.28 times VDDL
xdiv_bot tap vss vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 5 uA at 5 V
xhyst_on div_top good_n vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against 33 kOhm

* comparator bias
xbias_r vdh bias vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 3 uA at 4 V
xbias_d bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the tail
xtail pair bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy

* comparator, high when tap is above VDDL
* The mirror diode sits on the tap side, so the output stays low while VDH is too low to bias the pair.
xin_tap mirror tap pair vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large for offset
xin_ref compare vddl pair vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large for offset
xload_d mirror mirror vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_o compare mirror vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDH buffers
xgood_n_n good_n compare vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near VDH / 2, above the pair's low level
xgood_n_p good_n compare vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgood_n good good_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgood_p good good_n vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDDL output, low while VDH is absent since good then sits at 0 V
xbad_n bad good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate takes VDH
xbad_p bad good vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off with its gate above VDDL
xvdh_ok_n vdh_ok bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a kit buffer and wire
xvdh_ok_p vdh_ok bad vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a kit buffer and wire
cwire_vdh_ok vdh_ok vss 50f $ wire estimate

.ends
