* POMIR RTD current mirror

.subckt pomir_mirror force_lo imeas ibias vdh vss

* force path metal
rwire force_lo gate_line 0.03 $ wire estimate
cforce gate_line vss 2p $ wire estimate
ccascode cascode_gate vss 0.5p $ wire estimate
cmeas imeas vss 0.3p $ wire estimate

* cascode gate bias
* The resistor sets the main devices' VDS near 0.4 V, which tracks VB across corners where a single diode did not.
xcascode_copy cascode_gate ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA copy of ibias
xcascode_replica cascode_gate cascode_gate cascode_foot vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at 19.5 mA density
xcascode_resistor cascode_foot vss vss sky130_fd_pr__res_high_po w=0.35 l=65 $ about 0.36 V at 5 uA

* outer cascode gate bias
xouter_copy outer_gate ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA copy of ibias
xouter_replica outer_gate outer_gate replica_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ outer cascode at 19.5 mA density
xmain_replica replica_gate replica_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ main device at 19.5 mA density

* top cascode gate bias
xtop_sink top_gate replica_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA sink
xtop_resistor vdh top_gate vss sky130_fd_pr__res_high_po w=0.35 l=130 $ about 0.8 V below vdh

* input units
xin1 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin2 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin3 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin4 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin5 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin6 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin7 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin8 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin9 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin10 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin11 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin12 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin13 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin14 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin15 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin16 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin17 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin18 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin19 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin20 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin21 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin22 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin23 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin24 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin25 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin26 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin27 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin28 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin29 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin30 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin31 gate_line gate_line cascode_gate vss pomir_mirror_unit
xin32 gate_line gate_line cascode_gate vss pomir_mirror_unit

* output unit at the array centre
xout out_drain gate_line cascode_gate vss pomir_mirror_unit

* outer cascodes
* Two outer cascodes share the imeas swing, so the output unit's drain sits near force_lo like the input units' drains.
* Keep every NMOS below about 2.3 V of VDS, because impact ionisation adds substrate current to imeas above that.
xouter split outer_gate out_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=6 ad=87 as=116 pd=601.7 ps=802.3
xtop imeas top_gate split vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=6 ad=87 as=116 pd=601.7 ps=802.3

* dummy units at the row ends
xdummy1 vss vss vss vss pomir_mirror_unit
xdummy2 vss vss vss vss pomir_mirror_unit
xdummy3 vss vss vss vss pomir_mirror_unit
xdummy4 vss vss vss vss pomir_mirror_unit
xdummy5 vss vss vss vss pomir_mirror_unit
xdummy6 vss vss vss vss pomir_mirror_unit
.ends pomir_mirror

* mirror unit
.subckt pomir_mirror_unit drain gate cascode_gate vss
xmain mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2400 l=2 nf=24 ad=348 as=377 pd=2407 ps=2607.5 $ VB 1.0 V at ss cold, area for 1/f noise
xcascode drain cascode_gate mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=1 nf=12 ad=174 as=203 pd=1203.5 ps=1404.1 $ l=1 to limit DIBL
.ends pomir_mirror_unit
