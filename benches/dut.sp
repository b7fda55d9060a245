* POMIR under test, test access off

xdut vdh vss vddl force_hi sense_hi force_lo sense_lo imeas vref1 vref2 vref3 ibias atest vdh_ok limit
+ phi1 phi1_n phi2 phi2_n phi3 phi3_n phi12 phi12_n phi23 phi23_n ref3 ref3_n s3 s3_n drive_en drive_en_n
+ vss_l vddl vss_l vddl vss_l vddl vss_l vddl vss_l vddl
+ vref4 phi1 phi1_n vss_l vddl phi2 phi2_n vss_l vddl phi12 phi12_n vss_l vddl vddl vss_l vss_l vddl vss_l vddl pomir

* Single-level operation: level H calibrates in M1 and M2 and drives in M3, level L stays idle
* Pin the idle level's hold nodes near their working levels, since nothing else defines them.
vpin_ca_l pin_ca_l 0 1.2
rpin_ca_l pin_ca_l xdut.ca_l 1T noisy=0
vpin_cb_l pin_cb_l 0 {vdd - 1.1}
rpin_cb_l pin_cb_l xdut.cb_l 1T noisy=0
