* POMIR level-shift currents
.subckt pomir_shift vref1 vref4 ra_top inp rb_top rb_bot out ca_h cb_h ca_l cb_l sa_h sa_h_n sb_h sb_h_n
+ sa_l sa_l_n sb_l sb_l_n lev lev_n ibias ok ok_n vdh vss

* Level-shift resistors and the coarse replica
xra ra_top inp vss sky130_fd_pr__res_high_po w=1 l=306.8 $ 100 kOhm, wide for matching and 1/f
xrb rb_top rb_bot vss sky130_fd_pr__res_high_po w=1 l=306.8 $ 100 kOhm, same as RA
xrap rap_top coarse vss sky130_fd_pr__res_high_po w=1 l=153.4 $ RA/2 into 10 units, so the input side adds little noise

* Replica top on the level's reference
* Each gate's drop is static and sits inside the trim that the level's own CA holds. Their Ron moves with VDH.
* At 1.8 times RA's gates they move the coarse share by as much as RA's sense gate moves INP in M3, with the
* opposite sign, so the two cancel in VDUT; gates of 20 and 48 um cost 5 dB of rejection at 100 Hz instead.
xrap1_n rap_top lev_hv vref1 vss sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ low end of VREF4 and VREF1
xrap1_p rap_top lev_hv_n vref1 vdh sky130_fd_pr__pfet_g5v0d10v5 w=216 l=0.5 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ high end, under 30 Ohm with the NMOS
xrap4_n rap_top lev_hv_n vref4 vss sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ same as the vref1 gate
xrap4_p rap_top lev_hv vref4 vdh sky130_fd_pr__pfet_g5v0d10v5 w=216 l=0.5 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ same as the vref1 gate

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

* Held trim shares of IA, folded into the replica's diode
* The fold reaches INP at 4/10, so RT is 16.4 kOhm to keep gm times RA between 1 and 2.
xmt trim_h ca_h trim_s vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ V-to-I, up to 25 uA, large for 1/f
xrt trim_s vss vss sky130_fd_pr__res_high_po w=1 l=50.3 $ 16.4 kOhm
xmt_l trim_l ca_l trim_s_l vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as xmt
xrt_l trim_s_l vss vss sky130_fd_pr__res_high_po w=1 l=50.3 $ same as xrt
xmtp1 trim_p trim_p trim_ps1 vdh sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1 PMOS fold
xrtp1 vdh trim_ps1 vss sky130_fd_pr__res_high_po w=1 l=92.0 $ 30 kOhm, room to spare below VDH
xmtp2 coarse trim_p trim_ps2 vdh sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrtp2 vdh trim_ps2 vss sky130_fd_pr__res_high_po w=1 l=92.0

* Trim steering, the active share into the fold and the idle one into a dummy fold diode
* The dummy diode carries the idle share at the fold's own density, so each held device's drain, and the
* charge its overlap puts on CA, stays where it was when the level changes.
xst_h trim_h lev_hv_n trim_p vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 mV at 25 uA with trim_p near 3.3 V
xst_hd trim_h lev_hv trim_idle vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xst_h
xst_l trim_l lev_hv trim_p vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xst_h
xst_ld trim_l lev_hv_n trim_idle vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xst_h
xmtpd trim_idle trim_idle trim_psd vdh sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ dummy fold diode, same as xmtp1
xrtpd vdh trim_psd vss sky130_fd_pr__res_high_po w=1 l=92.0 $ same as xrtp1

* IB sink through MP1 and MN5
* MP1's degeneration slows every M2 by a fifth; the start frame's M2 at ss, -40 C still settles to 0.1 mV in 222 of 250 cycles.
* No cascode, because INN falls to about 0.5 V in M3 at ff, 105 C, VTG 1.0 V.
xmp1 mp1_h cb_h ib_ps vdh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ MP1, gm/Id near 10 at 2 uA, large for 1/f
xrp1 vdh ib_ps vss sky130_fd_pr__res_high_po w=1 l=30.7 $ 10 kOhm, gm times RS near 0.2: M2 crosses over at 20 kHz, not 25, with less noise
xmp1_l mp1_l cb_l ib_ps_l vdh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as MP1
xrp1_l vdh ib_ps_l vss sky130_fd_pr__res_high_po w=1 l=30.7 $ same as xrp1
xmn5 ib_d ib_d ib_sd vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ MN5, wide for a small saturation voltage
xrn5 ib_sd vss vss sky130_fd_pr__res_high_po w=1 l=306.8 $ 100 kOhm, 0.2 V at every corner, since IB scales with 1/RB
xmbo rb_bot ib_d ib_so vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 1:1 copy
xrbo ib_so vss vss sky130_fd_pr__res_high_po w=1 l=306.8

* IB steering, the active MP1 into MN5 and the idle one into a dummy diode
xsb_h mp1_h lev_hv ib_d vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few mV at 2 uA, VGS near 4 V
xsb_hd mp1_h lev_hv_n ib_idle vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsb_h
xsb_l mp1_l lev_hv_n ib_d vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsb_h
xsb_ld mp1_l lev_hv ib_idle vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsb_h
xmn5d ib_idle ib_idle ib_sdd vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ dummy diode, same as MN5
xrn5d ib_sdd vss vss sky130_fd_pr__res_high_po w=1 l=306.8 $ same as xrn5

* Hold switches with half-size dummies
xmsa out sa_h_hv ca_h vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SA, small charge
xmsad ca_h sa_h_hv_n ca_h vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy
xmsb out sb_h_hv_n cb_h vdh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SB, small charge
xmsbd cb_h sb_h_hv cb_h vdh sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy
xmsa_l out sa_l_hv ca_l vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as SA
xmsad_l ca_l sa_l_hv_n ca_l vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy
xmsb_l out sb_l_hv_n cb_l vdh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as SB
xmsbd_l cb_l sb_l_hv cb_l vdh sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy

* Hold capacitors
xca ca_h vss sky130_fd_pr__cap_mim_m3_1 w=220 l=220 $ CA_H about 100 pF
xcb cb_h vdh sky130_fd_pr__cap_mim_m3_1 w=220 l=220 $ CB_H about 100 pF, referred to VDH like MP1
xca_l ca_l vss sky130_fd_pr__cap_mim_m3_1 w=220 l=220 $ CA_L, same as CA_H
xcb_l cb_l vdh sky130_fd_pr__cap_mim_m3_1 w=220 l=220 $ CB_L, same as CB_H

* Switch level shifters
xlsa sa_h sa_h_n ok ok_n sa_h_hv sa_h_hv_n vdh vss pomir_level_shifter
xlsb sb_h sb_h_n ok ok_n sb_h_hv sb_h_hv_n vdh vss pomir_level_shifter
xlsa_l sa_l sa_l_n ok ok_n sa_l_hv sa_l_hv_n vdh vss pomir_level_shifter
xlsb_l sb_l sb_l_n ok ok_n sb_l_hv sb_l_hv_n vdh vss pomir_level_shifter
xlslev lev lev_n ok ok_n lev_hv lev_hv_n vdh vss pomir_level_shifter

* Wire estimates
cw1 inp vss 50f $ wire estimate
cw2 rb_bot vss 50f $ wire estimate
cw3 ca_h vss 30f $ wire estimate
cw4 cb_h vss 30f $ wire estimate
cw5 ca_l vss 30f $ wire estimate
cw6 cb_l vss 30f $ wire estimate
cw7 trim_p vss 40f $ wire estimate, both shares' steering
cw8 trim_idle vss 40f $ wire estimate
cw9 ib_d vss 40f $ wire estimate, both MP1s' steering
cw10 ib_idle vss 40f $ wire estimate
cw11 rap_top vss 30f $ wire estimate
cw12 lev_hv vss 60f $ wire estimate, eight steering gates and two replica gates
cw13 lev_hv_n vss 60f $ wire estimate
.ends
