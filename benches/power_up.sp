* POMIR power-up and sequencer

* Supplies, VDH before VDDL
vvdh vdh 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 20u 0 30u {vddl})

* References and bias, ramped with VDH
vvref1 vref1_src 0 pwl(0 0 10u {0.9 + vtg})
vvref2 vref2_src 0 pwl(0 0 10u 0.9)
vvref3 vref3_src 0 pwl(0 0 10u 0.7)
vvref4 vref4_src 0 pwl(0 0 10u {0.9 + vtg_low})
iibias ibias 0 pwl(0 0 10u 10u)

* Clock and reset through 50 Ohm into kit buffers
rclk clk_src clk 50
xclk clk vss_l vss_l vddl vddl clk_buf sky130_fd_sc_hd__clkbuf_2
* Reset released at 38 us; the synchroniser holds it two more clocks, so the frame starts on the clock at 40.5 us.
vrst rst_src 0 pwl(0 0 38u 0 38.002u {vddl})
rrst rst_src rst_n 50
xrst rst_n vss_l vss_l vddl vddl rst_buf sky130_fd_sc_hd__clkbuf_2

* VDH detector output into the sequencer's reset, and the limit flag
xvdh_ok vdh_ok vss_l vss_l vddl vddl vdh_ok_buf sky130_fd_sc_hd__clkbuf_2
xlimit limit vss_l vss_l vddl vddl limit_buf sky130_fd_sc_hd__clkbuf_2

* Tester pins through 50 Ohm into kit buffers, driven at their _src nodes by each deck
rstep_mode step_mode_src step_mode 50
xstep_mode step_mode vss_l vss_l vddl vddl step_mode_buf sky130_fd_sc_hd__clkbuf_2
rstep step_src step 50
xstep step vss_l vss_l vddl vddl step_buf sky130_fd_sc_hd__clkbuf_2
rtmux_en tmux_en_src tmux_en 50
xtmux_en tmux_en vss_l vss_l vddl vddl tmux_en_buf sky130_fd_sc_hd__clkbuf_2
rtsel1 tsel1_src tsel1 50
xtsel1 tsel1 vss_l vss_l vddl vddl tsel1_buf sky130_fd_sc_hd__clkbuf_2
rtsel0 tsel0_src tsel0 50
xtsel0 tsel0 vss_l vss_l vddl vddl tsel0_buf sky130_fd_sc_hd__clkbuf_2
rtwo_level two_level_src two_level 50
xtwo_level two_level vss_l vss_l vddl vddl two_level_buf sky130_fd_sc_hd__clkbuf_2
rlevel level_src level 50
xlevel level vss_l vss_l vddl vddl level_buf sky130_fd_sc_hd__clkbuf_2

* Sequencer RTL
abridge_in [clk_buf rst_buf vdh_ok_buf limit_buf step_mode_buf step_buf tmux_en_buf tsel1_buf tsel0_buf two_level_buf level_buf]
+ [clk_d rst_d vdh_ok_d limit_d step_mode_d step_d tmux_en_d tsel1_d tsel0_d two_level_d level_d] logic_in
* One threshold, so an edge never passes through an unknown state that Verilog would count as a second edge
.model logic_in adc_bridge in_low={0.5 * vddl} in_high={0.5 * vddl}
asequencer [clk_d rst_d vdh_ok_d limit_d step_mode_d step_d tmux_en_d tsel1_d tsel0_d two_level_d level_d]
+ [phi1_d phi1_n_d phi2_d phi2_n_d phi3_d phi3_n_d phi12_d phi12_n_d phi23_d phi23_n_d ref3_d ref3_n_d s3_d s3_n_d drive_en_d drive_en_n_d valid_d
+ mux_en_d mux_en_n_d t0_d t0_n_d t1_d t1_n_d t2_d t2_n_d t3_d t3_n_d
+ sa_h_d sa_h_n_d sa_l_d sa_l_n_d sb_h_d sb_h_n_d sb_l_d sb_l_n_d ref1_d ref1_n_d ref4_d ref4_n_d lev_d lev_n_d
+ t1l_d t1l_n_d t2l_d t2l_n_d level_now_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pomir_sequencer.vvp"]
abridge_out [phi1_d phi1_n_d phi2_d phi2_n_d phi3_d phi3_n_d phi12_d phi12_n_d phi23_d phi23_n_d ref3_d ref3_n_d s3_d s3_n_d drive_en_d drive_en_n_d valid_d
+ mux_en_d mux_en_n_d t0_d t0_n_d t1_d t1_n_d t2_d t2_n_d t3_d t3_n_d
+ sa_h_d sa_h_n_d sa_l_d sa_l_n_d sb_h_d sb_h_n_d sb_l_d sb_l_n_d ref1_d ref1_n_d ref4_d ref4_n_d lev_d lev_n_d
+ t1l_d t1l_n_d t2l_d t2l_n_d level_now_d]
+ [phi1_a phi1_n_a phi2_a phi2_n_a phi3_a phi3_n_a phi12_a phi12_n_a phi23_a phi23_n_a ref3_a ref3_n_a s3_a s3_n_a drive_en_a drive_en_n_a valid_a
+ mux_en_a mux_en_n_a t0_a t0_n_a t1_a t1_n_a t2_a t2_n_a t3_a t3_n_a
+ sa_h_a sa_h_n_a sa_l_a sa_l_n_a sb_h_a sb_h_n_a sb_l_a sb_l_n_a ref1_a ref1_n_a ref4_a ref4_n_a lev_a lev_n_a
+ t1l_a t1l_n_a t2l_a t2l_n_a level_now_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

* Drive each control from the complement of its opposite output through a kit inverter at VDDL
xinv1 phi1_a vss_l vss_l vddl vddl phi1_n sky130_fd_sc_hd__inv_2
xinv2 phi1_n_a vss_l vss_l vddl vddl phi1 sky130_fd_sc_hd__inv_2
xinv3 phi2_a vss_l vss_l vddl vddl phi2_n sky130_fd_sc_hd__inv_2
xinv4 phi2_n_a vss_l vss_l vddl vddl phi2 sky130_fd_sc_hd__inv_2
xinv5 phi3_a vss_l vss_l vddl vddl phi3_n sky130_fd_sc_hd__inv_2
xinv6 phi3_n_a vss_l vss_l vddl vddl phi3 sky130_fd_sc_hd__inv_2
xinv7 phi12_a vss_l vss_l vddl vddl phi12_n sky130_fd_sc_hd__inv_2
xinv8 phi12_n_a vss_l vss_l vddl vddl phi12 sky130_fd_sc_hd__inv_2
xinv9 phi23_a vss_l vss_l vddl vddl phi23_n sky130_fd_sc_hd__inv_2
xinv10 phi23_n_a vss_l vss_l vddl vddl phi23 sky130_fd_sc_hd__inv_2
xinv11 s3_a vss_l vss_l vddl vddl s3_n sky130_fd_sc_hd__inv_2
xinv12 s3_n_a vss_l vss_l vddl vddl s3 sky130_fd_sc_hd__inv_2
xinv13 drive_en_a vss_l vss_l vddl vddl drive_en_n sky130_fd_sc_hd__inv_2
xinv14 drive_en_n_a vss_l vss_l vddl vddl drive_en sky130_fd_sc_hd__inv_2
xinv15 mux_en_a vss_l vss_l vddl vddl mux_en_n sky130_fd_sc_hd__inv_2
xinv16 mux_en_n_a vss_l vss_l vddl vddl mux_en sky130_fd_sc_hd__inv_2
xinv17 t0_a vss_l vss_l vddl vddl t0_n sky130_fd_sc_hd__inv_2
xinv18 t0_n_a vss_l vss_l vddl vddl t0 sky130_fd_sc_hd__inv_2
xinv19 t1_a vss_l vss_l vddl vddl t1_n sky130_fd_sc_hd__inv_2
xinv20 t1_n_a vss_l vss_l vddl vddl t1 sky130_fd_sc_hd__inv_2
xinv21 t2_a vss_l vss_l vddl vddl t2_n sky130_fd_sc_hd__inv_2
xinv22 t2_n_a vss_l vss_l vddl vddl t2 sky130_fd_sc_hd__inv_2
xinv23 t3_a vss_l vss_l vddl vddl t3_n sky130_fd_sc_hd__inv_2
xinv24 t3_n_a vss_l vss_l vddl vddl t3 sky130_fd_sc_hd__inv_2
xinv25 ref3_a vss_l vss_l vddl vddl ref3_n sky130_fd_sc_hd__inv_2
xinv26 ref3_n_a vss_l vss_l vddl vddl ref3 sky130_fd_sc_hd__inv_2
xinv27 sa_h_a vss_l vss_l vddl vddl sa_h_n sky130_fd_sc_hd__inv_2
xinv28 sa_h_n_a vss_l vss_l vddl vddl sa_h sky130_fd_sc_hd__inv_2
xinv29 sa_l_a vss_l vss_l vddl vddl sa_l_n sky130_fd_sc_hd__inv_2
xinv30 sa_l_n_a vss_l vss_l vddl vddl sa_l sky130_fd_sc_hd__inv_2
xinv31 sb_h_a vss_l vss_l vddl vddl sb_h_n sky130_fd_sc_hd__inv_2
xinv32 sb_h_n_a vss_l vss_l vddl vddl sb_h sky130_fd_sc_hd__inv_2
xinv33 sb_l_a vss_l vss_l vddl vddl sb_l_n sky130_fd_sc_hd__inv_2
xinv34 sb_l_n_a vss_l vss_l vddl vddl sb_l sky130_fd_sc_hd__inv_2
xinv35 ref1_a vss_l vss_l vddl vddl ref1_n sky130_fd_sc_hd__inv_2
xinv36 ref1_n_a vss_l vss_l vddl vddl ref1 sky130_fd_sc_hd__inv_2
xinv37 ref4_a vss_l vss_l vddl vddl ref4_n sky130_fd_sc_hd__inv_2
xinv38 ref4_n_a vss_l vss_l vddl vddl ref4 sky130_fd_sc_hd__inv_2
xinv39 lev_a vss_l vss_l vddl vddl lev_n sky130_fd_sc_hd__inv_2
xinv40 lev_n_a vss_l vss_l vddl vddl lev sky130_fd_sc_hd__inv_2
xinv41 t1l_a vss_l vss_l vddl vddl t1l_n sky130_fd_sc_hd__inv_2
xinv42 t1l_n_a vss_l vss_l vddl vddl t1l sky130_fd_sc_hd__inv_2
xinv43 t2l_a vss_l vss_l vddl vddl t2l_n sky130_fd_sc_hd__inv_2
xinv44 t2l_n_a vss_l vss_l vddl vddl t2l sky130_fd_sc_hd__inv_2
xvalid valid_a vss_l vss_l vddl vddl valid sky130_fd_sc_hd__buf_2
cvalid valid 0 50f
xlevel_now level_now_a vss_l vss_l vddl vddl level_now sky130_fd_sc_hd__buf_2
clevel_now level_now 0 50f
