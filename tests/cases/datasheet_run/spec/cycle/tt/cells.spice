* The cells of bench cycle
* pomir_mirror, extracted by Magic
.subckt pomir_mirror force_lo imeas ibias vdh vss
X0 force_lo force_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=2
.ends pomir_mirror
