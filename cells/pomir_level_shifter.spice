* POMIR level shifter
.subckt pomir_level_shifter in in_n ok ok_n out out_n vdh vss

* set path, enabled by ok
xset_in set_mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the load at VDDL 1.62 V, ss, -40 C
xset_ok latch_n ok set_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full VDH gate, adds little drop

* reset path
xreset_in latch in_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the set path
* Force the latch open from ok_n so that a missing VDDL (in = in_n = 0) still gives a defined state.
xforce latch ok_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full VDH gate, overrides the load

* cross-coupled loads
xload latch latch_n vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the 1.62 V pull-down wins
xload_n latch_n latch vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the 1.62 V pull-down wins

* buffer out from latch
xout1_n drive_n latch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small load on the latch
xout1_p drive_n latch vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the latch
xout2_n out drive_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 fF in a few ns
xout2_p out drive_n vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 200 fF in a few ns

* buffer out_n from latch_n
xoutn1_n drive latch_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small load on the latch
xoutn1_p drive latch_n vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the latch
xoutn2_n out_n drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 fF in a few ns
xoutn2_p out_n drive vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 200 fF in a few ns

.ends
