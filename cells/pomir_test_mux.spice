* POMIR test multiplexer
.subckt pomir_test_mux out ca_h cb_h ca_l cb_l pgate atest tmux_en tmux_en_n t0 t0_n t1 t1_n t2 t2_n t3 t3_n
+ t1l t1l_n t2l t2l_n ibias ok ok_n vdh vss

* control shifters
xshift_en tmux_en tmux_en_n ok ok_n enable enable_n vdh vss pomir_level_shifter
xshift0 t0 t0_n ok ok_n close0 close0_n vdh vss pomir_level_shifter
xshift1 t1 t1_n ok ok_n close1 close1_n vdh vss pomir_level_shifter
xshift2 t2 t2_n ok ok_n close2 close2_n vdh vss pomir_level_shifter
xshift3 t3 t3_n ok ok_n close3 close3_n vdh vss pomir_level_shifter
xshift1l t1l t1l_n ok ok_n close1l close1l_n vdh vss pomir_level_shifter
xshift2l t2l t2l_n ok ok_n close2l close2l_n vdh vss pomir_level_shifter

* bias copies, cut while disabled
xcopy_n copy_n_top ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA ibias copy
xcut_n nbias enable_n copy_n_top vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only
xdiode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA mirror input
xpark nbias enable_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sinks off
xcopy_ca copy_ca_top ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA ibias copy
xcut_ca follow1 enable_n copy_ca_top vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only
xcopy_ca_l copy_ca_l_top ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA ibias copy
xcut_ca_l follow1l enable_n copy_ca_l_top vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only

* follower on out, NMOS for the 3 to 4.5 V range
xfollow0 vdh out follow0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate load on the OTA
xsink0 follow0 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA sink

* followers on ca_h and ca_l, PMOS in their own wells to lift 0.8 to 1.6 V
* Keep the gate area of the hold-node followers small, because every femtofarad on a hold node shares charge when the follower turns on.
xfollow1 vss ca_h follow1 follow1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 7 fF on the hold node
xfollow1l vss ca_l follow1l follow1l sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 7 fF on the hold node

* followers on cb_h and cb_l, NMOS for 3.3 to 4.3 V
xfollow2 vdh cb_h follow2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 7 fF on the hold node
xsink2 follow2 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA sink
xfollow2l vdh cb_l follow2l vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 7 fF on the hold node
xsink2l follow2l nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA sink

* follower on pgate, NMOS for 2.5 to 5 V
xfollow3 vdh pgate follow3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the pass gate
xsink3 follow3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA sink

* gates to atest
xgate0_n atest close0 follow0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron small beside 10 MOhm
xgate0_p atest close0_n follow0 vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron small beside 10 MOhm
xgate1_n atest close1 follow1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron small beside 10 MOhm
xgate1_p atest close1_n follow1 vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron small beside 10 MOhm
xgate2_n atest close2 follow2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron small beside 10 MOhm
xgate2_p atest close2_n follow2 vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron small beside 10 MOhm
xgate1l_n atest close1l follow1l vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron small beside 10 MOhm
xgate1l_p atest close1l_n follow1l vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron small beside 10 MOhm
xgate2l_n atest close2l follow2l vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron small beside 10 MOhm
xgate2l_p atest close2l_n follow2l vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron small beside 10 MOhm
xgate3_n atest close3 follow3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron small beside 10 MOhm
xgate3_p atest close3_n follow3 vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron small beside 10 MOhm
catest atest vss 100f $ wire estimate

.ends
