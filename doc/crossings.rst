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
     - 0.000882
     - at most 0.2
     - pass
   * - slow_cold_high
     - loop_cal
     - pm_a_deg
     - 88.35
     - at least 45
     - pass
   * - slow_cold_high
     - loop_cal
     - pm_b_deg
     - 87.9
     - at least 45
     - pass
   * - slow_cold_high
     - loop_drive
     - pm_deg
     - 76.93
     - at least 55
     - pass
   * - slow_cold_high
     - noise
     - r_noise_mohm
     - 2.915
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
     - 0.0961
     - at most 3
     - pass
   * - slow_cold_high
     - cycle
     - vdut_valid_error_mv
     - 0.0966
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
     - 0.004295
     - at most 0.2
     - pass
   * - fast_hot_low
     - loop_cal
     - pm_a_deg
     - 87.35
     - at least 45
     - pass
   * - fast_hot_low
     - loop_cal
     - pm_b_deg
     - 87.31
     - at least 45
     - pass
   * - fast_hot_low
     - loop_drive
     - pm_deg
     - 71.7
     - at least 55
     - pass
   * - fast_hot_low
     - noise
     - r_noise_mohm
     - 2.327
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
     - 1.149
     - at most 3
     - pass
   * - fast_hot_low
     - cycle
     - vdut_valid_error_mv
     - 1.149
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
     - 0.001956
     - at most 0.2
     - pass
   * - ff_slow_passives
     - loop_cal
     - pm_a_deg
     - 88.17
     - at least 45
     - pass
   * - ff_slow_passives
     - loop_cal
     - pm_b_deg
     - 87.88
     - at least 45
     - pass
   * - ff_slow_passives
     - loop_drive
     - pm_deg
     - 77.25
     - at least 55
     - pass
   * - ff_slow_passives
     - noise
     - r_noise_mohm
     - 2.688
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
     - 0.4056
     - at most 3
     - pass
   * - ff_slow_passives
     - cycle
     - vdut_valid_error_mv
     - 0.4054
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
     - 0.001697
     - at most 0.2
     - pass
   * - ss_fast_passives
     - loop_cal
     - pm_a_deg
     - 87.54
     - at least 45
     - pass
   * - ss_fast_passives
     - loop_cal
     - pm_b_deg
     - 87.35
     - at least 45
     - pass
   * - ss_fast_passives
     - loop_drive
     - pm_deg
     - 71.32
     - at least 55
     - pass
   * - ss_fast_passives
     - noise
     - r_noise_mohm
     - 2.501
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
     - 0.3178
     - at most 3
     - pass
   * - ss_fast_passives
     - cycle
     - vdut_valid_error_mv
     - 0.3181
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
     - 0.002189
     - at most 0.2
     - pass
   * - sf
     - loop_cal
     - pm_a_deg
     - 87.84
     - at least 45
     - pass
   * - sf
     - loop_cal
     - pm_b_deg
     - 87.64
     - at least 45
     - pass
   * - sf
     - loop_drive
     - pm_deg
     - 74.44
     - at least 55
     - pass
   * - sf
     - noise
     - r_noise_mohm
     - 2.573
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
     - 0.5818
     - at most 3
     - pass
   * - sf
     - cycle
     - vdut_valid_error_mv
     - 0.5816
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
     - 0.001567
     - at most 0.2
     - pass
   * - fs
     - loop_cal
     - pm_a_deg
     - 87.99
     - at least 45
     - pass
   * - fs
     - loop_cal
     - pm_b_deg
     - 87.63
     - at least 45
     - pass
   * - fs
     - loop_drive
     - pm_deg
     - 74.55
     - at least 55
     - pass
   * - fs
     - noise
     - r_noise_mohm
     - 2.673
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
     - 0.06201
     - at most 3
     - pass
   * - fs
     - cycle
     - vdut_valid_error_mv
     - 0.06229
     - at most 3
     - pass
