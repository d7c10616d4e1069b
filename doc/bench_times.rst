.. list-table:: CPU and wall time of each bench run (CI run 12, bash .ci/run on a clean clone of 4d73759)
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
     - Wall (s)
   * - div
     - ff_0p735v_m40c at -40
     - 222
     - 220
   * - div
     - ff_0p735v_m40c at 125
     - 147
     - 162
   * - div
     - ss_0p665v_125c at -40
     - 171
     - 223
   * - div
     - ss_0p665v_125c at 125
     - 147
     - 184
   * - div
     - tt_0p70v_25c at -40
     - 169
     - 213
   * - div
     - tt_0p70v_25c at 125
     - 147
     - 182
   * - logic
     - tt_0p70v_25c
     - 106
     - 107
   * - loop
     - ff_0p735v_m40c
     - 1822
     - 952
   * - loop
     - ss_0p665v_125c
     - 1675
     - 885
   * - loop
     - tt_0p70v_25c
     - 1560
     - 830
   * - lpf
     - ff_0p735v_m40c
     - 2
     - 2
   * - lpf
     - ss_0p665v_125c
     - 2
     - 3
   * - lpf
     - tt_0p70v_25c
     - 2
     - 2
   * - mismatch
     - tt_0p70v_25c
     - 1165
     - 1514
   * - model
     - ff_0p735v_m40c
     - 1285
     - 1583
   * - model
     - ss_0p665v_125c
     - 1015
     - 1511
   * - model
     - tt_0p70v_25c
     - 1270
     - 1680
   * - osc
     - ff_0p735v_m40c at -40
     - 273
     - 207
   * - osc
     - ff_0p735v_m40c at 125
     - 181
     - 136
   * - osc
     - ss_0p665v_125c at -40
     - 252
     - 204
   * - osc
     - ss_0p665v_125c at 125
     - 183
     - 146
   * - osc
     - tt_0p70v_25c at -40
     - 260
     - 204
   * - osc
     - tt_0p70v_25c at 125
     - 174
     - 137
   * - power
     - tt_0p70v_25c
     - 402
     - 1155
   * - preset
     - ff_0p735v_m40c at -40
     - 64
     - 96
   * - preset
     - ff_0p735v_m40c at 125
     - 20
     - 26
   * - preset
     - ss_0p665v_125c at -40
     - 60
     - 89
   * - preset
     - ss_0p665v_125c at 125
     - 24
     - 36
   * - preset
     - tt_0p70v_25c at -40
     - 66
     - 103
   * - preset
     - tt_0p70v_25c at 125
     - 22
     - 33
   * - vreg
     - ff_0p735v_m40c
     - 186
     - 210
   * - vreg
     - ss_0p665v_125c
     - 105
     - 146
   * - vreg
     - tt_0p70v_25c
     - 161
     - 206
