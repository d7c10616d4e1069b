Noise in both trim modes
~~~~~~~~~~~~~~~~~~~~~~~~

A part is shipped with the register defaults, which ``make trim-table`` derived at
typical in every band (code 4 in all sixteen, the run on c586ec1 recorded in
``runs/trim_table.txt``), so at reset the trim mode and the fallback mode hold the same
code.

Each noise row is given below in three columns: fallback (code 4 in every band), the
shipped table, and the table that ``make trim-table`` derived at the same corner. The
last column comes from ``make corner-table TABLE_CORNER=...``, which takes the codes of
the last complete trim-table run of that corner and runs the ``model`` bench with them
in ``MODEL_TRIM_TABLE`` (record in ``runs/corner_table.txt``). The bench prints the table
it used in a ``note:`` line. The first two columns are CI run 13 (``bash .ci/run`` on a
clean clone of c9c6be1), where both modes hold code 4. The derived-table runs give the
fallback figures of CI run 13 to the printed digit, so only their trim-mode figures are
listed.

The derived tables are those of the mid-window trim-table runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Derived table, band 0 first
     - Trim-table run
     - Bands used by the channels
   * - tt_0p70v_25c
     - 4 in every band (the register defaults)
     - c586ec1, all bands
     - 1, 5, 12
   * - ss_0p665v_125c
     - 7 6 6 6 6 6 6 6 6 6 6 7 7 7 7 7
     - 7e38c12, all bands
     - 0 (code 7), 3 (code 6)
   * - ff_0p735v_m40c
     - 5 in bands 0, 5, 8, 12, 13 and 15, the others not derived
     - 4fe95da, six bands
     - 13 (code 5), 15 (code 5)

The ring's schematic has not changed since those runs. The benches have (among other
changes, wire loads on the ring's outputs in the ISF decks), but the control windows of
CI run 13 equal those of the trim-table runs. If both used bands of a corner share one
slope of c0 against ``vc``, the node c0 that CI run 13 measured at the lock points
differs from the mid-window figures of the trim-table runs by at most 0.0011 at codes 0,
4 and 7, against 0.014 to 0.017 a code step, so the codes hold. The trim-table runs were
not repeated. At typical the derived table is the register table, and its run through
``make corner-table`` gave every figure of CI run 13 to the printed digit.

Random jitter is integrated from 10 kHz to 100 MHz. Phase noise is the closed loop's at
N = 16.0, the channel of the worst random jitter at every corner, read from the bench's
phase-noise table. All figures are model estimates from simulated ISF sensitivities and
device noise.

.. list-table:: Typical, tt_0p70v_25c (derived table: make corner-table on 4adcde0)
   :header-rows: 1

   * - Figure
     - Fallback (code 4)
     - Shipped table
     - Derived at typical
   * - random jitter (ps rms)
     - 2.748
     - 2.748
     - 2.748
   * - of which ring stage devices (ps rms)
     - 0.754
     - 0.754
     - 0.754
   * - the same with the DTC's edge noise at code 255 (bound, ps rms)
     - 2.761
     - 2.761
     - 2.761
   * - trimmed over fallback 1/f³ corner (``f3_ratio``)
     - 1 by definition
     - 1.000
     - 1.000
   * - Leeson fit: noise factor, flicker corner
     - 19.22, 28.1 kHz
     - 19.22, 28.1 kHz
     - 19.22, 28.1 kHz
   * - phase noise at 10 kHz, 100 kHz, 1 MHz, 10 MHz, 100 MHz (dBc/Hz)
     - −116.0, −111.5, −96.0, −101.7, −129.1
     - the same
     - the same

.. list-table:: Slow corner, ss_0p665v_125c (derived table: make corner-table on bbbf7c7)
   :header-rows: 1

   * - Figure
     - Fallback (code 4)
     - Shipped table
     - Derived at the slow corner
   * - random jitter (ps rms)
     - 3.175
     - 3.175
     - 3.172
   * - of which ring stage devices (ps rms)
     - 1.139
     - 1.139
     - 1.130
   * - the same with the DTC's edge noise at code 255 (bound, ps rms)
     - 3.237
     - 3.237
     - 3.234
   * - trimmed over fallback 1/f³ corner (``f3_ratio``)
     - 1 by definition
     - 1.000
     - 1.007
   * - Leeson fit: noise factor, flicker corner
     - 15.51, 16.5 kHz
     - 15.51, 16.5 kHz
     - 15.34, 16.6 kHz
   * - phase noise at 10 kHz, 100 kHz, 1 MHz, 10 MHz, 100 MHz (dBc/Hz)
     - −112.7, −107.9, −94.8, −100.1, −128.6
     - the same
     - −112.7, −107.9, −94.9, −100.1, −128.6

.. list-table:: Fast corner, ff_0p735v_m40c (derived table: make corner-table on 7dd39de)
   :header-rows: 1

   * - Figure
     - Fallback (code 4)
     - Shipped table
     - Derived at the fast corner
   * - random jitter (ps rms)
     - 2.920
     - 2.920
     - 2.919
   * - of which ring stage devices (ps rms)
     - 0.748
     - 0.748
     - 0.745
   * - the same with the DTC's edge noise at code 255 (bound, ps rms)
     - 2.922
     - 2.922
     - 2.921
   * - trimmed over fallback 1/f³ corner (``f3_ratio``)
     - 1 by definition
     - 1.000
     - 0.994
   * - Leeson fit: noise factor, flicker corner
     - 26.36, 18.3 kHz
     - 26.36, 18.3 kHz
     - 26.21, 18.0 kHz
   * - phase noise at 10 kHz, 100 kHz, 1 MHz, 10 MHz, 100 MHz (dBc/Hz)
     - −118.9, −114.2, −96.8, −101.6, −128.0
     - the same
     - the same

The derived tables move the random jitter by at most 0.003 ps and ``f3_ratio`` by less
than 1 %, because each device's flicker acts through that device's own ISF, whose c0 the
trim does not cancel. A derived table holds the least-\|c0\| code at mid-window, not at
the lock point. At the slow corner band 3 (locked at 0.3435 V) reaches c0 of −0.0008 at
code 6 against −0.0293 at code 4, while band 0 (locked at 0.353 to 0.386 V) lands at
+0.0161 at code 7, past its least \|c0\| at code 6 (+0.0022). At the fast corner band 15
is locked 32 mV below mid-window, where c0 is already +0.033 at code 4 and least at
code 2, so code 5 moves its node c0 away from zero. In the fast corner's derived run,
one bias point of band 13's ``.noise`` deck at code 5 found its operating point only
with ``rshunt=1e9`` on every node, so that deck's figures carry the shunt.
