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
vvref4 vref4_src 0 {0.9 + vtg_low}
rref4 vref4_src vref4 10
.param vtg_low=1.0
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
xshift vref1 vref4 ra_top inp rb_top rb_bot out ca cb ca_l cb_l phi1 phi1_n phi2 phi2_n off off_n off off_n lev lev_n
+ ibias ok ok_n vdh 0 pomir_shift
xmux vref1 vref2 vref3 vref4 sense_hi sense_lo ra_top rb_top rb_bot inn phi12 phi12_n phi12 phi12_n off off_n
+ phi3 phi3_n phi1 phi1_n phi23 phi23_n ok ok_n vdh 0 pomir_mode_mux

* Level H only: level L's switches open and its hold nodes at their working levels
vlev lev 0 {vddl}
vlevn lev_n 0 0
voff off 0 0
voffn off_n 0 {vddl}
vca_l ca_l 0 1.2
vcb_l vdh cb_l 1.1

* Pass gate and test follower on the OTA output
cload out vdh 5p
