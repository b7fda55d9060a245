* POMIR mode multiplexers
.subckt pomir_mode_mux vref1 vref2 vref3 vref4 sense_hi sense_lo ra_top rb_top rb_bot inn phi12 phi12_n ref1 ref1_n ref4 ref4_n
+ phi3 phi3_n ref3 ref3_n phi23 phi23_n ok ok_n vdh vss

* control shifters
xshift12 phi12 phi12_n ok ok_n close12 close12_n vdh vss pomir_level_shifter
xshift_ref1 ref1 ref1_n ok ok_n close_ref1 close_ref1_n vdh vss pomir_level_shifter
xshift_ref4 ref4 ref4_n ok ok_n close_ref4 close_ref4_n vdh vss pomir_level_shifter
xshift3 phi3 phi3_n ok ok_n close3 close3_n vdh vss pomir_level_shifter
xshift_ref3 ref3 ref3_n ok ok_n close_ref3 close_ref3_n vdh vss pomir_level_shifter
xshift23 phi23 phi23_n ok ok_n close23 close23_n vdh vss pomir_level_shifter
cwire12 close12 vss 20f $ wire estimate
cwire12_n close12_n vss 20f $ wire estimate
cwire_ref1 close_ref1 vss 20f $ wire estimate
cwire_ref1_n close_ref1_n vss 20f $ wire estimate
cwire_ref4 close_ref4 vss 20f $ wire estimate
cwire_ref4_n close_ref4_n vss 20f $ wire estimate
cwire3 close3 vss 20f $ wire estimate
cwire3_n close3_n vss 20f $ wire estimate
cwire_ref3 close_ref3 vss 20f $ wire estimate
cwire_ref3_n close_ref3_n vss 20f $ wire estimate
cwire23 close23 vss 20f $ wire estimate
cwire23_n close23_n vss 20f $ wire estimate

* MUX2 high side, ra_top
* Keep all three high-side gates identical so that their Ron cancels in the IA error.
xra1_n ra_top close_ref1 vref1 vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ Ron at the low end of 1.6 to 4.5 V
xra1_p ra_top close_ref1_n vref1 vdh sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ Ron at the high end of 1.6 to 4.5 V
xra4_n ra_top close_ref4 vref4 vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ same as the vref1 gate
xra4_p ra_top close_ref4_n vref4 vdh sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ same as the vref1 gate
xra3_n ra_top close3 sense_hi vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ same as the vref1 gate
xra3_p ra_top close3_n sense_hi vdh sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ same as the vref1 gate

* MUX2 low side, rb_top
xrb12_n rb_top close12 vref2 vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ Ron below 100 Ohm up to 1.1 V
xrb12_p rb_top close12_n vref2 vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nearly off below 1.1 V, kept small
xrb3_n rb_top close3 sense_lo vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ same as the vref2 gate
xrb3_p rb_top close3_n sense_lo vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the vref2 gate

* MUX1, inn
xinn_ref3_n inn close_ref3 vref3 vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ Ron below 100 Ohm up to 0.9 V
xinn_ref3_p inn close_ref3_n vref3 vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nearly off below 0.9 V, kept small
xinn23_n inn close23 rb_bot vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ same as the vref3 gate
xinn23_p inn close23_n rb_bot vdh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the vref3 gate

.ends
