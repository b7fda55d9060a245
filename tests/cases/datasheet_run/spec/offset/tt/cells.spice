* The cells of bench offset
.subckt pomir_ota inp inn out ibias vdh vss
xin out inp vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
.ends pomir_ota
