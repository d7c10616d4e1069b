.. list-table:: CPU and wall time of each bench run (CI run 6, bash .ci/run on 80e6d79)
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Wall (s)
   * - div
     - ff_0p735v_m40c at -40
     - 408
     - 446
   * - div
     - ff_0p735v_m40c at 125
     - 343
     - 407
   * - div
     - ss_0p665v_125c at -40
     - 356
     - 469
   * - div
     - ss_0p665v_125c at 125
     - 327
     - 437
   * - div
     - tt_0p70v_25c at -40
     - 390
     - 463
   * - div
     - tt_0p70v_25c at 125
     - 309
     - 401
   * - logic
     - tt_0p70v_25c
     - 194
     - 331
   * - loop
     - ff_0p735v_m40c
     - 3628
     - 2487
   * - loop
     - ss_0p665v_125c
     - 3290
     - 2417
   * - loop
     - tt_0p70v_25c
     - 3169
     - 2298
   * - lpf
     - ff_0p735v_m40c
     - 3
     - 3
   * - lpf
     - ss_0p665v_125c
     - 3
     - 3
   * - lpf
     - tt_0p70v_25c
     - 3
     - 3
   * - model
     - ff_0p735v_m40c
     - 1647
     - 1478
   * - model
     - ss_0p665v_125c
     - 1234
     - 1107
   * - model
     - tt_0p70v_25c
     - 1627
     - 1465
   * - osc
     - ff_0p735v_m40c at -40
     - 555
     - 603
   * - osc
     - ff_0p735v_m40c at 125
     - 404
     - 419
   * - osc
     - ss_0p665v_125c at -40
     - 511
     - 578
   * - osc
     - ss_0p665v_125c at 125
     - 390
     - 412
   * - osc
     - tt_0p70v_25c at -40
     - 527
     - 572
   * - osc
     - tt_0p70v_25c at 125
     - 389
     - 403
   * - power
     - tt_0p70v_25c
     - 484
     - 779
   * - preset
     - ff_0p735v_m40c at -40
     - 84
     - 139
   * - preset
     - ff_0p735v_m40c at 125
     - 25
     - 38
   * - preset
     - ss_0p665v_125c at -40
     - 72
     - 110
   * - preset
     - ss_0p665v_125c at 125
     - 24
     - 34
   * - preset
     - tt_0p70v_25c at -40
     - 83
     - 138
   * - preset
     - tt_0p70v_25c at 125
     - 24
     - 39
   * - vreg
     - ff_0p735v_m40c
     - 329
     - 357
   * - vreg
     - ss_0p665v_125c
     - 152
     - 192
   * - vreg
     - tt_0p70v_25c
     - 282
     - 366
