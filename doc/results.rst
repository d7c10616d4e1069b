.. list-table:: Rows of the specification and of the project, worst at each corner (CI run 9, bash .ci/run on 7f5636d)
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
     - 8.364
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
     - 4.252
     - 4.189
     - model
   * - ``phase_margin``
     - ≥ 55 deg
     - 62.12
     - 57.92
     - 61.24
     - model
   * - ``relock``
     - ≤ 2.0 us
     - 1.291
     - 1.683
     - 1.075
     - model
   * - ``rj_trim``
     - ≤ 5.0 ps
     - —
     - 3.241
     - —
     - model
   * - ``rj_fallback``
     - ≤ 6.0 ps
     - —
     - 3.241
     - —
     - model
   * - ``rj_trim_stretch``
     - ≤ 4.0 ps (stretch)
     - —
     - 3.241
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
     - -48.26
     - -45.42
     - -43.88
     - model
   * - ``dj``
     - ≤ 6.0 ps
     - 2.408
     - 5.242
     - 1.097
     - model
   * - ``spur_mismatch``
     - ≤ -32 dBc
     - —
     - —
     - —
     - schematic
   * - ``power``
     - ≤ 30 mW
     - 3.113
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
     - 8.842
     - 7.857
     - 6.952
     - schematic
   * - ``model_agreement``
     - ≤ 20 %
     - 3.667
     - 6.266
     - 4.904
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
     - —
     - —
     - —
     - logic
   * - ``flow_derate``
     - ≥ 5 %
     - —
     - —
     - —
     - logic
   * - ``setup_slow``
     - ≥ 0 ns
     - —
     - —
     - —
     - logic
   * - ``setup_fast``
     - ≥ 0 ns
     - —
     - —
     - —
     - logic
   * - ``hold_slow``
     - ≥ 0 ns
     - —
     - —
     - —
     - logic
   * - ``hold_fast``
     - ≥ 0 ns
     - —
     - —
     - —
     - logic
   * - ``route_violations``
     - ≤ 0
     - —
     - —
     - —
     - logic
   * - ``preset_offset_low``
     - ≥ -0.10
     - 0.01305
     - -0.06638
     - -0.06739
     - schematic
   * - ``preset_offset_high``
     - ≤ 0.10
     - 0.0293
     - 0.06396
     - 0.06932
     - schematic
   * - ``preset_settle``
     - ≤ 1 mV
     - 0.0009075
     - 0.1257
     - 1.078e-06
     - schematic
   * - ``div_range``
     - ≤ 0
     - 0
     - 0
     - 0
     - schematic
   * - ``duty_cycle``
     - ≤ 2 %
     - 0.4074
     - 0.4659
     - 0.5087
     - schematic
   * - ``landing``
     - ≤ 0.5
     - 0.0514
     - 0.3975
     - 0.2598
     - schematic
   * - ``vreg_pm``
     - ≥ 45 deg
     - 70.55
     - 71.75
     - 72.16
     - schematic
   * - ``vreg_psrr``
     - ≥ 40 dB
     - 50.08
     - 41.77
     - 52.25
     - schematic
   * - ``gear_pm``
     - ≥ 55 deg
     - 59.05
     - 56.41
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
     - 47.9
     - schematic
   * - ``trim_crossing``
     - ≤ 0
     - 0
     - 0
     - 0
     - model
