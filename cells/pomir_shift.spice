* POMIR level-shift currents
.subckt pomir_shift vref1 ra_top inp rb_top rb_bot out ca cb sa sa_n sb sb_n ibias ok ok_n vdh vss

* Level-shift resistors and the coarse replica
xra ra_top inp vss sky130_fd_pr__res_high_po w=1 l=306.8 $ 100 kOhm, wide for matching and 1/f
xrb rb_top rb_bot vss sky130_fd_pr__res_high_po w=1 l=306.8 $ 100 kOhm, same as RA
xrap vref1 coarse vss sky130_fd_pr__res_high_po w=1 l=153.4 $ RA/2 into 10 units, so the input side adds little noise

* Cascode bias for the IA sink
* An amplifier drives the cascode's gate so that the output units' drains sit 0.2 V (RBR) above the diode
* side's degeneration drop. The output units then stay saturated, and the sink keeps hundreds of megohms with
* the cascode at only 0.12 V, at INP's lowest M3 level (ff, 105 C, VTG 3.5 V, 160 Ohm).
xmbt boost_tail ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA tail, copy of ibias
xrbr boost_tail boost_ref vss sky130_fd_pr__res_high_po w=1 l=245 $ 80 kOhm, 0.2 V at half the tail
xmbr boost_mirror coarse_sd boost_ref vdh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ senses the drop, wells on VDH for room above the cascode gate
xmbi vcn coarse_c boost_tail vdh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ senses the output units' drains
xmbd boost_mirror boost_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, long to keep its noise off INP
xmbl vcn boost_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ loop gain near 40 dB, 65 deg or more at up to 1.8 MHz

* IA sink: the replica's current, 4:10, plus the trim share folded into its input
* Degeneration sets the sink's white noise near 4kT/RCO, well below the shot noise of a bare mirror.
xmcd1 coarse coarse coarse_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ unit, weak inversion at 2 to 10 uA
xmcd2 coarse coarse coarse_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmcd3 coarse coarse coarse_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmcd4 coarse coarse coarse_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmcd5 coarse coarse coarse_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmcd6 coarse coarse coarse_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmcd7 coarse coarse coarse_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmcd8 coarse coarse coarse_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmcd9 coarse coarse coarse_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmcd10 coarse coarse coarse_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xrcd coarse_sd vss vss sky130_fd_pr__res_high_po w=1 l=7.8 $ 2.5 kOhm, 4/10 of RCO, same drop
xmco1 coarse_c coarse coarse_so vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ four output units
xmco2 coarse_c coarse coarse_so vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmco3 coarse_c coarse coarse_so vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmco4 coarse_c coarse coarse_so vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6
xrco coarse_so vss vss sky130_fd_pr__res_high_po w=1 l=19.4 $ 6.3 kOhm, 0.26 V at VTG 3.5 V, 5 % above 6 kOhm for the noise that saturated units pass
xmcc inp vcn coarse_c vss sky130_fd_pr__nfet_g5v0d10v5 w=640 l=1 ad=185.6 as=185.6 pd=1280.6 ps=1280.6 $ cascode, weak inversion for a small saturation voltage

* Held trim share of IA, folded into the replica's diode
* The fold reaches INP at 4/10, so RT is 16.4 kOhm to keep gm times RA between 1 and 2.
xmt trim_p ca trim_s vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ V-to-I, up to 25 uA, large for 1/f
xrt trim_s vss vss sky130_fd_pr__res_high_po w=1 l=50.3 $ 16.4 kOhm
xmtp1 trim_p trim_p trim_ps1 vdh sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1 PMOS fold
xrtp1 vdh trim_ps1 vss sky130_fd_pr__res_high_po w=1 l=92.0 $ 30 kOhm, room to spare below VDH
xmtp2 coarse trim_p trim_ps2 vdh sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrtp2 vdh trim_ps2 vss sky130_fd_pr__res_high_po w=1 l=92.0

* IB sink through MP1 and MN5
* MP1's degeneration slows every M2 by a fifth; the start frame's M2 at ss, -40 C still settles to 0.1 mV in 222 of 250 cycles.
* No cascode, because INN falls to about 0.5 V in M3 at ff, 105 C, VTG 1.0 V.
xmp1 ib_d cb ib_ps vdh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MP1, gm/Id near 10 at 2 uA, large for 1/f
xrp1 vdh ib_ps vss sky130_fd_pr__res_high_po w=1 l=30.7 $ 10 kOhm, gm times RS near 0.2: M2 crosses over at 20 kHz, not 25, with less noise
xmn5 ib_d ib_d ib_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ MN5, wide for a small saturation voltage
xrn5 ib_sd vss vss sky130_fd_pr__res_high_po w=1 l=306.8 $ 100 kOhm, 0.2 V at every corner, since IB scales with 1/RB
xmbo rb_bot ib_d ib_so vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 1:1 copy
xrbo ib_so vss vss sky130_fd_pr__res_high_po w=1 l=306.8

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
