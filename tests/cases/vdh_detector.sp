POMIR VDH detector: thresholds of vdh_ok on a slow VDH ramp up and down

.include ../../cells/pomir_level_shifter.spice
.include ../../cells/pomir_supply_ok.spice

.param vdd=5.0 vddl=1.8

* VDH up to 5.25 V and down to 3 V in 1 ms each, VDDL steady
vvdh vdh 0 pwl(0 0 1m 5.25 2m 3.0)
vvddl vddl 0 {vddl}
xok vddl ok ok_n vdh_ok vdh 0 pomir_supply_ok
xload vdh_ok 0 0 vddl vddl vdh_ok_buf sky130_fd_sc_hd__clkbuf_2

.save v(vdh) v(vdh_ok) i(vvdh)
.tran 1u 2m

.meas tran vdh_rise_v find v(vdh) when v(vdh_ok)='vddl / 2' rise=1
.meas tran vdh_fall_v find v(vdh) when v(vdh_ok)='vddl / 2' fall=1
.meas tran hysteresis_mv param='(vdh_rise_v - vdh_fall_v) * 1000'
.meas tran vdh_ok_low_peak max v(vdh_ok) from=0 to=0.5m
.meas tran supply_a avg i(vvdh) from=0.95m to=1m
.meas tran supply_ua param='-supply_a * 1e6'

.end
