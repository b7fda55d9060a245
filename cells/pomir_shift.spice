* POMIR level-shift currents
.subckt pomir_shift vref1 ra_top inp rb_top rb_bot out ca cb sa sa_n sb sb_n ibias ok ok_n vdh vss

* Level-shift resistors and the coarse replica
xra ra_top inp vss sky130_fd_pr__res_high_po w=1 l=306.8 $ 100 kOhm, wide for matching and 1/f
xrb rb_top rb_bot vss sky130_fd_pr__res_high_po w=1 l=306.8 $ 100 kOhm, same as RA
xrap vref1 coarse vss sky130_fd_pr__res_high_po w=1 l=306.8 $ replica of RA

* Cascode bias for the three sinks
xmbp vcn ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA copy of ibias
xmbn1 vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Vgs plus about 0.25 V for the cascodes, large for 1/f

* Coarse share of IA, 4:5 from the replica so that the trim share stays positive
xmcd1 coarse coarse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ unit, moderate inversion at 7 uA, large for 1/f
xmcd2 coarse coarse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmcd3 coarse coarse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmcd4 coarse coarse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmcd5 coarse coarse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmco1 coarse_c coarse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ four output units
xmco2 coarse_c coarse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmco3 coarse_c coarse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmco4 coarse_c coarse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmcc inp vcn coarse_c vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, same density as the units

* Held trim share of IA
* CA sets a degenerated V-to-I stage, so gm times RA stays between 1 and 2 over the trim range.
xmt trim_p ca trim_s vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ V-to-I, 1 to 11 uA, large for 1/f
xrt trim_s vss vss sky130_fd_pr__res_high_po w=1 l=152.8 $ 50 kOhm degeneration caps gm at 20 uS
xmtp1 trim_p trim_p vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1 PMOS fold
xmtp2 trim_n trim_p vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmtd trim_n trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ same unit as the coarse mirror
xmto trim_c trim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmtc inp vcn trim_c vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode

* IB sink through MP1 and MN5
xmp1 ib_d cb vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MP1, gm/Id near 10 at 2 uA, large for 1/f
xmn5 ib_d ib_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MN5
xmbo ib_c ib_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy
xmbc rb_bot vcn ib_c vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* Hold switches with half-size dummies
xmsa out sa_hv ca vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SA, small charge
xmsad ca sa_hv_n ca vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy
xmsb out sb_hv_n cb vdh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SB, small charge
xmsbd cb sb_hv cb vdh sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy

* Hold capacitors
xca ca vss sky130_fd_pr__cap_mim_m3_1 w=220 l=220 $ CA about 100 pF
xcb cb vdh sky130_fd_pr__cap_mim_m3_1 w=220 l=220 $ CB about 100 pF, referred to VDH like MP1

* Switch level shifters
xlsa sa sa_n ok ok_n sa_hv sa_hv_n vdh vss pomir_level_shifter
xlsb sb sb_n ok ok_n sb_hv sb_hv_n vdh vss pomir_level_shifter

* Wire estimates
cw1 inp vss 50f $ wire estimate
cw2 rb_bot vss 50f $ wire estimate
cw3 ca vss 30f $ wire estimate
cw4 cb vss 30f $ wire estimate
.ends
