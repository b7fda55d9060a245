* POMIR under test, test access from the sequencer

xdut vdh vss vddl force_hi sense_hi force_lo sense_lo imeas vref1 vref2 vref3 ibias atest vdh_ok limit
+ phi1 phi1_n phi2 phi2_n phi3 phi3_n phi12 phi12_n phi23 phi23_n ref3 ref3_n s3 s3_n drive_en drive_en_n
+ mux_en mux_en_n t0 t0_n t1 t1_n t2 t2_n t3 t3_n
+ vref4 sa_h sa_h_n sa_l sa_l_n sb_h sb_h_n sb_l sb_l_n ref1 ref1_n ref4 ref4_n lev lev_n t1l t1l_n t2l t2l_n pomir
