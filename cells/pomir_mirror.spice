* POMIR RTD current mirror

.subckt pomir_mirror force_lo imeas ibias vdh vss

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

* input units, left half
xin1 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin2 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin3 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin4 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin5 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin6 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin7 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin8 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin9 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin10 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin11 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin12 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin13 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin14 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin15 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin16 force_lo force_lo cascode_gate vss pomir_mirror_unit

* output unit at the row centre
xout out_drain force_lo cascode_gate vss pomir_mirror_unit

* input units, right half
xin17 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin18 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin19 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin20 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin21 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin22 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin23 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin24 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin25 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin26 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin27 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin28 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin29 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin30 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin31 force_lo force_lo cascode_gate vss pomir_mirror_unit
xin32 force_lo force_lo cascode_gate vss pomir_mirror_unit

* outer cascodes
* Two outer cascodes share the imeas swing, so the output unit's drain sits near force_lo like the input units' drains.
* Keep every NMOS below about 2.3 V of VDS, because impact ionisation adds substrate current to imeas above that.
xouter split outer_gate out_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=6 ad=87 as=116 pd=601.7 ps=802.3
xtop imeas top_gate split vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=6 ad=87 as=116 pd=601.7 ps=802.3

* dummy fingers at the row ends
xdummy_left vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=2 nf=2 ad=174 as=348 pd=1200.58 ps=2401.16
xdummy_right vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=2 nf=2 ad=174 as=348 pd=1200.58 ps=2401.16
.ends pomir_mirror

* mirror unit
* Each finger is extracted as a device of its own, so a unit keeps to six fingers of 600 um.
.subckt pomir_mirror_unit drain gate cascode_gate vss
xmain mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2400 l=2 nf=4 ad=348 as=522 pd=2401.16 ps=3601.74 $ VB 1.0 V at ss cold, area for 1/f noise
xcascode drain cascode_gate mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=1 nf=2 ad=174 as=348 pd=1200.58 ps=2401.16 $ l=1 to limit DIBL
.ends pomir_mirror_unit
