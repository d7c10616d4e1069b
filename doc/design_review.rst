Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete
cases through it by hand. A second review of the plan added five cases (R2-1 to R2-5).
Each row gives the failing case, its severity, the fix, and the test or run that covers
it. "Not built yet" means that the part which carries the fix does not exist in the
project yet; such rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The pump settles where UP and DN charge balance, not where ``sense_ff`` switches;
       mismatch and flop offset leave 3 to 9 ps, and at an integer channel ``early``
       holds one sign, so lock by run length, bandwidth steps and LMS all fail.
     - blocks lock; spur rows
     - 5-bit skew trim on ``sense_ff``'s clock driven by an offset loop; lock from count
       windows only; pump sources of 16 repeated instances.
     - Skew trim and 16-instance pump built (``cp`` bench). Offset loop, lock detector
       and the ``mismatch`` bench not built yet.
   * - DR-2
     - At N = 20.00390625 the residue ramp lies inside the loop bandwidth, so a +5 % gain
       error drives sign-sign LMS the wrong way to a rail.
     - fails ``spur``
     - High-pass regressor ``sign(h − lowpass(h))``.
     - Not built yet (LMS).
   * - DR-3
     - With NFRAC = 0 LMS integrates ``early`` alone and walks to a rail, setting a false
       ``cal_fail``.
     - false fault flag
     - LMS and its timer frozen while NFRAC = 0.
     - Not built yet (LMS). The modulator holds the code at 16 with NFRAC = 0
       (``tests/test_dsm.py``).
   * - DR-4
     - A preset of ``vc`` alone leaves C1 charging through R for 200 to 288 ns, so band
       search reads the ring slow and relock misses 2 µs.
     - blocks cold start at slow
     - Second preset gate onto C1's top plate from a divider of at most 150 ohm.
     - Built: ``preset`` bench, both nodes within 1 mV of mid-window in 117 ns at
       worst. Band-search wait and model relock not built yet.
   * - DR-5
     - A channel change reused band and gain: from N = 16 to 24 the lock point leaves the
       window and g is 50 % off.
     - blocks lock on large moves
     - g rescaled by N_old/N_new; band search when N moves by more than 2.5 %.
     - Not built yet (sequencer).
   * - DR-6
     - Bandwidth steps clip at the ends of the DTC code, and a count toward an unnulled
       offset never ends.
     - fails ``bandwidth`` or hangs
     - Code biased by 16, ±16 LSB steps, 286 ps full scale at the fast corner, time-outs.
     - Bias of 16 built (``tests/test_dsm.py``); full scale 357 ps at the fast corner
       (``dtc`` bench). Calibration not built yet.
   * - DR-7
     - A whole transistor loop costs milliseconds a picosecond step, hours a corner.
     - CI cannot run lock rows
     - Two-run form at every corner in CI: settling run with ring and divider
       behavioural, ten cycles all on transistors.
     - Built: ``loop`` bench.
   * - DR-8
     - Noise and ripple budgets taken at 25 °C with nominal R miss at the slow corner.
     - degrades margin
     - R = 500 ohm, Icp = 40 µA, C1 = 400 pF, C2 = 16 pF; regulator noise and rejection
       targets at 125 °C.
     - Filter values built (``lpf``). Regulator noise and rejection not measured yet;
       model not built yet.
   * - DR-9
     - An S- or step-shaped DTC INL gives a spur above −32 dBc at 6 GHz.
     - fails ``spur``
     - INL fundamental over one 6 GHz period at most 0.5 ps.
     - ``dtc`` bench prints ``inl_fund_ps`` (0.14 to 0.23 ps). Spur row not built yet.
   * - R2-1
     - The high-pass regressor keeps one sign for about 230 of 256 cycles on a slow
       residue ramp, so a constant phase offset at ``early`` moves g: 1 ps of offset
       becomes about 13 ps of gain error.
     - fails ``spur``
     - Equal numbers of LMS updates with each regressor sign; spur cases with 2 ps of
       offset drift after the null, and with NFRAC = 16.
     - Not built yet (LMS); rule in the logic description, case listed in
       ``signoff/pending``.
   * - R2-2
     - ``early`` changes one flop delay after the ``div_clk`` edge that the logic samples
       it on, so LMS can pair it with the wrong cycle.
     - fails ``spur`` at a corner
     - Capture ``early`` half a cycle after ``div_clk`` and pair it with the residue of the
       edge it judged; constrain the input with ``sense_ff``'s measured delay.
     - Not built yet (LMS); rule in the logic description, listed.
   * - R2-3
     - Steps of 2 % from N = 16 to 24 never trigger a band search, and ``vc`` leaves the
       window.
     - blocks relock
     - Compare N with the N of the last band search.
     - Not built yet (sequencer); rule in the logic description, listed.
   * - R2-4
     - The ring phase-noise formula with ``4 q_max² Δf²`` reads 13 dB high.
     - fails ``rj_trim``
     - ``S Γrms² / (2 q_max² (2πΔf)²)`` for one-sided densities, tested against a
       simulated random walk.
     - Not built yet (model); formula in the model description, listed.
   * - R2-5
     - At an integer channel the transistor lock runs never exercise the fractional
       path, so a ratio taken one cycle away from its DTC code passes.
     - fails ``spur``
     - Both lock runs at fractional channels with the modulator and DTC active.
     - Built: the settling run at N = 20.00390625 counts every cycle's ring edges; the
       ten-cycle run at N = 20.5 checks each cycle's count against the ratio written two
       edges before and the phase error against its first value.
