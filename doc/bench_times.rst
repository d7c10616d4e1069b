.. list-table:: CPU and wall time of each bench run (CI run 9, bash .ci/run on 7f5636d)
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Wall (s)
   * - div
     - ff_0p735v_m40c at -40
     - 197
     - 177
   * - div
     - ff_0p735v_m40c at 125
     - 130
     - 142
   * - div
     - ss_0p665v_125c at -40
     - 158
     - 202
   * - div
     - ss_0p665v_125c at 125
     - 134
     - 143
   * - div
     - tt_0p70v_25c at -40
     - 167
     - 199
   * - div
     - tt_0p70v_25c at 125
     - 139
     - 154
   * - logic
     - tt_0p70v_25c
     - 110
     - 120
   * - loop
     - ff_0p735v_m40c
     - 1975
     - 1019
   * - loop
     - ss_0p665v_125c
     - 1747
     - 938
   * - loop
     - tt_0p70v_25c
     - 1683
     - 903
   * - lpf
     - ff_0p735v_m40c
     - 2
     - 2
   * - lpf
     - ss_0p665v_125c
     - 2
     - 1
   * - lpf
     - tt_0p70v_25c
     - 2
     - 4
   * - model
     - ff_0p735v_m40c
     - 1156
     - 1451
   * - model
     - ss_0p665v_125c
     - 920
     - 1476
   * - model
     - tt_0p70v_25c
     - 1167
     - 1609
   * - osc
     - ff_0p735v_m40c at -40
     - 353
     - 277
   * - osc
     - ff_0p735v_m40c at 125
     - 248
     - 186
   * - osc
     - ss_0p665v_125c at -40
     - 327
     - 272
   * - osc
     - ss_0p665v_125c at 125
     - 250
     - 204
   * - osc
     - tt_0p70v_25c at -40
     - 333
     - 277
   * - osc
     - tt_0p70v_25c at 125
     - 245
     - 185
   * - power
     - tt_0p70v_25c
     - 399
     - 1167
   * - preset
     - ff_0p735v_m40c at -40
     - 64
     - 119
   * - preset
     - ff_0p735v_m40c at 125
     - 19
     - 31
   * - preset
     - ss_0p665v_125c at -40
     - 67
     - 245
   * - preset
     - ss_0p665v_125c at 125
     - 21
     - 56
   * - preset
     - tt_0p70v_25c at -40
     - 74
     - 295
   * - preset
     - tt_0p70v_25c at 125
     - 26
     - 99
   * - vreg
     - ff_0p735v_m40c
     - 171
     - 177
   * - vreg
     - ss_0p665v_125c
     - 93
     - 113
   * - vreg
     - tt_0p70v_25c
     - 152
     - 193
