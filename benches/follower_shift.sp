POMIR follower shift: the test mux followers at 5 uA, from the observed node to a loaded atest

.param vdd=5.0 vddl=1.8 vtg=2.5 rtd=128

* Supply and the chip bias from its two reference units
vvdh vdh 0 {vdd}
iibias ibias 0 10u
ribias ibias 0 10meg
xref1 ibias ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 ibias ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Observed node, swept under every follower at once
vnode node 0 1.0

* Bias copies with their cuts closed
xcopy_n copy_n_top ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcut_n nbias 0 copy_n_top vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_ca copy_ca_top ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcut_ca follow_ca 0 copy_ca_top vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS follower of CA-type nodes, in its own well
xfollow_ca 0 node follow_ca follow_ca sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS followers of the OTA output (w=4) and of CB and the pass gate (w=2)
xfollow_out vdh node follow_out 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out follow_out nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_cb vdh node follow_cb 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_cb follow_cb nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_gate vdh node follow_gate 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_gate follow_gate nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Closed gates, each into the tester's 10 MOhm as if selected alone
xgate_ca_n read_ca vdh follow_ca 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_ca_p read_ca 0 follow_ca vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
rload_ca read_ca 0 10meg
xgate_out_n read_out vdh follow_out 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_out_p read_out 0 follow_out vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
rload_out read_out 0 10meg
xgate_cb_n read_cb vdh follow_cb 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_cb_p read_cb 0 follow_cb vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
rload_cb read_cb 0 10meg
xgate_gate_n read_gate vdh follow_gate 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_gate_p read_gate 0 follow_gate vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
rload_gate read_gate 0 10meg

.dc vnode 0.4 4.6 0.01

* Shift at each end of the node ranges that a good part holds, CA-type for the PMOS follower and
* 2.45 to 4.4 V for the NMOS ones, which covers CB in M2 and the pass gate in M3
.param ca_low=1.05 ca_high=1.85 nmos_low=2.45 nmos_high=4.4
.meas dc pmos_shift_low find par('v(read_ca) - v(node)') at={ca_low}
.meas dc pmos_shift_high find par('v(read_ca) - v(node)') at={ca_high}
.meas dc nmos_out_shift_low find par('v(read_out) - v(node)') at={nmos_low}
.meas dc nmos_out_shift_high find par('v(read_out) - v(node)') at={nmos_high}
.meas dc nmos_cb_shift_low find par('v(read_cb) - v(node)') at={nmos_low}
.meas dc nmos_cb_shift_high find par('v(read_cb) - v(node)') at={nmos_high}
.meas dc nmos_gate_shift_low find par('v(read_gate) - v(node)') at={nmos_low}
.meas dc nmos_gate_shift_high find par('v(read_gate) - v(node)') at={nmos_high}
