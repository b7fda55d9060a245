* POMIR start-frame slew aid
.subckt pomir_start_aid inp inn out ibias phi1 phi1_n phi2 phi2_n s3 s3_n ok ok_n vdh vss

* control shifters
xshift1 phi1 phi1_n ok ok_n push_on push_off vdh vss pomir_level_shifter
xshift2 phi2 phi2_n ok ok_n pull_on pull_off vdh vss pomir_level_shifter
xshift3 s3 s3_n ok ok_n first_on first_off vdh vss pomir_level_shifter

* tail, on in M1 and in the start frame's M2
xtail tail_top ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four bias units, 20 uA
xtail_m1 tail_top push_off tail vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch only
xtail_m2 tail_top pull_off tail_mid vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch only
xtail_first tail_mid first_off tail vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch only

* sense pair, without degeneration
xsense_p down inp tail vdh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near weak inversion, sharp window edges
xsense_n up inn tail vdh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near weak inversion, sharp window edges

* window thresholds
* Each side of the pair is sunk by a fixed share of the tail, so the aid is silent while INP - INN lies
* between about -14 mV and +46 to +55 mV. The OTA balances near +17 mV, 10 to 24 mV over the mismatch samples.
* The reference stacks two diodes so that its copy of IBIAS sees about the tail's VSD, because the l=2 copies
* gain several percent a volt and the window edges move by about 2 mV a percent.
xref_p ref_top ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two bias units, 10 uA
xref_c ref_top ref_top ref vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ level shift only
xref_n ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, for ratio matching
xsink_down down ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.8 l=4 ad=2.55 as=2.55 pd=18.18 ps=18.18 $ 11 uA, 0.55 of the tail
xsink_up up ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=11.2 l=4 ad=3.25 as=3.25 pd=22.98 ps=22.98 $ 14 uA, 0.7 of the tail

* excess below the window, pulled from out in the start frame's M2
* S3 closes during M2 only in the start frame, so phi2 and s3 together pick that M2.
* Inside the window the sink holds down near 0.2 V, where a mirror diode at 105 C would still pass a few nA
* and shift the held balance by tenths of a mV. The gate-grounded PMOS cuts the excess off until down
* passes its threshold, so the aid stays silent there.
xdown_cut down_d vss down down sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, conducts above about 1 V
xdown_d down_d down_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input, up to 9 uA
xdown_o pull down_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ times two, up to 18 uA
xpull_m2 out pull_on pull_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only
xpull_first pull_mid first_on pull vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only

* excess above the window, pushed into out in M1
* This half is enabled in every M1, but a regular M1 starts inside the window and never wakes it.
xup_cut up_d vss up up sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, as in the lower half
xup_d up_d up_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input, up to 6 uA
xup_o lift up_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ times two
xlift_d lift lift vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as xup_o
xlift_o push lift vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ times two again, up to 24 uA
xpush_m1 out push_off push vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch only

* wire loads
cwire_out out vss 30f $ wire estimate
cwire_tail tail vss 20f $ wire estimate
.ends pomir_start_aid
