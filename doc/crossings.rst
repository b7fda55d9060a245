Corner crossings
================

Each block's shortest bench was run once at the crossings of the specification's
ranges below, on the schematic, with ``make crossings``. Every figure is judged
against its row in ``signoff/pomir.limits.toml`` or ``signoff/pomir.toml`` at the
bench's own parameters, so a row swept over VTG or RTD is judged at one point here.
A run that ngspice could not finish is listed as a miss without a figure.
Of the 60 judged figures, 0 missed their rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
   * - slow_cold_high
     - ss, -40 C, VDH 5.25 V, VDDL 1.98 V, slow passives
   * - fast_hot_low
     - ff, 105 C, VDH 4.75 V, VDDL 1.62 V, fast passives
   * - ff_slow_passives
     - ff with res and cap high, 27 C, VDH 5.0 V
   * - ss_fast_passives
     - ss with res and cap low, 27 C, VDH 5.0 V
   * - sf
     - slow NMOS, fast PMOS, 27 C, VDH 5.0 V
   * - fs
     - fast NMOS, slow PMOS, 27 C, VDH 5.0 V

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - slow_cold_high
     - offset
     - precal_mv
     - 19.25
     - none
     - reported
   * - slow_cold_high
     - mirror
     - linearity_pct
     - 0.0005838
     - at most 0.2
     - pass
   * - slow_cold_high
     - loop_cal
     - pm_a_deg
     - 87.67
     - at least 45
     - pass
   * - slow_cold_high
     - loop_cal
     - pm_b_deg
     - 87.29
     - at least 45
     - pass
   * - slow_cold_high
     - loop_drive
     - pm_deg
     - 73.32
     - at least 55
     - pass
   * - slow_cold_high
     - noise
     - r_noise_mohm
     - 2.147
     - at most 4
     - pass
   * - slow_cold_high
     - limit
     - limit_ma
     - 80.36
     - at least 60
     - pass
   * - slow_cold_high
     - limit
     - limit_ma
     - 80.36
     - at most 90
     - pass
   * - slow_cold_high
     - limit
     - limit_flag_v
     - 1.98
     - at least 1.4
     - pass
   * - slow_cold_high
     - cycle
     - vdut_error_mv
     - 0.5703
     - at most 3
     - pass
   * - slow_cold_high
     - cycle
     - vdut_valid_error_mv
     - 0.5706
     - at most 3
     - pass
   * - fast_hot_low
     - offset
     - precal_mv
     - 16.65
     - none
     - reported
   * - fast_hot_low
     - mirror
     - linearity_pct
     - 0.003993
     - at most 0.2
     - pass
   * - fast_hot_low
     - loop_cal
     - pm_a_deg
     - 87.22
     - at least 45
     - pass
   * - fast_hot_low
     - loop_cal
     - pm_b_deg
     - 86.7
     - at least 45
     - pass
   * - fast_hot_low
     - loop_drive
     - pm_deg
     - 65.75
     - at least 55
     - pass
   * - fast_hot_low
     - noise
     - r_noise_mohm
     - 1.747
     - at most 4
     - pass
   * - fast_hot_low
     - limit
     - limit_ma
     - 76.67
     - at least 60
     - pass
   * - fast_hot_low
     - limit
     - limit_ma
     - 76.67
     - at most 90
     - pass
   * - fast_hot_low
     - limit
     - limit_flag_v
     - 1.62
     - at least 1.4
     - pass
   * - fast_hot_low
     - cycle
     - vdut_error_mv
     - 0.4605
     - at most 3
     - pass
   * - fast_hot_low
     - cycle
     - vdut_valid_error_mv
     - 0.4599
     - at most 3
     - pass
   * - ff_slow_passives
     - offset
     - precal_mv
     - 19.49
     - none
     - reported
   * - ff_slow_passives
     - mirror
     - linearity_pct
     - 0.001591
     - at most 0.2
     - pass
   * - ff_slow_passives
     - loop_cal
     - pm_a_deg
     - 87.76
     - at least 45
     - pass
   * - ff_slow_passives
     - loop_cal
     - pm_b_deg
     - 87.29
     - at least 45
     - pass
   * - ff_slow_passives
     - loop_drive
     - pm_deg
     - 72.85
     - at least 55
     - pass
   * - ff_slow_passives
     - noise
     - r_noise_mohm
     - 1.981
     - at most 4
     - pass
   * - ff_slow_passives
     - limit
     - limit_ma
     - 77.24
     - at least 60
     - pass
   * - ff_slow_passives
     - limit
     - limit_ma
     - 77.24
     - at most 90
     - pass
   * - ff_slow_passives
     - limit
     - limit_flag_v
     - 1.8
     - at least 1.4
     - pass
   * - ff_slow_passives
     - cycle
     - vdut_error_mv
     - 0.4346
     - at most 3
     - pass
   * - ff_slow_passives
     - cycle
     - vdut_valid_error_mv
     - 0.4342
     - at most 3
     - pass
   * - ss_fast_passives
     - offset
     - precal_mv
     - 16.09
     - none
     - reported
   * - ss_fast_passives
     - mirror
     - linearity_pct
     - 0.001289
     - at most 0.2
     - pass
   * - ss_fast_passives
     - loop_cal
     - pm_a_deg
     - 87.07
     - at least 45
     - pass
   * - ss_fast_passives
     - loop_cal
     - pm_b_deg
     - 86.73
     - at least 45
     - pass
   * - ss_fast_passives
     - loop_drive
     - pm_deg
     - 67.21
     - at least 55
     - pass
   * - ss_fast_passives
     - noise
     - r_noise_mohm
     - 1.869
     - at most 4
     - pass
   * - ss_fast_passives
     - limit
     - limit_ma
     - 79.01
     - at least 60
     - pass
   * - ss_fast_passives
     - limit
     - limit_ma
     - 79.01
     - at most 90
     - pass
   * - ss_fast_passives
     - limit
     - limit_flag_v
     - 1.8
     - at least 1.4
     - pass
   * - ss_fast_passives
     - cycle
     - vdut_error_mv
     - 0.6146
     - at most 3
     - pass
   * - ss_fast_passives
     - cycle
     - vdut_valid_error_mv
     - 0.6147
     - at most 3
     - pass
   * - sf
     - offset
     - precal_mv
     - 17.46
     - none
     - reported
   * - sf
     - mirror
     - linearity_pct
     - 0.001869
     - at most 0.2
     - pass
   * - sf
     - loop_cal
     - pm_a_deg
     - 87.5
     - at least 45
     - pass
   * - sf
     - loop_cal
     - pm_b_deg
     - 87.05
     - at least 45
     - pass
   * - sf
     - loop_drive
     - pm_deg
     - 69.72
     - at least 55
     - pass
   * - sf
     - noise
     - r_noise_mohm
     - 1.911
     - at most 4
     - pass
   * - sf
     - limit
     - limit_ma
     - 79.7
     - at least 60
     - pass
   * - sf
     - limit
     - limit_ma
     - 79.7
     - at most 90
     - pass
   * - sf
     - limit
     - limit_flag_v
     - 1.8
     - at least 1.4
     - pass
   * - sf
     - cycle
     - vdut_error_mv
     - 0.4906
     - at most 3
     - pass
   * - sf
     - cycle
     - vdut_valid_error_mv
     - 0.4901
     - at most 3
     - pass
   * - fs
     - offset
     - precal_mv
     - 17.73
     - none
     - reported
   * - fs
     - mirror
     - linearity_pct
     - 0.001225
     - at most 0.2
     - pass
   * - fs
     - loop_cal
     - pm_a_deg
     - 87.4
     - at least 45
     - pass
   * - fs
     - loop_cal
     - pm_b_deg
     - 86.98
     - at least 45
     - pass
   * - fs
     - loop_drive
     - pm_deg
     - 70.89
     - at least 55
     - pass
   * - fs
     - noise
     - r_noise_mohm
     - 1.913
     - at most 4
     - pass
   * - fs
     - limit
     - limit_ma
     - 76.87
     - at least 60
     - pass
   * - fs
     - limit
     - limit_ma
     - 76.87
     - at most 90
     - pass
   * - fs
     - limit
     - limit_flag_v
     - 1.8
     - at least 1.4
     - pass
   * - fs
     - cycle
     - vdut_error_mv
     - 0.5191
     - at most 3
     - pass
   * - fs
     - cycle
     - vdut_valid_error_mv
     - 0.5192
     - at most 3
     - pass
