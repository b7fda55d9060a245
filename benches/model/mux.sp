POMIR model: resistor-top gates carrying IA and IB in each mode

* Supplies and the shifters enabled
vvdh vdh 0 {vdd}
vvddl vddl 0 {vddl}
vok ok 0 {vdd}
vokn ok_n 0 0

* References and the sensed ends at their M3 levels: VDUT on top of the mirror's input
vvref1 vref1 0 {0.9 + vtg}
vvref2 vref2 0 0.9
vvref3 vref3 0 0.7
vsense_lo sense_lo 0 {vb}
vsense_hi sense_hi 0 {vb + vtg}

* IA and IB drawn from the resistor tops
iia ra_top 0 {(0.9 + vtg - 0.7) / 100k}
iib rb_top 0 {(0.9 - 0.7) / 100k}
rinn inn 0 1g
rrb_bot rb_bot 0 1g

* Mode controls at VDDL: M1 while m1 is 1, M3 otherwise
vphi12 phi12 0 {m1 * vddl}
vphi12n phi12_n 0 {(1 - m1) * vddl}
vphi3 phi3 0 {(1 - m1) * vddl}
vphi3n phi3_n 0 {m1 * vddl}
vphi1 phi1 0 0
vphi1n phi1_n 0 {vddl}
vphi23 phi23 0 {vddl}
vphi23n phi23_n 0 0
.param m1=1

* Level H only: RA's top follows phi12 as RB's does, and the VREF4 gate stays open
vvref4 vref4 0 1.9
vref4_off ref4 0 0
vref4_offn ref4_n 0 {vddl}

xmux vref1 vref2 vref3 vref4 sense_hi sense_lo ra_top rb_top rb_bot inn phi12 phi12_n phi12 phi12_n ref4 ref4_n
+ phi3 phi3_n phi1 phi1_n phi23 phi23_n ok ok_n vdh 0 pomir_mode_mux

.control
op
let drop = v(vref1) - v(ra_top)
echo "drop_a_m1_v = $&drop"
let drop = v(vref2) - v(rb_top)
echo "drop_b_m2_v = $&drop"
alterparam m1=0
reset
op
let drop = v(sense_hi) - v(ra_top)
echo "drop_a_m3_v = $&drop"
let drop = v(sense_lo) - v(rb_top)
echo "drop_b_m3_v = $&drop"
.endc

.end
