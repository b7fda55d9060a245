POMIR limit_loop: current-limit loop phase margin, broken at the clamp output

.include ../cells/pomir.spice
.include board.sp
.include static.sp

.param vtg=2.5 rtd=128 vdd=5.0 vddl=1.8 mode=3

* POMIR with the clamp's output split from the pass gate
.subckt pomir_limit_open vdh vss vddl force_hi sense_hi force_lo sense_lo imeas vref1 vref2 vref3 ibias atest vdh_ok limit
+ phi1 phi1_n phi2 phi2_n phi3 phi3_n phi12 phi12_n phi23 phi23_n ref3 ref3_n s3 s3_n drive_en drive_en_n
+ tmux_en tmux_en_n t0 t0_n t1 t1_n t2 t2_n t3 t3_n vref4 sa_h sa_h_n sa_l sa_l_n sb_h sb_h_n sb_l sb_l_n
+ ref1 ref1_n ref4 ref4_n lev lev_n t1l t1l_n t2l t2l_n clamp pgate
xok vddl ok ok_n vdh_ok vdh vss pomir_supply_ok
xota inp inn out ibias vdh vss pomir_ota
xshift vref1 vref4 ra_top inp rb_top rb_bot out ca cb ca_l cb_l sa_h sa_h_n sb_h sb_h_n sa_l sa_l_n sb_l sb_l_n lev lev_n
+ ibias ok ok_n vdh vss pomir_shift
xmux vref1 vref2 vref3 vref4 sense_hi sense_lo ra_top rb_top rb_bot inn phi12 phi12_n ref1 ref1_n ref4 ref4_n
+ phi3 phi3_n ref3 ref3_n phi23 phi23_n ok ok_n vdh vss pomir_mode_mux
xdevice out pgate drain force_hi s3 s3_n drive_en drive_en_n ok ok_n vdh vss pomir_pass_device
xlimit pgate drain clamp limit ibias vddl vdh vss pomir_pass_limit
xmirror force_lo imeas ibias vdh vss pomir_mirror
xsense_hi force_hi sense_hi vss sky130_fd_pr__res_high_po w=1 l=3
xsense_lo force_lo sense_lo vss sky130_fd_pr__res_high_po w=1 l=3
xtest out ca cb ca_l cb_l pgate atest tmux_en tmux_en_n t0 t0_n t1 t1_n t2 t2_n t3 t3_n t1l t1l_n t2l t2l_n
+ ibias ok ok_n vdh vss pomir_test_mux
.ends

xdut vdh vss vddl force_hi sense_hi force_lo sense_lo imeas vref1 vref2 vref3 ibias atest vdh_ok limit
+ phi1 phi1_n phi2 phi2_n phi3 phi3_n phi12 phi12_n phi23 phi23_n ref3 ref3_n s3 s3_n drive_en drive_en_n
+ vss_l vddl vss_l vddl vss_l vddl vss_l vddl vss_l vddl
+ vref4 phi1 phi1_n vss_l vddl phi2 phi2_n vss_l vddl phi12 phi12_n vss_l vddl vddl vss_l vss_l vddl vss_l vddl clamp pgate pomir_limit_open
vinj pgate clamp dc 0 ac 0
iinj 0 clamp dc 0 ac 0

* Short force_hi at the pin, so the limit acts
vshort force_hi 0 0

* Pin the held nodes near their calibrated levels
vpin_ca pin_ca 0 1.2
rpin_ca pin_ca xdut.ca 1meg
vpin_cb pin_cb 0 {vdd - 1.1}
rpin_cb pin_cb xdut.cb 1meg
vpin_ca_l pin_ca_l 0 1.2
rpin_ca_l pin_ca_l xdut.ca_l 1meg
vpin_cb_l pin_cb_l 0 {vdd - 1.1}
rpin_cb_l pin_cb_l xdut.cb_l 1meg

.control
op
let limit_current = i(vshort) * 1000
echo "loop_limit_ma = $&limit_current"

* Inject a series voltage, then a shunt current, and combine the two return ratios
alter vinj ac = 1
ac dec 20 1 1g
let t_voltage = -v(clamp) / v(pgate)
set voltage_name = "{$curplot}.t_voltage"
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 1g
let i_load = -i(vinj)
let t_current = (1 - i_load) / i_load
let t_voltage_run = $voltage_name
let t_loop = (t_voltage_run * t_current - 1) / (t_voltage_run + t_current + 2)
let t_db = db(t_loop)
let t_phase = cph(t_loop) * 180 / pi
meas ac f_unity when t_db=0 fall=1
meas ac phase_unity find t_phase at=f_unity
let pm = 180 + phase_unity
let dc_gain_db = t_db[0]
let f_unity_khz = f_unity / 1000
echo "limit_loop_gain_1hz_db = $&dc_gain_db"
echo "limit_f_unity_khz = $&f_unity_khz"
echo "limit_pm_deg = $&pm"
.endc

.end
