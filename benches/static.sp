* POMIR static operating point in one mode

* Supplies, references and bias
vvdh vdh 0 {vdd}
vvddl vddl 0 {vddl}
vvref1 vref1_src 0 {0.9 + vtg}
vvref2 vref2_src 0 0.9
vvref3 vref3_src 0 0.7
vvref4 vref4_src 0 {0.9 + vtg_low}
.param vtg_low=1.0
iibias ibias 0 10u

* Hold the mode given by the parameter mode, 1 to 3, through kit inverters at VDDL
vphi1 phi1_a 0 {mode == 1 ? vddl : 0}
vphi1n phi1_n_a 0 {mode == 1 ? 0 : vddl}
vphi2 phi2_a 0 {mode == 2 ? vddl : 0}
vphi2n phi2_n_a 0 {mode == 2 ? 0 : vddl}
vphi3 phi3_a 0 {mode == 3 ? vddl : 0}
vphi3n phi3_n_a 0 {mode == 3 ? 0 : vddl}
vphi12 phi12_a 0 {mode < 3 ? vddl : 0}
vphi12n phi12_n_a 0 {mode < 3 ? 0 : vddl}
vphi23 phi23_a 0 {mode > 1 ? vddl : 0}
vphi23n phi23_n_a 0 {mode > 1 ? 0 : vddl}
vsel3 ref3_a 0 {mode == 1 ? vddl : 0}
vsel3n ref3_n_a 0 {mode == 1 ? 0 : vddl}
vs3 s3_a 0 {mode == 3 ? vddl : 0}
vs3n s3_n_a 0 {mode == 3 ? 0 : vddl}
xinv1 phi1_a vss_l vss_l vddl vddl phi1_n sky130_fd_sc_hd__inv_2
xinv2 phi1_n_a vss_l vss_l vddl vddl phi1 sky130_fd_sc_hd__inv_2
xinv3 phi2_a vss_l vss_l vddl vddl phi2_n sky130_fd_sc_hd__inv_2
xinv4 phi2_n_a vss_l vss_l vddl vddl phi2 sky130_fd_sc_hd__inv_2
xinv5 phi3_a vss_l vss_l vddl vddl phi3_n sky130_fd_sc_hd__inv_2
xinv6 phi3_n_a vss_l vss_l vddl vddl phi3 sky130_fd_sc_hd__inv_2
xinv7 phi12_a vss_l vss_l vddl vddl phi12_n sky130_fd_sc_hd__inv_2
xinv8 phi12_n_a vss_l vss_l vddl vddl phi12 sky130_fd_sc_hd__inv_2
xinv9 phi23_a vss_l vss_l vddl vddl phi23_n sky130_fd_sc_hd__inv_2
xinv10 phi23_n_a vss_l vss_l vddl vddl phi23 sky130_fd_sc_hd__inv_2
xinv11 s3_a vss_l vss_l vddl vddl s3_n sky130_fd_sc_hd__inv_2
xinv12 s3_n_a vss_l vss_l vddl vddl s3 sky130_fd_sc_hd__inv_2
xinv13 vss_l vss_l vss_l vddl vddl drive_en sky130_fd_sc_hd__inv_2
xinv14 vddl vss_l vss_l vddl vddl drive_en_n sky130_fd_sc_hd__inv_2
xinv15 ref3_a vss_l vss_l vddl vddl ref3_n sky130_fd_sc_hd__inv_2
xinv16 ref3_n_a vss_l vss_l vddl vddl ref3 sky130_fd_sc_hd__inv_2
