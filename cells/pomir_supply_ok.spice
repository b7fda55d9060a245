* POMIR VDDL detector
.subckt pomir_supply_ok vddl ok ok_n vdh vss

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

.ends
