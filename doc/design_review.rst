Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete
cases through it by hand. A second review of the plan added five cases (R2-1 to R2-5), and the review of the first
loop locked at typical added FL-1 to FL-8 and DR-10 to DR-13, and the review of the
calibrated loop added RV-1 to RV-8, and the review of the repaired loop added RV-9 to
RV-12. RV-13 to RV-15 were found after the release.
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
     - Skew trim and 16-instance pump (``cp`` bench). Offset null and count-window lock
       in ``fracn_logic``: logic bench cases with +6 ps at N = 16.0, −6 ps at
       N = 20.00390625 and 2 ps of drift after the null; model test of the offset's sign
       from a known UP/DN mismatch (``tests/test_model_plant.py``). ``mismatch`` bench at
       typical on a5b6c30: worst of ten seeds −40.62 dBc; the pump's UP/DN mismatch is
       19 % rms, and on five seeds a null ends on the skew trim's rail, which sets
       ``cal_fail`` (``mismatch-null-rail`` in ``signoff/pending``).
   * - DR-2
     - At N = 20.00390625 the residue ramp lies inside the loop bandwidth, so a +5 % gain
       error drives sign-sign LMS the wrong way to a rail.
     - fails ``spur``
     - High-pass regressor ``sign(h − lowpass(h))``.
     - Logic bench: LMS from +5 % at N = 20.00390625 and −5 % at 23.99609375; model
       test of LMS with and without the high-pass (``tests/test_model_spur_relock.py``);
       planted fault ``lms_no_highpass``.
   * - DR-3
     - With NFRAC = 0 LMS integrates ``early`` alone and walks to a rail, setting a false
       ``cal_fail``.
     - false fault flag
     - LMS and its timer frozen while NFRAC = 0.
     - Logic bench: N = 20.0 with LMS frozen, then 20.00390625 (the case shortens the
       10⁵ cycles by a larger LMS_MU, stated in the logic description).
   * - DR-4
     - A preset of ``vc`` alone leaves C1 charging through R for 200 to 288 ns, so band
       search reads the ring slow and relock misses 2 µs.
     - blocks cold start at slow
     - Second preset gate onto C1's top plate from a divider of at most 150 ohm.
     - ``preset`` bench at both temperature ends (rows ``preset_offset_low`` and
       ``_high``); model ``relock`` from both pump limits at every corner.
   * - DR-5
     - A channel change reused band and gain: from N = 16 to 24 the lock point leaves the
       window and g is 50 % off.
     - blocks lock on large moves
     - g rescaled by N_old/N_new; band search when N moves by more than 2.5 %.
     - Logic bench: hops 16 → 24 → 16 and a 1 % move.
   * - DR-6
     - Bandwidth steps clip at the ends of the DTC code, and a count toward an unnulled
       offset never ends.
     - fails ``bandwidth`` or hangs
     - Code biased by 16, ±16 LSB steps, 286 ps full scale at the fast corner, time-outs.
     - Logic bench: bandwidth calibration at N = 16.0, 16.0625 and 24.0, and toward an
       unnulled 30 ps offset (time-outs, ``cal_fail``); ``dtc`` bench full scale at every
       corner.
   * - DR-7
     - A whole transistor loop costs milliseconds a picosecond step, hours a corner.
     - CI cannot run lock rows
     - Two-run form at every corner in CI: settling run with ring and divider
       behavioural, ten cycles all on transistors.
     - ``loop`` bench at every corner; each bench prints ``cpu_s``; ``make lock-full``
       is the recorded whole-loop target.
   * - DR-8
     - Noise and ripple budgets taken at 25 °C with nominal R miss at the slow corner.
     - degrades margin
     - R = 500 ohm, Icp = 40 µA, C1 = 400 pF, C2 = 16 pF; regulator noise and rejection
       targets at 125 °C.
     - ``lpf`` values; ``vreg`` bench (rows ``vreg_pm``, ``vreg_psrr``) with output
       noise; model noise-by-source at every corner (``model`` bench).
   * - DR-9
     - An S- or step-shaped DTC INL gives a spur above −32 dBc at 6 GHz.
     - fails ``spur``
     - INL fundamental over one 6 GHz period at most 0.5 ps.
     - ``dtc`` bench: INL fundamental at every corner; model ``spur`` at the fractional
       channels, from the measured DTC transfer.
   * - R2-1
     - The high-pass regressor keeps one sign for about 230 of 256 cycles on a slow
       residue ramp, so a constant phase offset at ``early`` moves g: 1 ps of offset
       becomes about 13 ps of gain error.
     - fails ``spur``
     - Equal numbers of LMS updates with each regressor sign; spur cases with 2 ps of
       offset drift after the null, and with NFRAC = 16.
     - Balanced LMS in ``fracn_lms``; logic bench cases with 2 ps of offset drift and at
       NFRAC = 16.
   * - R2-2
     - ``early`` changes one flop delay after the ``div_clk`` edge that the logic samples
       it on, so LMS can pair it with the wrong cycle.
     - fails ``spur`` at a corner
     - Capture ``early`` half a cycle after ``div_clk`` and pair it with the residue of the
       edge it judged; constrain the input with ``sense_ff``'s measured delay.
     - ``early`` captured on the falling edge of ``div_clk`` and paired with its residue
       (``fracn_lms``); logic bench LMS cases. The flow's input constraint comes with the
       flow.
   * - R2-3
     - Steps of 2 % from N = 16 to 24 never trigger a band search, and ``vc`` leaves the
       window.
     - blocks relock
     - Compare N with the N of the last band search.
     - Logic bench: N from 16 to 24 in 2 % steps, then a relock.
   * - R2-4
     - The ring phase-noise formula with ``4 q_max² Δf²`` reads 13 dB high.
     - fails ``rj_trim``
     - ``S Γrms² / (2 q_max² (2πΔf)²)`` for one-sided densities, tested against a
       simulated random walk.
     - Model tests: the level against a seeded random walk, the 13 dB form, and the
       known case (``tests/test_model_noise.py``).
   * - R2-5
     - At an integer channel the transistor lock runs never exercise the fractional
       path, so a ratio taken one cycle away from its DTC code passes.
     - fails ``spur``
     - Both lock runs at fractional channels with the modulator and DTC active.
     - Built: the settling run at N = 20.00390625 counts every cycle's ring edges; the
       ten-cycle run at N = 20.5 checks each cycle's count against the ratio written two
       edges before and the phase error against its first value.
   * - FL-1
     - The band bank spans 1.7 times in 3.6 % steps under a fixed load, so band search ends
       on band 0 at the slow corner and band 15 at the fast one.
     - threatens ``range_high``
     - No fixed load, a binary bank of 19 to 152 fF, stage devices at 3.5 times the
       minimum length. Steps of 5 % and a bank of the node's own capacitance cannot
       both hold with 15 equal steps, so the steps are 5 % at the top of the slow
       window and up to 8.8 % at its bottom.
     - ``osc`` bench rows ``range_low``, ``range_high``, ``band_overlap`` and ``landing``
       at both temperature ends. The step figure stands in ``signoff/pending``. With
       every wire load doubled ``range_high`` falls from 8.364 to 8.349 GHz at the slow
       corner and 125 °C (``make wireload`` on d47959c, ``runs/wireload.txt``).
   * - FL-2
     - The restored clock reached 59 % duty cycle.
     - output timing
     - The figure was the bench's: each run started the coupling capacitor from a stopped
       ring. The decks start it at the restorer's trip point and measure at the
       serializer input through ``outbuf``.
     - ``osc`` bench row ``duty_cycle`` (trim codes 0, 4 and 7 at 4, 5 and 6 GHz).
   * - FL-3
     - The macro had no netlist.
     - deliverable missing
     - Hand-written ``spice/fracn_analog.spice``.
     - The ten-cycle run, the ``power`` bench and ``make lock-full``.
   * - FL-4
     - The regulator was in the loop path but unmeasured.
     - the model's loop and DJ rows rest on it
     - ``vreg`` bench under the ring's measured load, with Middlebrook injection for the
       loop gain; the model reads its tables.
     - ``vreg`` bench rows ``vreg_pm`` and ``vreg_psrr``; ``model`` bench.
   * - FL-5
     - The ten-cycle runs started off lock and drifted 170 and 43 ps.
     - ``lock_corners``
     - Lock voltage searched on the transistor macro itself; the error judged by its
       change from cycle to cycle.
     - ``loop`` bench ten-cycle run at every corner.
   * - FL-6
     - The settling runs ended on "Timestep too small" at the slow and fast corners.
     - ``lock_corners``, ``lock_residual``
     - The cause was the start of a ``dac_bridge`` ramp, which is no breakpoint; the
       divider edge now ends a second bridge's ramp (Design failures).
     - ``loop`` bench settling run at every corner.
   * - FL-7
     - A divider that stops above its range reads as a slow ring.
     - cold start and relock can run away
     - The divider is shown at 1.1 times the ring's highest frequency; it needed no change.
     - ``div`` bench row ``div_range`` at both temperature ends; logic bench case with a
       divider that stops above 5 GHz.
   * - FL-8
     - An ideal bias source hides the supply path through ``cgm_bias``.
     - ``dj`` reads low
     - The ``vreg`` and ``model`` benches bias the regulator from the real ``cgm_bias``.
       The ``osc`` bench still holds ``nbias`` with a source for its tuning runs, which
       carry no supply ripple.
     - ``vreg`` bench ``psrr_100k_db``; ``model`` bench ``dj_pp_ps``.
   * - DR-10
     - The step comparison inside the settling run would take the loop bench past its aim.
     - CI time
     - A step run of its own beside the settling run, started in lock; no kicks or noise
       runs in the loop bench; run lengths from the model's predicted settling.
     - ``loop`` bench ``step_mismatch_pct``; the README lists each bench's CPU and wall
       time.
   * - DR-11
     - A preset at a fixed share of VDD sat at +0.45 of the half-window at the slow corner.
     - landing, ``relock``
     - Preset from a replica of the pass device on the VDD side and a stack of the error
       amplifier's input devices below it; band search counts with the modulator on.
     - ``preset`` bench rows ``preset_offset_low`` and ``_high``; ``osc`` bench
       ``preset_offset`` and ``landing``.
   * - DR-12
     - A single offset null before LMS and bandwidth calibration leaves 3 ps.
     - ``spur``, ``spur_mismatch``
     - The null runs again after LMS and after the last ``icp`` or gain change, and in
       the background.
     - Logic bench: cold start at the slow corner from the reset gain. ``mismatch``
       bench: the model's sequence runs the null again after the calibrated pump code;
       ``spur_mismatch`` −40.62 dBc at worst (a5b6c30).
   * - DR-13
     - At the slow corner the DTC LSB is 4.95 ps, so a per-cycle PFD error cannot judge
       relock to 5 ps.
     - ``relock`` ill-defined
     - ``relock_us`` judges the oscillator's phase against the ideal fractional phase.
     - Model ``relock`` at every corner; ``dtc`` bench rerun at the slow corner.
   * - RV-1
     - A cold start from idle or failed loaded no gain, so LMS kept the last channel's
       gain and its settled flag: N = 20.5, idle, N = 16.0625 locked with the gain of
       20.5 and an LMS step of one cycle.
     - fails ``spur`` after a second cold start
     - Every cold start loads a gain (the held gain scaled by N_gain/N_new, or
       DTC_GAIN) with the LMS gear at its start. The divider's ``done`` became a pulse,
       since the scaling otherwise took the last quotient.
     - Logic bench case ``cold_start_typical_n20_5_then_idle_and_n16_0625``: the held
       gain scaled by 20.5/16.0625 in close, LMS from its start gear, and the gain within
       2 % of one period in bandwidth calibration and after it. It fails on the RTL of
       4007dbe and passes on 5b63f09. The hop case checks the gain scaled back by 24/16.
   * - RV-2
     - The trim added pull-down fins only, so the node's c0 moved one way and stayed
       positive at code 0 in most bands.
     - the trim table did not do what the IP states
     - Three binary pull-down legs and three binary pull-up legs a stage at 20 nm, each
       code step adding pull-down and removing pull-up; code 4 balanced at typical. The
       datasheet states that the node's c0 governs currents coupled into a ring node,
       and that each driver's own flicker sets the 1/f³ corner.
     - ``model`` bench row ``trim_crossing`` (used bands whose c0 does not cross zero
       between codes 0 and 7 at their lock points, at most 0) and
       ``trim_least_c0_share`` at every corner; ``make trim-table`` at typical and the
       slow corner over all bands and at the fast corner over six bands
       (``runs/trim_table.txt``). The step rule and the other bands stand in
       ``signoff/pending`` (``ring-trim-range``).
   * - RV-3
     - The relock gear left 54.0° at N = 16.0 at the slow corner.
     - a closed-loop mode below the phase-margin limit
     - ``rgear`` of 510 ohm, so that the gear leaves 0.53 of R in place of 0.61, the
       share at which the slow and fast corners' least margins meet.
     - ``model`` bench row ``gear_pm`` (least margin over the channels in the gear, at
       least 55°) at every corner; ``lpf`` bench rows ``gear_r_low`` and ``gear_r_high``
       (0.48 to 0.58).
   * - RV-4
     - At the slow corner 4.85 of the 5.24 ps pp of supply jitter came from the
       reference path (DTC −1.21 ps/mV at code 128), against 2.5 ps pp.
     - ``dj`` nearest its limit
     - Tried: a ``refbuf`` and a ``dtc`` at code 16 on ``vdd`` between ``div_clk`` and
       the detector inputs, so both PFD inputs move alike, with the DTC's pushing above
       code 16 taken at each channel's mean code (1.80 ps pp at the slow corner). It
       doubled the loop bench's CPU, so it is not merged yet. Tried next: a latch-started
       replica of the reference path's slow edge with its bank fixed at code 36, after the
       divider's retiming flop, so that the fitted divider of the settling run carries it
       (1.75 ps pp at the slow corner, loop bench locked there). It moves the divider's
       clock-to-output delay to about one 4 GHz period, which the divider bench could not
       measure, so it was not merged either. Third attempt: ``ref_replica``, the DTC's
       delay stage with its bank fixed at code 32 and a start latch, after ``retime_ff``
       inside ``mmd`` on the same ``vdd``, with the divider's delay taken from the clock to
       the retimed edge plus the replica's own, so that it is whole at any length, and the
       replica's pushing and edge noise in the model's feedback path. ``dj_pp_ps`` came to
       1.64, 0.90 and 0.66 ps pp at the slow, typical and fast corners, and the ``div``
       and ``power`` benches passed, but the slow corner's settling run, now started
       235 ps later against the ring, ended on a time step too small within 33 ns under
       every setting tried, so it is not merged either.
     - Met through RV-9: with the DTC's pushing taken at each channel's mean code,
       ``dj_pp_ps`` is 2.55 ps pp at the slow corner (reference path 1.85 ps pp), within
       the plan's 4.2 ps pp (``model`` bench at every corner on 1598615). The DTC's full
       scale, the cause, goes with RV-10.
   * - RV-5
     - Random jitter left out the edges of the reference buffer, DTC, divider and
       retiming flop, and counted the ring's shared foot as three independent sources.
     - misstates ``rj_trim`` and ``rj_fallback``
     - Edge jitter of each block from ``.noise`` at its
       switching points over the slew, on its own path; the foot's ISF contributions
       summed as amplitudes over the stages.
     - ``model`` bench's jitter-by-source and jitter-by-group lines at every corner;
       ``tests/test_edge.py``, ``tests/test_noise_shared.py``,
       ``tests/test_model_edge_noise.py``.
   * - RV-6
     - The planned fault "trim legs swapped" moves no model row (the two trim modes
       differ by 0.004 ps).
     - a planted fault would pass unnoticed
     - The circuit fault that must move a model row is the loop filter's C2 drawn at
       160 pF in place of 16 pF, which allows about 34° at best and is caught by
       ``phase_margin`` through the ``model`` bench.
     - The ``[[fault]]`` entry ``lpf_c2_decade``, aimed at ``loop_pm`` of the model
       bench's loop mode (RV-11) rather than at ``phase_margin``. The band fault (the
       bank's MSB capacitor drawn at the LSB size) moves neither ``range_low`` nor
       ``landing`` past its limit, because every band tunes over 4.5 to 27 times in
       frequency across the window against the bank's 1.3 to 2.5 (``osc`` bench at the
       fast corner with the fault on c9c6be1: ``fmin_ghz`` 0.435 and 1.965, ``landing``
       0.259 and 0.453). It leaves band 7 11 to 27 % slower than band 8 there, which
       binary band search cannot pass, so the ``band_msb_lsb`` entry is aimed at
       ``band_order``, the least step between adjacent bands at either window end (at
       least zero; +1.7 to +4.1 % without the fault in CI run 13's tuning tables).
   * - RV-7
     - CI took 51 to 56 minutes, most of it the loop bench's settling run at the fast
       corner.
     - CI nears its hard limit
     - The settling run closes in the fast-lock gear, as the sequencer's own close does,
       and is judged inside the gear; it stops at its judged window (checked in ngspice
       every 8 cycles at half the lock limits). The lock search starts from the static
       blocks' operating point, so that one macro run usually serves; the presets and the
       logic images run side by side. The osc bench's ring runs take ``reltol=1e-3``
       under a time-step ceiling that follows the ring period. The model bench's runs are
       tasks on its two workers, and its band search measures only the bands that it
       tries. A loop run that ends on a time step too small runs once more with a smaller
       charge tolerance. The whole macro's runs (lock search and ten-cycle run) share
       ``reltol=1e-3``, which halves their time points, and one that ends on a time step
       too small runs again at 1e-4. The settling run takes 3e-4 and the step run 1e-4,
       where looser settings ended on a time step too small. The divider's ratio runs stop
       on a count of output edges, the osc bench takes ceilings of its own, and the unit
       tests run on eight workers. The benches off the loop's path (``model``, ``div``,
       ``vreg``, ``power``, ``cp``, ``dtc``, ``preset``, ``lpf``) lower their own
       priority, so that the loop bench's settling runs, which end the sign-off run, keep
       their cores while the others fill the rest.
     - Each bench's CPU and wall time in the README from the sign-off run; the loop
       bench prints ``settle_wall_s``, ``step_wall_s``, ``lock_search_runs``,
       ``lock_search_wall_s``, ``ten_wall_s`` and ``presets_wall_s``; the ``loop``
       bench at every corner on 0adbed4 and 6f0027f took 2658 to 3152 s of CPU against
       3169 to 3628 s in CI run 6, with the same settling and step figures. CI run 9
       (``bash .ci/run`` on a clean clone of 7f5636d) took 1821 s, the loop bench 903 to
       1019 s of wall time at the three corners, with the same lock figures within
       0.03 ps. The specification's aim of 30 minutes, missed by 21 s there, stands in
       ``ci-time``, and the benches' own times in ``osc-cpu``, ``div-cpu`` and
       ``model-cpu``, in ``signoff/pending``.
   * - RV-8
     - At the slow process, 0.665 V and −40 °C the ``model`` bench found no operating
       point in its pump sweep.
     - no model row at that crossing
     - The cell starts. The kit's models give Newton no voltage limiting, so each
       operating point is reached by gmin stepping, which failed on a few decks there.
       A deck whose operating point fails runs again under the next of a fixed list of
       convergence aids; any other failure still fails the bench.
     - ``runs/crossings.txt``: the ``model`` bench at that crossing on f9fa4ff measured
       every row (``dj_pp_ps`` 4.89 ps pp). On later code it stopped again in the pump's
       code sweeps, because each of the 16 sweeps in one deck solves its first point from
       nothing. Those decks now start a code whose Newton, gmin and source stepping all
       fail from a transient at a 10 ps step and drop that first row; on fd05f76 the bench
       measured every row there, ``dj_pp_ps`` 2.59 ps pp with the DTC at its mean code
       (4.90 ps pp with it at code 128). The pfd reset deck there still solves only under
       ``rshunt=1e10`` (``crossing-pfd-aid`` in ``signoff/pending``).
   * - RV-9
     - The model took the DTC at codes the loop never uses at the slow corner: its
       pushing at code 128 (−1.21 ps/mV, 4.85 of the 5.24 ps pp of ``dj_pp_ps``) and its
       edge noise at code 255 (1.99 ps a edge, 0.65 ps of ``rj_trim_ps``), while the loop
       uses codes 16 to about 63 there.
     - misstates ``dj``, ``rj_trim`` and ``rj_fallback`` (pessimistic); hides where the
       margin is
     - The ``model`` bench measures the DTC's pushing and edge noise at codes 0, 32, 64,
       128 and 255. The model takes the pushing at each channel's mean code and the edge
       noise as the mean variance over the channel's codes, both from the modulator's own
       code sequence under the gain that LMS reaches (one period on the measured
       transfer). The code-128 and code-255 figures are printed beside them as bounds.
     - ``tests/test_model_dtc_codes.py``; ``model`` bench at every corner on 1598615:
       ``dj_pp_ps`` 1.45, 2.55 and 0.94 ps pp at typical, slow and fast (bounds 2.41,
       5.25 and 1.10), ``rj_trim_ps`` 2.750, 3.177 and 2.921 ps (bounds 2.763, 3.239 and
       2.923).
   * - RV-10
     - The DTC spans 357, 681 and 1263 ps at the fast, typical and slow corners (1.4 to
       5.0 periods of 4 GHz), so the loop uses about 50 of its 255 codes at the slow
       corner, and the reference edge passes through far more delay than it needs.
     - resolution short of 8 bits over one period at typical and slow; the cause of
       RV-4's supply pushing
     - A range trim chosen at cold start from the converged LMS gain, so that one period
       spans 180 to 223 codes at every corner. It comes with the second-order modulator
       and two-period DTC, which need it too; until then the datasheet states the DTC's
       full scale and LSB at each corner and the codes that each channel uses.
     - Not built yet: the ``dtc`` bench at each range code and a logic bench case of
       the range choice come with the two-period DTC. The datasheet's DTC table from the
       ``model`` bench at each corner.
   * - RV-11
     - A ``[[fault]]`` entry reruns its row at every corner, and the ``model`` bench
       takes 1451 to 1609 s of wall time a corner in CI, so the filter fault aimed at
       ``phase_margin`` would take CI past its budget.
     - CI over its budget when the faults land
     - A short mode of the ``model`` bench (pump currents, filter, the ring's gain near
       the lock point and the divider's delay, then the loop's linear model) prints the
       phase margin locked and in the gear, in rows of the project's own at 55°, and the
       C2 fault is aimed at it.
     - The ``model_loop`` bench (``tclsh benches/model.tcl loop``) with the rows
       ``loop_pm`` and ``loop_gear_pm``; the divider's delay is left out, since the
       linear loop does not hold it. In CI run 14 (1e80b8f) the four faults took 645 s
       side by side, the C2 fault's reruns 104 to 193 s a corner, but CI took 3372 s in
       all, over its 45 minutes, with the flow's CPU added (``ci-time`` in
       ``signoff/pending``).
   * - RV-12
     - On a fresh machine ``make test`` and ``make signoff`` install nothing; only
       ``.ci/run`` installs the pinned Python packages and the system packages.
     - a newcomer's first command fails
     - A ``make`` step that installs ``requirements.txt`` and the system packages, on
       which ``test`` and ``signoff`` depend.
     - A ``setup`` step of the Makefile, on which ``netlist``, ``logic``, ``test`` and
       ``signoff`` depend, checks the tools, makes ``$HOME/.xschem`` and installs
       ``requirements.txt``; ``.ci/run`` runs ``make test`` and ``make signoff``. Runs
       from a clean clone with an empty HOME and an empty Python environment are in
       ``runs/setup.txt`` (138f5c0, 2478a34, with the sign-off narrowed to the crossing
       configuration).
   * - RV-13
     - Slow-corner cold start from the reset gain: the LMS step times out and ``lock``
       rises before LMS converges.
     - spur over −32 dBc while locked
     - Datasheet states it.
     - No project bench starts there.
   * - RV-14
     - The spur was read at fractional harmonics only, missing the LMS dither line, and
       ``dj`` left out the ring's own ``vdd`` pin.
     - both rows optimistic
     - Largest line over whole LMS windows; pin pushing measured.
     - Model tests; ``dj_ring`` row.
   * - RV-15
     - The spur was read from one LMS start, so one of several dither cycles.
     - spur optimistic by up to 6.4 dB
     - Worst over 16 starts over one residue wrap.
     - ``tests/test_model_spur_starts.py``
