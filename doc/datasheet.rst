Datasheet
=========

iliring-fracn-synth makes the 4.0 to 6.0 GHz half-rate transmit clock of a serial-link
PHY from a 250 MHz reference, on ASAP7 at 0.7 V ± 5 % from −40 to 125 °C. It is a
type-II, third-order charge-pump PLL whose oscillator is a three-stage inverter ring on a
rail regulated from the loop-filter voltage. A first-order modulator dithers the divider
between two integer ratios, and a reference DTC delays each reference edge by the
modulator residue.

This is a first cut. Every block is a transistor schematic with an estimated wire load
of 0.15 fF on each local net; nothing is drawn. Figures below are from the schematic
(transistors) unless marked otherwise, and each names the run that made it. Runs named
``make sim BENCH=b CORNER=c`` go through ``signoff sim`` at that corner; signoff runs
the ``at`` temperatures of a row as well. Flicker noise would use the BSIM-CMG defaults,
since the ASAP7 model cards carry no noise parameters; no noise figure is given yet.

Operation
---------

After reset the sequencer (not built yet) presets ``vc`` and the filter capacitor C1 to
mid-window through the preset cell, picks a band by binary search, closes the loop and
runs the calibrations. In this release the loop is closed by the bench: the band search
is run as the sequencer would, the DTC gain is set from the measured DTC slope, and the
pump current code is 7 (40 µA).

The divider ratio is ``16 + ratio[3:0]``. A ratio written after ``div_clk`` edge k sets
the cycle from edge k + 1 to edge k + 2. The DTC code written at edge k delays reference
edge k + 1; the DTC latches its code while its input is high, so a code that arrives
just after the DTC's own output edge waits for the low phase. ``dtc_code = 16 + (g × h) >> 18``, where h is the 16-bit residue and g the
DTC gain in quarter LSBs per oscillator period.

Ports
-----

The analog macro's cells and ports are listed in ``doc/cells.rst``. The logic ports of
the modulator are:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``div_clk``
     - in
     - divider clock, rising edge
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``enable``
     - in
     - low holds the integer pair (``nint``, code 16)
   * - ``nint[4:0]``, ``nfrac[15:0]``
     - in
     - channel, N = nint + nfrac / 65536, static while enabled
   * - ``gain[9:0]``
     - in
     - DTC gain g
   * - ``ratio[3:0]``, ``dtc_code[7:0]``
     - out
     - divider program bits and DTC code, settled one register delay after ``div_clk``

Figures
-------

Block figures, from each block's own bench (schematic, transistors). The ``cp``,
``preset`` and ``div`` figures were made by ``make sim BENCH=b CORNER=c`` on the cells as
committed; the ``dtc`` figures after the code latch was added (the slow corner has not
been rerun since).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - Target
   * - ``cp``
     - control window (V)
     - 0.19 to 0.53
     - 0.21 to 0.465
     - 0.175 to 0.59
     - ≥ 150 mV wide at slow
   * - ``cp``
     - UP / DN at mid-window, code 7 (µA)
     - 42.7 / 42.2
     - 38.3 / 37.4
     - 46.4 / 45.9
     - 40
   * - ``cp``
     - pfd reset pulse (ps)
     - 30.1 to 31.0
     - 40.3 to 41.3
     - 23.5 to 24.4
     - 25 to 40 (missed)
   * - ``cp``
     - sense_ff skew step (ps)
     - 0.68
     - 0.89
     - 0.52
     - 0.5 (missed)
   * - ``preset``
     - settling of vc and C1 to 1 mV, worst (ns)
     - 74.0
     - 109.6
     - 46.5
     - ≤ 200
   * - ``preset``
     - leakage into vc and C1 with en low (nA)
     - 2.69
     - 2.29
     - 3.66
     -
   * - ``div``
     - wrong cycles over ratios 16 to 25, at 6.6 GHz
     - 0
     - 0
     - 0
     - 0
   * - ``div``
     - ratio latency (cycles)
     - 2
     - 2
     - 2
     - exact
   * - ``div``
     - outbuf 20 to 80 % rise / fall into 10 fF (ps)
     - 10.9 / 11.4
     - 16.3 / 15.8
     - 7.9 / 8.5
     - ≤ 25
   * - ``dtc``
     - full scale (ps)
     - 680.7
     - not rerun
     - 357.0
     - ≥ 286 at fast
   * - ``dtc``
     - LSB (ps)
     - 2.67
     - not rerun
     - 1.40
     -
   * - ``dtc``
     - peak INL (ps)
     - 3.27
     - not rerun
     - 2.15
     - ±0.6 (missed)
   * - ``dtc``
     - INL fundamental over one 6 GHz period (ps)
     - 0.133
     - not rerun
     - 0.253
     - ≤ 0.5

Specification rows, from ``signoff run signoff/fracn.toml``. "CI run 2" is ``bash .ci/run``
on commit de66c60 (CI run 1 on dd17a52 gave the same figures); "sim" is ``make sim
BENCH=osc CORNER=tt_0p70v_25c`` before the oscillator decks got their ``rshunt``,
``chgtol`` and ``reltol`` options (in CI run 2 the 125 °C run stopped on a benign
operating-point warning, since tolerated).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Run
   * - range_low
     - ≤ 4.0 GHz
     - 0.39 / 0.99; 0.39 / 0.54; 0.31 / 1.68 GHz
     - tt, ss, ff at −40 / 125 °C
     - CI run 2 (tt 125 °C: sim)
   * - range_high
     - ≥ 6.0 GHz
     - 11.8 / 9.42; 8.01 / 6.27; 17.1 / 13.8 GHz
     - tt, ss, ff at −40 / 125 °C
     - CI run 2 (tt 125 °C: sim)
   * - band_overlap
     - ≥ 20 %
     - 98.7 % or more
     - every corner and end
     - CI run 2, sim
   * - power
     - ≤ 30 mW
     - 2.43 mW at 6.0 GHz
     - tt
     - CI run 2
   * - lock_typical
     - 1
     - 1
     - tt
     - CI run 2
   * - lock_residual
     - ≤ 25 ps
     - 2.39 ps
     - tt (ss, ff pending)
     - CI run 2
   * - lock_corners
     - 1
     - no figure
     - ss, ff (pending)
     - CI run 2

Closed loop
-----------

The ``loop`` bench sets the presets from block runs at its own corner (preset value,
band search, oscillator fit in the chosen band, DTC slope, divider delay), then makes two
runs, as the specification allows where a whole transistor loop would take longer than
30 minutes a corner:

* The settling run holds the ring and the divider behavioural: an XSPICE ``d_osc`` whose
  frequency follows ``vdd_ring`` by the table measured on the transistor oscillator in the
  chosen band, a load on ``vdd_ring`` that draws the measured supply current, and the
  divider with the RTL modulator through ``d_cosim``. Every other block is transistors.
  It starts at N = 20.00390625 (first fractional spur at 977 kHz, inside the loop) from
  the preset state, the reference 100 ps early, and runs 1.4 µs.
* The ten-cycle run holds every block on transistors, the modulator RTL through
  ``d_cosim``, at N = 20.5, where the ratio alternates every cycle. A first run with the
  pump off times the feedback edges; the second moves the reference so that its edge
  arrives 20 ps early at the first judged feedback edge and lets the pump in 1 ns before.

``locked`` is 1 when, over the settling run's last 64 reference cycles, the mean
oscillator frequency is within 100 ppm of N·fref and the phase error stays within 25 ps
of its mean, every cycle of the settling run counts NINT or NINT + 1 ring edges, and the
ten-cycle run counts in every cycle the ratio written two edges before, keeps its phase
error within 25 ps of the first judged one, and gives the filter charge of the sign that
corrects a reference 20 ps early.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - preset value (V)
     - 0.4250
     - 0.4045
     - 0.4460
   * - band from the search; lock voltage of the fit (V)
     - 7; 0.4265
     - 0 (the fastest); 0.4155
     - 15 (the slowest); 0.4146
   * - DTC slope (ps a code); gain g
     - 2.675; 299
     - 4.981; 161
     - 1.405; 569
   * - settling run: initial error; residual; frequency error
     - 104.7 ps; 2.39 ps; 2.7 ppm
     - stopped at 37 ns (time step too small)
     - stopped at 5.6 ns (time step too small)
   * - settling run: cycles with a wrong ring count
     - 0
     - no figure
     - no figure
   * - ten-cycle run: wrong counts; first error; drift; pump charge
     - 0; 20.2 ps; 13.6 ps; +0.52 fC
     - 0; 20.1 ps; 170 ps; +0.42 fC
     - 0; 20.2 ps; 42.6 ps; +0.62 fC
   * - ``locked``
     - 1
     - no figure
     - no figure

All from CI run 2 (the same in CI run 1). In CI run 1 the settling run at typical took 2296 s of wall time and the whole
bench 3815 s of CPU.

One picosecond step of the whole transistor loop costs about 24 ms of CPU at typical
(``make lock-full CYCLES=4``, record in ``runs/lock_full.txt``), so a whole 1.5 µs lock
would take about 10 hours a corner. It has not been run to lock.

Limits of this release
----------------------

Every figure that is not met, every row whose bench is not built, and every cell and
fault not built yet stands in ``signoff/pending`` with its reason.
