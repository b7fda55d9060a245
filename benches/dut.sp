* POMIR under test, test access off

xdut vdh vss vddl force_hi sense_hi force_lo sense_lo imeas vref1 vref2 vref3 ibias atest vdh_ok limit
+ phi1 phi1_n phi2 phi2_n phi3 phi3_n phi12 phi12_n phi23 phi23_n ref3 ref3_n s3 s3_n drive_en drive_en_n
+ vss_l vddl vss_l vddl vss_l vddl vss_l vddl vss_l vddl pomir
