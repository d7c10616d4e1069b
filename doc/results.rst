.. list-table:: Rows of the specification and of the project, worst at each corner (CI run 4, bash .ci/run on aad350b)
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - From
   * - ``range_low``
     - ≤ 4.0 GHz
     - 0.9305
     - 0.5468
     - 1.574
     - schematic
   * - ``range_high``
     - ≥ 6.0 GHz
     - 9.905
     - 8.241
     - 11.51
     - schematic
   * - ``band_overlap``
     - ≥ 20 %
     - 98.61
     - 98.42
     - 98.82
     - schematic
   * - ``bandwidth``
     - ≥ 2.8 ≤ 5.2 MHz
     - 4.271
     - 4.245
     - 3.83
     - model
   * - ``phase_margin``
     - ≥ 55 deg
     - 62.06
     - 57.92
     - 61.21
     - model
   * - ``relock``
     - ≤ 2.0 us
     - 1.411
     - 1.823
     - 1.014
     - model
   * - ``rj_trim``
     - ≤ 5.0 ps
     - —
     - 3.141
     - —
     - model
   * - ``rj_fallback``
     - ≤ 6.0 ps
     - —
     - 3.146
     - —
     - model
   * - ``rj_trim_stretch``
     - ≤ 4.0 ps (stretch)
     - —
     - 3.141
     - —
     - model
   * - ``flicker_corner_stretch``
     - ≤ 0.25 (stretch)
     - 1.03
     - 1.041
     - 1.022
     - model
   * - ``spur``
     - ≤ -32 dBc
     - -48.23
     - -47.11
     - -44.99
     - model
   * - ``dj``
     - ≤ 6.0 ps
     - 2.413
     - 5.24
     - 1.098
     - model
   * - ``spur_mismatch``
     - ≤ -32 dBc
     - —
     - —
     - —
     - schematic
   * - ``power``
     - ≤ 30 mW
     - 3.18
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
     - 7.897
     - 7.27
     - 5.963
     - schematic
   * - ``model_agreement``
     - ≤ 20 %
     - 3.585
     - 6.116
     - 4.668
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
     - 0.4626
     - 0.2397
     - 0.5275
     - schematic
   * - ``landing``
     - ≤ 0.5
     - 0.07854
     - 0.4172
     - 0.248
     - schematic
   * - ``vreg_pm``
     - ≥ 45 deg
     - 70.88
     - 71.95
     - 72.67
     - schematic
   * - ``vreg_psrr``
     - ≥ 40 dB
     - 50.07
     - 41.77
     - 52.23
     - schematic
   * - ``gear_r_low``
     - ≥ 0.56
     - 0.6105
     - 0.6127
     - 0.6083
     - schematic
   * - ``gear_r_high``
     - ≤ 0.66
     - 0.6166
     - 0.6195
     - 0.6142
     - schematic
   * - ``gear_leak``
     - ≤ 5 nA
     - 0.3841
     - 0.1932
     - 0.7853
     - schematic
   * - ``gear_step``
     - ≤ 1000 uV
     - 34.2
     - 25.3
     - 45.6
     - schematic
