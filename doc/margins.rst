.. list-table:: Worst figure of each row at 1x and 2x wire load (1x: CI run 12 on 4d73759)
   :header-rows: 1

   * - Row
     - Limit
     - 1x
     - 2x
     - Change
     - 2x run
   * - ``range_low``
     - ≤ 4.0 GHz
     - 1.586 (ff_0p735v_m40c temp=125)
     - 1.586 (ff_0p735v_m40c temp=125)
     - -0.00062
     - make wireload on d47959c
   * - ``range_high``
     - ≥ 6.0 GHz
     - 8.363 (ss_0p665v_125c temp=125)
     - 8.349 (ss_0p665v_125c temp=125)
     - -0.0149
     - make wireload on d47959c
   * - ``band_overlap``
     - ≥ 20 %
     - 98.42 (ss_0p665v_125c temp=125)
     - 98.44 (ss_0p665v_125c temp=125)
     - +0.0165
     - make wireload on d47959c
   * - ``bandwidth``
     - ≥ 2.8 ≤ 5.2 MHz
     - 4.254 (ss_0p665v_125c)
     - 4.249 (ss_0p665v_125c)
     - -0.00436
     - make wireload on bf867b8
   * - ``phase_margin``
     - ≥ 55 deg
     - 57.91 (ss_0p665v_125c)
     - 57.93 (ss_0p665v_125c)
     - +0.0169
     - make wireload on bf867b8
   * - ``relock``
     - ≤ 2.0 us
     - 1.683 (ss_0p665v_125c)
     - 1.679 (ss_0p665v_125c)
     - -0.00398
     - make wireload on bf867b8
   * - ``rj_trim``
     - ≤ 5.0 ps
     - 3.175 (ss_0p665v_125c)
     - 3.179 (ss_0p665v_125c)
     - +0.00456
     - make wireload on bf867b8
   * - ``rj_fallback``
     - ≤ 6.0 ps
     - 3.175 (ss_0p665v_125c)
     - 3.179 (ss_0p665v_125c)
     - +0.00456
     - make wireload on bf867b8
   * - ``rj_trim_stretch``
     - ≤ 4.0 ps (stretch)
     - 3.175 (ss_0p665v_125c)
     - 3.179 (ss_0p665v_125c)
     - +0.00456
     - make wireload on bf867b8
   * - ``flicker_corner_stretch``
     - ≤ 0.25 (stretch)
     - 1 (tt_0p70v_25c)
     - 1 (tt_0p70v_25c)
     - +0
     - make wireload on bf867b8
   * - ``spur``
     - ≤ -32 dBc
     - -44.14 (ff_0p735v_m40c)
     - -38.9 (ss_0p665v_125c)
     - +5.25
     - make wireload on bf867b8
   * - ``dj``
     - ≤ 6.0 ps
     - 2.545 (ss_0p665v_125c)
     - 2.557 (ss_0p665v_125c)
     - +0.012
     - make wireload on bf867b8
   * - ``spur_mismatch``
     - ≤ -32 dBc
     - -43.49 (tt_0p70v_25c)
     - -44.26 (tt_0p70v_25c)
     - -0.779
     - mismatch bench at 2x, pump of a489340
   * - ``power``
     - ≤ 30 mW
     - 3.159 (tt_0p70v_25c)
     - 3.129 (tt_0p70v_25c)
     - -0.0292
     - make wireload on 1e8afbe
   * - ``lock_typical``
     - ≥ 1
     - 1 (tt_0p70v_25c)
     - 1 (tt_0p70v_25c)
     - +0
     - make wireload on 154e738
   * - ``lock_corners``
     - ≥ 1
     - 1 (tt_0p70v_25c)
     - 1 (tt_0p70v_25c)
     - +0
     - make wireload on 154e738
   * - ``lock_residual``
     - ≤ 25 ps
     - 8.086 (tt_0p70v_25c)
     - 9.231 (ss_0p665v_125c)
     - +1.14
     - make wireload on 154e738
   * - ``model_agreement``
     - ≤ 20 %
     - 6.23 (ss_0p665v_125c)
     - 6.272 (ss_0p665v_125c)
     - +0.0424
     - make wireload on 154e738
   * - ``logic_bench``
     - ≤ 0
     - 0 (tt_0p70v_25c)
     - —
     - —
     - not run
   * - ``logic_reset``
     - ≤ 0
     - 0 (tt_0p70v_25c)
     - —
     - —
     - not run
   * - ``flow_period``
     - ≤ 4.0 ns
     - —
     - —
     - —
     - not run
   * - ``flow_derate``
     - ≥ 5 %
     - —
     - —
     - —
     - not run
   * - ``setup_slow``
     - ≥ 0 ns
     - —
     - —
     - —
     - not run
   * - ``setup_fast``
     - ≥ 0 ns
     - —
     - —
     - —
     - not run
   * - ``hold_slow``
     - ≥ 0 ns
     - —
     - —
     - —
     - not run
   * - ``hold_fast``
     - ≥ 0 ns
     - —
     - —
     - —
     - not run
   * - ``route_violations``
     - ≤ 0
     - —
     - —
     - —
     - not run
   * - ``preset_offset_low``
     - ≥ -0.10
     - -0.05786 (ss_0p665v_125c temp=-40)
     - -0.05786 (ss_0p665v_125c temp=-40)
     - +0
     - make wireload on 4d73759
   * - ``preset_offset_high``
     - ≤ 0.10
     - 0.0624 (ff_0p735v_m40c temp=-40)
     - 0.0624 (ff_0p735v_m40c temp=-40)
     - +0
     - make wireload on 4d73759
   * - ``preset_settle``
     - ≤ 1 mV
     - 0.1707 (ss_0p665v_125c temp=-40)
     - 0.1707 (ss_0p665v_125c temp=-40)
     - +6e-06
     - make wireload on 4d73759
   * - ``div_range``
     - ≤ 0
     - 0 (tt_0p70v_25c temp=-40)
     - 0 (tt_0p70v_25c temp=-40)
     - +0
     - make wireload on d47959c
   * - ``duty_cycle``
     - ≤ 2 %
     - 0.4725 (ss_0p665v_125c temp=125)
     - 0.5021 (ff_0p735v_m40c temp=-40)
     - +0.0296
     - make wireload on d47959c
   * - ``landing``
     - ≤ 0.5
     - 0.3975 (ss_0p665v_125c temp=125)
     - 0.4003 (ss_0p665v_125c temp=125)
     - +0.00282
     - make wireload on d47959c
   * - ``vreg_pm``
     - ≥ 45 deg
     - 70.54 (tt_0p70v_25c)
     - 70.52 (tt_0p70v_25c)
     - -0.0125
     - make wireload on d47959c
   * - ``vreg_psrr``
     - ≥ 40 dB
     - 41.77 (ss_0p665v_125c)
     - 41.77 (ss_0p665v_125c)
     - +0
     - make wireload on d47959c
   * - ``gear_pm``
     - ≥ 55 deg
     - 56.4 (ss_0p665v_125c)
     - 56.42 (ss_0p665v_125c)
     - +0.0135
     - make wireload on bf867b8
   * - ``gear_r_low``
     - ≥ 0.48
     - 0.5267 (ff_0p735v_m40c)
     - 0.5267 (ff_0p735v_m40c)
     - +0
     - make wireload on d47959c
   * - ``gear_r_high``
     - ≤ 0.58
     - 0.543 (ss_0p665v_125c)
     - 0.543 (ss_0p665v_125c)
     - +0
     - make wireload on d47959c
   * - ``gear_leak``
     - ≤ 5 nA
     - 0.7855 (ff_0p735v_m40c)
     - 0.7855 (ff_0p735v_m40c)
     - +0
     - make wireload on d47959c
   * - ``gear_step``
     - ≤ 1000 uV
     - 48 (ff_0p735v_m40c)
     - 48.1 (ff_0p735v_m40c)
     - +0.1
     - make wireload on d47959c
   * - ``trim_crossing``
     - ≤ 0
     - 0 (tt_0p70v_25c)
     - 0 (tt_0p70v_25c)
     - +0
     - make wireload on bf867b8
