* POMIR pass device
.subckt pomir_pass out pgate force_hi s3 s3_n drive_en drive_en_n ok ok_n limit ibias vddl vdh vss
xdevice out pgate drain force_hi s3 s3_n drive_en drive_en_n ok ok_n vdh vss pomir_pass_device
xlimit pgate drain pgate limit ibias vddl vdh vss pomir_pass_limit
.ends pomir_pass

* Pass device, C3, S3 and the drive_en pull-up
.subckt pomir_pass_device out pgate drain force_hi s3 s3_n drive_en drive_en_n ok ok_n vdh vss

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
* Draw it for 90 mA at 105 C, with twice the kit's 90 C rating as margin. The met4 strap to the pad is
* 30 um wide (6.8 mA/um) and 20 um long, 0.03 Ohm. Each of the 28 drain fingers carries 3.2 mA on met1
* and met2 at least 2.5 um wide (2.8 mA/um), and the strap lands on 400 via3 cuts (0.48 mA each).
rforce drain force_hi 0.03 $ wire estimate
cforce force_hi vss 1p $ wire estimate
cgate pgate vss 0.2p $ wire estimate
.ends pomir_pass_device

* Replica current limit, its clamp into the pass gate and the limit flag
.subckt pomir_pass_limit pgate drain clamp limit ibias vddl vdh vss

* replica of the pass device
* At l=0.5 the kit's bins below 5 um fit badly (w=2.8 reads 0.86 to 1.8 times the pass device's
* current density at the corners), so the replica is 5 um wide, 1/560, and its current is scaled down below.
xreplica replica_drain pgate vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 112 uA at 75 mA with force_hi shorted

* hold the replica drain at the pass drain
xsense follow follow drain vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA from the pass drain
xfollow replica_drain follow mirror vdh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ same VSG as xsense at 50 uA, full scale
xfollow_sink follow bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA

* compare 3/5 of the replica current with 75 uA
xmirror_in mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five 4 um fingers
xmirror_out excess mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ three 4 um fingers
xthreshold excess ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 15 bias units, 75 uA

* clamp, four times the excess into the pass gate
* Below the threshold xthreshold pulls excess to VDH, so the clamp sits at VSG = 0 and only leaks.
xexcess excess excess vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp clamp excess vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ outruns 7.7 uA from the OTA at 1.9 uA of excess

* limit flag, set from the replica between 44 mA (VTG 3.5 V across 80 Ohm) and the limit
* The flag compares a second copy of the replica with a lower threshold, because with force_hi at ground
* the OTA sees only its built-in offset and the clamp then carries too little current to be sensed.
xflag_mirror below mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ same as xmirror_out
xflag_threshold below ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=44 l=2 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 11 bias units, 60 uA at 2.5 V across it

* square the flag up at VDH
* The copies from IBIAS gain about 5 %/V of VSD, so below moves slowly near the trip point and
* the first inverter, not the VDDL stage, must set where the flag turns.
xsquare_p over below vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, little current while below sits near VDH - 1 V
xsquare_n over below vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xover_p over_n over vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xover_n over_n over vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shift the flag down to VDDL
xlimit_p limit over_n vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while over_n sits at VDH
xlimit_n limit over_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink bias from IBIAS
xbias_p bias_n ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit, 5 uA
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwire_excess excess vss 20f $ wire estimate
cwire_mirror mirror vss 20f $ wire estimate
cwire_below below vss 20f $ wire estimate
cwire_limit limit vss 50f $ wire estimate
.ends pomir_pass_limit
