* POMIR calibration block: OTA, level shift and mode multiplexers

.include ../cells/pomir_level_shifter.spice
.include ../cells/pomir_ota.spice
.include ../cells/pomir_shift.spice
.include ../cells/pomir_mode_mux.spice

* Supplies, references through 10 Ohm and bias
vvdh vdh 0 {vdd}
vvref1 vref1_src 0 {0.9 + vtg}
vvref2 vref2_src 0 0.9
vvref3 vref3_src 0 0.7
rref1 vref1_src vref1 10
rref2 vref2_src vref2 10
rref3 vref3_src vref3 10
iibias ibias 0 10u
ribias ibias 0 10meg
vok ok 0 {vdd}
vokn ok_n 0 0

* Sense wires idle at their M3 levels, their gates open
vsense_hi sense_hi 0 {0.9 + vtg}
vsense_lo sense_lo 0 0.9
vphi3 phi3 0 0
vphi3n phi3_n 0 {vddl}

* Noise in series with INP, between RA's node and the OTA
xota inp_ota inn out ibias vdh 0 pomir_ota
xshift vref1 ra_top inp rb_top rb_bot out ca cb phi1 phi1_n phi2 phi2_n ibias ok ok_n vdh 0 pomir_shift
xmux vref1 vref2 vref3 sense_hi sense_lo ra_top rb_top rb_bot inn phi12 phi12_n phi3 phi3_n phi1 phi1_n phi23 phi23_n ok ok_n vdh 0 pomir_mode_mux

* Pass gate and test follower on the OTA output
cload out vdh 5p
