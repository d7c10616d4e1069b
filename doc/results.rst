.. list-table:: Rows of the specification and of the project, worst at each corner (CI run 21, bash .ci/run on a clean clone of 39aeb80 with an empty HOME)
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - From
   * - ``range_low``
     - ≤ 4.0 GHz
     - 0.9334
     - 0.5456
     - 1.586
     - schematic
   * - ``range_high``
     - ≥ 6.0 GHz
     - 10.08
     - 8.363
     - 11.74
     - schematic
   * - ``band_overlap``
     - ≥ 20 %
     - 98.61
     - 98.42
     - 98.81
     - schematic
   * - ``bandwidth``
     - ≥ 2.8 ≤ 5.2 MHz
     - 4.244
     - 4.254
     - 4.189
     - model
   * - ``phase_margin``
     - ≥ 55 deg
     - 62.12
     - 57.91
     - 61.24
     - model
   * - ``relock``
     - ≤ 2.0 us
     - 1.283
     - 1.683
     - 1.074
     - model
   * - ``rj_trim``
     - ≤ 5.0 ps
     - —
     - 3.175
     - —
     - model
   * - ``rj_fallback``
     - ≤ 6.0 ps
     - —
     - 3.175
     - —
     - model
   * - ``rj_trim_stretch``
     - ≤ 4.0 ps (stretch)
     - —
     - 3.175
     - —
     - model
   * - ``flicker_corner_stretch``
     - ≤ 0.25 (stretch)
     - 1
     - 1
     - 1
     - model
   * - ``spur``
     - ≤ -32 dBc
     - -39.47
     - -33.98
     - -44.3
     - model
   * - ``dj``
     - ≤ 6.0 ps
     - 1.839
     - 3.354
     - 1.137
     - model
   * - ``spur_mismatch``
     - ≤ -32 dBc
     - -38.99
     - —
     - —
     - model
   * - ``power``
     - ≤ 30 mW
     - 3.159
     - —
     - —
     - schematic
   * - ``lock_typical``
     - ≥ 1
     - 1
     - —
     - —
     - schematic
   * - ``lock_corners``
     - ≥ 1
     - 1
     - 1
     - 1
     - schematic
   * - ``lock_residual``
     - ≤ 25 ps
     - 8.086
     - 8.029
     - 6.636
     - schematic
   * - ``model_agreement``
     - ≤ 20 %
     - 3.734
     - 6.23
     - 5.093
     - schematic
   * - ``logic_bench``
     - ≤ 0
     - 0
     - —
     - —
     - logic
   * - ``logic_reset``
     - ≤ 0
     - 0
     - —
     - —
     - logic
   * - ``flow_period``
     - ≤ 4.0 ns
     - 4
     - —
     - —
     - logic
   * - ``flow_derate``
     - ≥ 5 %
     - 5
     - —
     - —
     - logic
   * - ``setup_slow``
     - ≥ 0 ns
     - 0.483
     - —
     - —
     - logic
   * - ``setup_fast``
     - ≥ 0 ns
     - 0.8506
     - —
     - —
     - logic
   * - ``hold_slow``
     - ≥ 0 ns
     - 0.08611
     - —
     - —
     - logic
   * - ``hold_fast``
     - ≥ 0 ns
     - 0.03804
     - —
     - —
     - logic
   * - ``route_violations``
     - ≤ 0
     - 0
     - —
     - —
     - logic
   * - ``preset_offset_low``
     - ≥ -0.10
     - 0.01687
     - -0.05786
     - -0.05486
     - schematic
   * - ``preset_offset_high``
     - ≤ 0.10
     - 0.02581
     - 0.06138
     - 0.0624
     - schematic
   * - ``preset_settle``
     - ≤ 1 mV
     - 0.001388
     - 0.1707
     - 2.224e-06
     - schematic
   * - ``div_range``
     - ≤ 0
     - 0
     - 0
     - 0
     - schematic
   * - ``duty_cycle``
     - ≤ 2 %
     - 0.3637
     - 0.4725
     - 0.4649
     - schematic
   * - ``landing``
     - ≤ 0.5
     - 0.05145
     - 0.3975
     - 0.2598
     - schematic
   * - ``band_order``
     - ≥ 0 %
     - 2.406
     - 3.133
     - 1.742
     - schematic
   * - ``vreg_pm``
     - ≥ 45 deg
     - 70.54
     - 71.76
     - 72.15
     - schematic
   * - ``vreg_psrr``
     - ≥ 40 dB
     - 50.08
     - 41.77
     - 52.25
     - schematic
   * - ``loop_pm``
     - ≥ 55 deg
     - 62.12
     - 57.91
     - 61.24
     - model
   * - ``loop_gear_pm``
     - ≥ 55 deg
     - 59.05
     - 56.4
     - 56.61
     - model
   * - ``gear_pm``
     - ≥ 55 deg
     - 59.05
     - 56.4
     - 56.61
     - model
   * - ``gear_r_low``
     - ≥ 0.48
     - 0.53
     - 0.5332
     - 0.5267
     - schematic
   * - ``gear_r_high``
     - ≤ 0.58
     - 0.5389
     - 0.543
     - 0.5354
     - schematic
   * - ``gear_leak``
     - ≤ 5 nA
     - 0.384
     - 0.1931
     - 0.7855
     - schematic
   * - ``gear_step``
     - ≤ 1000 uV
     - 34.2
     - 24.9
     - 48
     - schematic
   * - ``trim_crossing``
     - ≤ 0
     - 0
     - 0
     - 0
     - model
   * - ``dj_ring``
     - ≤ 6.0 ps
     - 1.325
     - 2.603
     - 0.8027
     - model
