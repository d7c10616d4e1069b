.. list-table:: CPU and wall time of each bench run (CI run 14, bash .ci/run on a clean clone of 1e80b8f, empty HOME and an empty Python environment)
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Wall (s)
   * - div
     - ff_0p735v_m40c at -40
     - 260
     - 419
   * - div
     - ff_0p735v_m40c at 125
     - 170
     - 319
   * - div
     - ss_0p665v_125c at -40
     - 220
     - 438
   * - div
     - ss_0p665v_125c at 125
     - 185
     - 343
   * - div
     - tt_0p70v_25c at -40
     - 221
     - 412
   * - div
     - tt_0p70v_25c at 125
     - 190
     - 333
   * - flow
     - tt_0p70v_25c
     - 3352
     - 1198
   * - logic
     - tt_0p70v_25c
     - 122
     - 123
   * - loop
     - ff_0p735v_m40c
     - 2235
     - 1182
   * - loop
     - ss_0p665v_125c
     - 1991
     - 1084
   * - loop
     - tt_0p70v_25c
     - 1985
     - 1074
   * - lpf
     - ff_0p735v_m40c
     - 2
     - 2
   * - lpf
     - ss_0p665v_125c
     - 2
     - 2
   * - lpf
     - tt_0p70v_25c
     - 2
     - 2
   * - mismatch
     - tt_0p70v_25c
     - 1339
     - 2054
   * - model
     - ff_0p735v_m40c
     - 1515
     - 2259
   * - model
     - ss_0p665v_125c
     - 1191
     - 1948
   * - model
     - tt_0p70v_25c
     - 1508
     - 2361
   * - model_loop
     - ff_0p735v_m40c
     - 256
     - 193
   * - model_loop
     - ss_0p665v_125c
     - 137
     - 104
   * - model_loop
     - tt_0p70v_25c
     - 240
     - 190
   * - osc
     - ff_0p735v_m40c at -40
     - 323
     - 238
   * - osc
     - ff_0p735v_m40c at 125
     - 219
     - 155
   * - osc
     - ss_0p665v_125c at -40
     - 307
     - 244
   * - osc
     - ss_0p665v_125c at 125
     - 223
     - 173
   * - osc
     - tt_0p70v_25c at -40
     - 298
     - 230
   * - osc
     - tt_0p70v_25c at 125
     - 210
     - 163
   * - power
     - tt_0p70v_25c
     - 490
     - 1433
   * - preset
     - ff_0p735v_m40c at -40
     - 74
     - 166
   * - preset
     - ff_0p735v_m40c at 125
     - 24
     - 36
   * - preset
     - ss_0p665v_125c at -40
     - 65
     - 102
   * - preset
     - ss_0p665v_125c at 125
     - 24
     - 36
   * - preset
     - tt_0p70v_25c at -40
     - 71
     - 117
   * - preset
     - tt_0p70v_25c at 125
     - 19
     - 36
   * - vreg
     - ff_0p735v_m40c
     - 206
     - 256
   * - vreg
     - ss_0p665v_125c
     - 114
     - 215
   * - vreg
     - tt_0p70v_25c
     - 180
     - 309
