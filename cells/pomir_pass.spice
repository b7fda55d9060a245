* POMIR pass device
.subckt pomir_pass out pgate force_hi s3 s3_n drive_en drive_en_n ok ok_n vdh vss

* control shifters
xs3_shift s3 s3_n ok ok_n s3_on s3_off vdh vss pomir_level_shifter
xdrive_shift drive_en drive_en_n ok ok_n drive_on drive_off vdh vss pomir_level_shifter

* S3 from the OTA output
xs3_n out s3_on pgate vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, to limit hold leakage
xs3_p out s3_off pgate vdh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drive disable pull-up
xpullup pgate drive_on vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off leakage below 1 pA at 105 C

* hold capacitor C3
xc3 pgate vdh sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 $ 60 pF, bottom plate on vdh

* pass device
xpass drain pgate vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=2800 l=0.5 nf=28 ad=406 as=435 pd=2808.1 ps=3008.7 $ 1.7 Ohm at VSG 4.45 V, ss cold

* force path metal
rforce drain force_hi 0.03 $ wire estimate
cforce force_hi vss 1p $ wire estimate
cgate pgate vss 0.2p $ wire estimate
.ends pomir_pass
