* POMIR OTA
.subckt pomir_ota inp inn out ibias vdh vss

* bias reference diode
xref1 ibias ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ chip bias unit, 5 uA
xref2 ibias ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ chip bias unit, 5 uA

* tail current
xtail1 tail ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of one reference unit
xtail2 tail ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of one reference unit

* degenerated input pair
* The source resistors hold Gm near 9 uS while the full 10 uA tail stays available for slewing.
xdegn tail srcn vss sky130_fd_pr__res_high_po w=1.41 l=230 $ 53 kOhm, sets Gm
xdegp tail srcp vss sky130_fd_pr__res_high_po w=1.41 l=230 $ 53 kOhm, sets Gm
xinn loadn inn srcn vdh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate area for 1/f, under 0.1 pF seen
xinp loadp inp srcp vdh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate area for 1/f, under 0.1 pF seen

* cascode bias
xbiasp1 vbn ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of one reference unit
xbiasn1 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ vbn near 1.5 V
xbiasn2 vbp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 uA into vbp
xbiasp2 vbp vbp vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ vbp near vdh - 1.65 V

* NMOS loads
* Long load and mirror channels are needed because a mirror error is referred to the input through Gm, not through gm.
xcasn loadn vbn footn vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ keeps foot near 0.44 V
xloadn footn loadn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ strong inversion for matching
xcasp loadp vbn footp vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ keeps foot near 0.44 V
xloadp footp loadp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ strong inversion for matching

* mirror to PMOS side
xmirn footm loadn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.75 of loadn
xcasm midm vbn footm vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.75 of casn
xhvm mirror vbp midm vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ takes the high drain voltage

* output pull-down
* The pull-down is 4 % wider than 0.75 of loadp, which gives the built-in offset (out falls with inp = inn).
xouto footo loadp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 0.75 of loadp plus 4 %
xcaso mido vbn footo vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.75 of casp
xhvo out track mido vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ long, low impact ionization

* tracking gate for the upper cascode
* Impact ionization in the top NMOS limits the output resistance when out is high. Its gate follows max(out, vbp) so its drain voltage stays near 2.7 V.
xfolo vdh out track vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower, weak inversion
xfolb vdh vbp track vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ floor for low out
xfols track vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5 uA

* PMOS mirror
xmirp headm mirror vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 3.75 uA, strong inversion
xcasmp mirror vbp headm vdh sky130_fd_pr__pfet_g5v0d10v5 w=200 l=20 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ long, low impact ionization
xoutp heado mirror vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 3.75 uA, strong inversion
xcasop out vbp heado vdh sky130_fd_pr__pfet_g5v0d10v5 w=200 l=20 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ long, low impact ionization

* wire loads
cwout out vss 50f $ wire estimate
cwtail tail vss 30f $ wire estimate
.ends pomir_ota
