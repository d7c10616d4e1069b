.. list-table:: CPU and wall time of each bench run (CI run 4, bash .ci/run on aad350b)
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Wall (s)
   * - div
     - ff_0p735v_m40c at -40
     - 243
     - 285
   * - div
     - ff_0p735v_m40c at 125
     - 178
     - 215
   * - div
     - ss_0p665v_125c at -40
     - 203
     - 259
   * - div
     - ss_0p665v_125c at 125
     - 170
     - 213
   * - div
     - tt_0p70v_25c at -40
     - 242
     - 278
   * - div
     - tt_0p70v_25c at 125
     - 186
     - 224
   * - logic
     - tt_0p70v_25c
     - 125
     - 175
   * - loop
     - ff_0p735v_m40c
     - 3044
     - 2316
   * - loop
     - ss_0p665v_125c
     - 2821
     - 1872
   * - loop
     - tt_0p70v_25c
     - 2494
     - 2089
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
   * - model
     - ff_0p735v_m40c
     - 1047
     - 1117
   * - model
     - ss_0p665v_125c
     - 766
     - 794
   * - model
     - tt_0p70v_25c
     - 1091
     - 1113
   * - osc
     - ff_0p735v_m40c at -40
     - 483
     - 469
   * - osc
     - ff_0p735v_m40c at 125
     - 234
     - 223
   * - osc
     - ss_0p665v_125c at -40
     - 437
     - 443
   * - osc
     - ss_0p665v_125c at 125
     - 241
     - 257
   * - osc
     - tt_0p70v_25c at -40
     - 442
     - 440
   * - osc
     - tt_0p70v_25c at 125
     - 235
     - 225
   * - power
     - tt_0p70v_25c
     - 300
     - 411
   * - preset
     - ff_0p735v_m40c at -40
     - 91
     - 144
   * - preset
     - ff_0p735v_m40c at 125
     - 16
     - 22
   * - preset
     - ss_0p665v_125c at -40
     - 71
     - 103
   * - preset
     - ss_0p665v_125c at 125
     - 15
     - 23
   * - preset
     - tt_0p70v_25c at -40
     - 79
     - 122
   * - preset
     - tt_0p70v_25c at 125
     - 16
     - 25
   * - vreg
     - ff_0p735v_m40c
     - 163
     - 154
   * - vreg
     - ss_0p665v_125c
     - 67
     - 90
   * - vreg
     - tt_0p70v_25c
     - 110
     - 160
