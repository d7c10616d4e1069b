.. list-table:: Margin of each row to its nearer limit at each corner, in the row's unit (CI run 21, bash .ci/run on a clean clone of 39aeb80 with an empty HOME)
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Least at
   * - ``range_low``
     - ≤ 4.0 GHz
     - +3.07
     - +3.45
     - +2.41
     - ff_0p735v_m40c
   * - ``range_high``
     - ≥ 6.0 GHz
     - +4.08
     - +2.36
     - +5.74
     - ss_0p665v_125c
   * - ``band_overlap``
     - ≥ 20 %
     - +78.6
     - +78.4
     - +78.8
     - ss_0p665v_125c
   * - ``bandwidth``
     - ≥ 2.8 ≤ 5.2 MHz
     - +0.956
     - +0.946
     - +1.01
     - ss_0p665v_125c
   * - ``phase_margin``
     - ≥ 55 deg
     - +7.12
     - +2.91
     - +6.24
     - ss_0p665v_125c
   * - ``relock``
     - ≤ 2.0 us
     - +0.717
     - +0.317
     - +0.926
     - ss_0p665v_125c
   * - ``rj_trim``
     - ≤ 5.0 ps
     - —
     - +1.83
     - —
     - ss_0p665v_125c
   * - ``rj_fallback``
     - ≤ 6.0 ps
     - —
     - +2.83
     - —
     - ss_0p665v_125c
   * - ``rj_trim_stretch``
     - ≤ 4.0 ps (stretch)
     - —
     - +0.825
     - —
     - ss_0p665v_125c
   * - ``flicker_corner_stretch``
     - ≤ 0.25 (stretch)
     - -0.75
     - -0.75
     - -0.75
     - tt_0p70v_25c
   * - ``spur``
     - ≤ -32 dBc
     - +7.47
     - +1.98
     - +12.3
     - ss_0p665v_125c
   * - ``dj``
     - ≤ 6.0 ps
     - +4.16
     - +2.65
     - +4.86
     - ss_0p665v_125c
   * - ``spur_mismatch``
     - ≤ -32 dBc
     - +6.99
     - —
     - —
     - tt_0p70v_25c
   * - ``power``
     - ≤ 30 mW
     - +26.8
     - —
     - —
     - tt_0p70v_25c
   * - ``lock_typical``
     - ≥ 1
     - 0
     - —
     - —
     - tt_0p70v_25c
   * - ``lock_corners``
     - ≥ 1
     - 0
     - 0
     - 0
     - tt_0p70v_25c
   * - ``lock_residual``
     - ≤ 25 ps
     - +16.9
     - +17
     - +18.4
     - tt_0p70v_25c
   * - ``model_agreement``
     - ≤ 20 %
     - +16.3
     - +13.8
     - +14.9
     - ss_0p665v_125c
   * - ``logic_bench``
     - ≤ 0
     - 0
     - —
     - —
     - tt_0p70v_25c
   * - ``logic_reset``
     - ≤ 0
     - 0
     - —
     - —
     - tt_0p70v_25c
   * - ``flow_period``
     - ≤ 4.0 ns
     - 0
     - —
     - —
     - tt_0p70v_25c
   * - ``flow_derate``
     - ≥ 5 %
     - 0
     - —
     - —
     - tt_0p70v_25c
   * - ``setup_slow``
     - ≥ 0 ns
     - +0.483
     - —
     - —
     - tt_0p70v_25c
   * - ``setup_fast``
     - ≥ 0 ns
     - +0.851
     - —
     - —
     - tt_0p70v_25c
   * - ``hold_slow``
     - ≥ 0 ns
     - +0.0861
     - —
     - —
     - tt_0p70v_25c
   * - ``hold_fast``
     - ≥ 0 ns
     - +0.038
     - —
     - —
     - tt_0p70v_25c
   * - ``route_violations``
     - ≤ 0
     - 0
     - —
     - —
     - tt_0p70v_25c
   * - ``preset_offset_low``
     - ≥ -0.10
     - +0.117
     - +0.0421
     - +0.0451
     - ss_0p665v_125c
   * - ``preset_offset_high``
     - ≤ 0.10
     - +0.0742
     - +0.0386
     - +0.0376
     - ff_0p735v_m40c
   * - ``preset_settle``
     - ≤ 1 mV
     - +0.999
     - +0.829
     - +1
     - ss_0p665v_125c
   * - ``div_range``
     - ≤ 0
     - 0
     - 0
     - 0
     - tt_0p70v_25c
   * - ``duty_cycle``
     - ≤ 2 %
     - +1.64
     - +1.53
     - +1.54
     - ss_0p665v_125c
   * - ``landing``
     - ≤ 0.5
     - +0.449
     - +0.103
     - +0.24
     - ss_0p665v_125c
   * - ``band_order``
     - ≥ 0 %
     - +2.41
     - +3.13
     - +1.74
     - ff_0p735v_m40c
   * - ``vreg_pm``
     - ≥ 45 deg
     - +25.5
     - +26.8
     - +27.1
     - tt_0p70v_25c
   * - ``vreg_psrr``
     - ≥ 40 dB
     - +10.1
     - +1.77
     - +12.2
     - ss_0p665v_125c
   * - ``loop_pm``
     - ≥ 55 deg
     - +7.12
     - +2.91
     - +6.24
     - ss_0p665v_125c
   * - ``loop_gear_pm``
     - ≥ 55 deg
     - +4.05
     - +1.4
     - +1.61
     - ss_0p665v_125c
   * - ``gear_pm``
     - ≥ 55 deg
     - +4.05
     - +1.4
     - +1.61
     - ss_0p665v_125c
   * - ``gear_r_low``
     - ≥ 0.48
     - +0.05
     - +0.0532
     - +0.0467
     - ff_0p735v_m40c
   * - ``gear_r_high``
     - ≤ 0.58
     - +0.0411
     - +0.037
     - +0.0446
     - ss_0p665v_125c
   * - ``gear_leak``
     - ≤ 5 nA
     - +4.62
     - +4.81
     - +4.21
     - ff_0p735v_m40c
   * - ``gear_step``
     - ≤ 1000 uV
     - +966
     - +975
     - +952
     - ff_0p735v_m40c
   * - ``trim_crossing``
     - ≤ 0
     - 0
     - 0
     - 0
     - tt_0p70v_25c
   * - ``dj_ring``
     - ≤ 6.0 ps
     - +4.68
     - +3.4
     - +5.2
     - ss_0p665v_125c
