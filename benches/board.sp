* POMIR evaluation board

* Pt100 with four 1 Ohm wires
rwire_force_hi force_hi rtd_hi 1
rrtd rtd_hi rtd_lo {rtd}
rwire_force_lo rtd_lo force_lo 1
rwire_sense_hi rtd_hi sense_hi 1
rwire_sense_lo rtd_lo sense_lo 1

* IMEAS sense resistor to VDH and the test output load
rsense vdh imeas 1k
ratest atest 0 10meg
catest atest 0 20p

* Reference sources through 10 Ohm
rref1 vref1_src vref1 10
rref2 vref2_src vref2 10
rref3 vref3_src vref3 10
rref4 vref4_src vref4 10
ribias ibias 0 10meg

* Grounds of the IP and of the VDDL logic
vvss vss 0 0
vvss_l vss_l 0 0
