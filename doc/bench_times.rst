.. list-table:: CPU and wall time of each bench run (CI run 7, bash .ci/run on 1dbc9f2)
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Wall (s)
   * - div
     - ff_0p735v_m40c at -40
     - 335
     - 329
   * - div
     - ff_0p735v_m40c at 125
     - 227
     - 259
   * - div
     - ss_0p665v_125c at -40
     - 250
     - 322
   * - div
     - ss_0p665v_125c at 125
     - 235
     - 276
   * - div
     - tt_0p70v_25c at -40
     - 254
     - 315
   * - div
     - tt_0p70v_25c at 125
     - 227
     - 289
   * - logic
     - tt_0p70v_25c
     - 216
     - 397
   * - loop
     - ff_0p735v_m40c
     - 3052
     - 2199
   * - loop
     - ss_0p665v_125c
     - 2831
     - 2137
   * - loop
     - tt_0p70v_25c
     - 2674
     - 2080
   * - lpf
     - ff_0p735v_m40c
     - 3
     - 2
   * - lpf
     - ss_0p665v_125c
     - 2
     - 2
   * - lpf
     - tt_0p70v_25c
     - 3
     - 2
   * - model
     - ff_0p735v_m40c
     - 1715
     - 1602
   * - model
     - ss_0p665v_125c
     - 1272
     - 1186
   * - model
     - tt_0p70v_25c
     - 1648
     - 1529
   * - osc
     - ff_0p735v_m40c at -40
     - 426
     - 458
   * - osc
     - ff_0p735v_m40c at 125
     - 274
     - 269
   * - osc
     - ss_0p665v_125c at -40
     - 402
     - 488
   * - osc
     - ss_0p665v_125c at 125
     - 282
     - 294
   * - osc
     - tt_0p70v_25c at -40
     - 397
     - 447
   * - osc
     - tt_0p70v_25c at 125
     - 270
     - 272
   * - power
     - tt_0p70v_25c
     - 518
     - 880
   * - preset
     - ff_0p735v_m40c at -40
     - 84
     - 135
   * - preset
     - ff_0p735v_m40c at 125
     - 25
     - 36
   * - preset
     - ss_0p665v_125c at -40
     - 77
     - 129
   * - preset
     - ss_0p665v_125c at 125
     - 24
     - 43
   * - preset
     - tt_0p70v_25c at -40
     - 96
     - 164
   * - preset
     - tt_0p70v_25c at 125
     - 27
     - 46
   * - vreg
     - ff_0p735v_m40c
     - 284
     - 302
   * - vreg
     - ss_0p665v_125c
     - 151
     - 184
   * - vreg
     - tt_0p70v_25c
     - 244
     - 331
