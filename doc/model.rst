Phase-domain model
==================

The model (package ``model``, NumPy and SciPy) reads only what the block benches
measure at one corner, from the parameter file that the ``model`` bench writes
(``params.json``), and computes the model rows of that corner. Every row is the worst
over the model channels (N = 16.0, 16.0625, 20.00390625, 20.5, 23.99609375, 24.0). The
figures are model figures. Random jitter and phase noise are estimates from simulated
ISF sensitivities and device noise, not from a noise simulation of the loop.

.. code-block:: sh

   python3 -m model.report build/.../params.json

prints one ``name = value`` line a row, with ``note:`` lines naming the run, the worst
channel of each row and the split by source, and writes the phase noise by source of the
channel with the worst trimmed jitter to ``<name>_phase_noise.csv`` beside the file.
``scripts/plot_phase_noise.py CSV PNG`` plots it in both trim modes. The report exits
with 1, and names the row, when a row cannot be computed; a missing or garbled field
fails before any row is printed.

.. list-table::
   :header-rows: 1

   * - Row
     - Meaning
   * - ``bw_mhz``
     - unity-gain frequency after bandwidth calibration, the channel farthest from 4 MHz
   * - ``pm_deg``
     - phase margin at that frequency, lowest over channels
   * - ``gear_pm_deg``
     - phase margin in the fast-lock gear (gear pump code, R at ``lpf.gear_r_scale``), lowest over channels
   * - ``relock_us``
     - relock time from the stored codes, longest over channels, lock points and start voltages
   * - ``rj_trim_ps``, ``rj_fallback_ps``
     - random jitter 10 kHz to 100 MHz with the trim table's code and with code 4
   * - ``f3_ratio``
     - trimmed over fallback 1/f³ corner of the ring, largest over channels
   * - ``spur_dbc``
     - largest line of the output time error after LMS convergence, over whole LMS windows of 8192 cycles or more, worst over 16 LMS starts a channel and over channels
   * - ``dj_pp_ps``
     - output peak-to-peak time error for 2 mV at 100 kHz on the supply
   * - ``dj_ring_pp_ps``
     - the regulator-and-ring path of ``dj_pp_ps`` alone, largest over channels
   * - ``leeson_f``, ``leeson_corner_hz``
     - Leeson fit of the free-running ring in trim mode, at the channel of ``rj_trim_ps``

Three more lines are bounds, printed beside the rows and judged by none:
``dj_pp_code128_ps`` is ``dj_pp_ps`` with the DTC's pushing at code 128 on every channel,
and ``rj_trim_code255_ps`` and ``rj_fallback_code255_ps`` are the random jitter with the
DTC's edge noise at code 255 on every channel. They are the figures that the model gave
before it took the DTC at the codes in use (see DTC codes of a channel).

Loop gain and bandwidth
-----------------------

The open-loop gain of channel N is

.. math::

   G(s) = \frac{I_{cp} \, K_v \, H_{reg}(s) \, Z(s)}{N s} \, e^{-s T_{ref}/2},
   \qquad
   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)\,(1 + s R C_1 C_2 / (C_1 + C_2))}

with ``Icp`` the mean of ``up_a`` and ``dn_a`` at the pump code, ``Kv`` (Hz/V) the slope
of the band's tuning curve at the lock point, and ``H_reg`` the measured
``vdd_ring / vc`` normalised to its lowest frequency, since the tuning curve already holds
the regulator's DC gain. The exponential is the PFD's half-period sampling delay. Above
the measured frequencies the fitted regulator pole carries the response on.

Band search is a 4-step binary search at ``preset_v`` that keeps a band bit when that
band still runs at or above N·fref, so it ends on the slowest band that does. The lock
voltage follows from the band's curve. Bandwidth calibration picks the pump code whose
unity-gain frequency is nearest 4 MHz, since the calibration steers its count toward
that target. ``bw_mhz`` and ``pm_deg`` are taken at that code.

Phase noise by source
---------------------

Each device noise record is split into ``S(f) = A/f + B`` by a fit in relative error.
The free-running ring then gives

.. math::

   \mathcal{L}_{ring}(\Delta f) = \sum \frac{B\,\Gamma_{rms}^2 + (A/\Delta f)\, c_0^2/2}
   {2\, q_{max}^2\, (2\pi\Delta f)^2}

with each device's own ``Γrms`` and ``c0`` and the node's ``q_max``, so the 1/f³ corner of
one device is ``f_1/f · c0² / (2 Γrms²)`` with ``f_1/f = A/B``. Each source reaches the
output through its own transfer:

.. list-table::
   :header-rows: 1

   * - Source
     - Output SSB density
   * - ring devices
     - ``L_ring · |1/(1+G)|²``
   * - regulator output noise ``S_v``
     - ``Kv_ring² · S_v / (2 Δf²) · |1/(1+G)|²``, with ``Kv_ring = Kv / H_reg(0)``
   * - filter resistor, ``4kTR`` at the corner's temperature
     - ``4kTR · |Kv H_reg(s) H_R(s) / (j Δf)|² / 2 · |1/(1+G)|²``, with
       ``H_R = C1/(C1+C2) / (1 + s R C1 C2/(C1+C2))`` from the source in the R-C1 branch to ``vc``
   * - timing noise ``S_t = B + K/Δf^a`` at either PFD input (``ref_noise``)
     - ``(2π f0)² S_t / 2 · |G/(1+G)|²`` on the reference path, and the same magnitude
       through ``−G/(1+G)`` on the feedback path
   * - DTC edge noise (``dtc_edges``)
     - as a reference-path timing source, with ``S_t = Σ w_i S_t,i`` over the measured
       codes, the weights of the channel's codes (see DTC codes of a channel)

Random jitter is ``sqrt(∫ 2 L df) / (2π f0)`` from 10 kHz to 100 MHz over 601
logarithmic offsets. The trim mode uses ``trim_table[band]`` and the fallback mode code
4, each with its own ISF and noise records; a missing record fails. ``f3_ratio`` is the
ratio of the ring's 1/f³ corners, ``Σ A c0²/2 / q²`` over ``Σ B Γrms² / q²``, in the two
modes.

The Leeson fit reads ``L = a/Δf² + b/Δf³`` over 10 kHz to 100 MHz from the free-running
ring and reports the corner ``b/a`` and the noise factor of
``L = (2FkT/P_s)(f0/(2QΔf))²``, with ``Q = 3√3/4`` (a three-stage ring) and
``P_s = 3 q_max v_ring f0``. F is a fitted number with no physical source behind it, which
is the reason the model is built on the ISF (Leeson Model Derivation and ISF Comparison,
the comparison table).

Fractional spur
---------------

The spur comes from a cycle-by-cycle run of the loop plant below, with the modulator's
arithmetic (the same as ``fracn.dsm``, checked bit for bit), the measured DTC transfer
(so its INL), the sense flop with its measured offset, the offset null and sign-sign LMS.
The run starts at the lock point with the gain from the DTC's mean slope,
``g = 4 T_osc / LSB``, and follows the sequencer's steps after frequency lock: four lock
windows (1024 cycles) with LMS frozen, the offset null with LMS frozen, LMS until its
settled flag or 4095 cycles, the offset null again, then the locked step with the
background null and the background LMS. After 4000 locked cycles the run goes on until a
span of whole LMS windows of 8192 cycles or more has ended, and that span is measured.

The dither cycle that the gain settles into in lock depends on where the residue wrap
stands when the LMS step starts, and that start follows from the lengths of the steps
before it, which the logic does not control. Each fractional channel is therefore run
from 16 starts spread evenly over one residue wrap, made by lengthening the first step by
0 to 15/16 of a wrap (every cycle on a wrap of 16 cycles or fewer), and its figure is the
worst of them. The report prints each channel's worst start, the number of starts and the
best figure among them.

The ``model`` bench at every corner on d567e3b gives −39.47, −33.98 and −44.30 dBc at
typical, slow and fast, each at N = 23.99609375, whose best start gives −45.90, −40.30 and
−45.19 dBc. Every start of that channel's wrap at the slow corner, taken one by one with
``scripts/spur_starts.py`` on the bench's parameter file, gives no line above the worst
of the 16 (``runs/spur_starts.txt``).

.. list-table::
   :header-rows: 1

   * - Loop
     - Rule in the model (as ``fracn_lms.sv`` and ``fracn_seq.sv``)
   * - LMS
     - windows of at least 128 cycles with 8 samples of each regressor sign, closed where
       the regressor changes sign; each sample votes sign(early) weighted by
       ``|h − lowpass(h)| >> 4``, the decision is the sign of W−·S+ − W+·S−, and the
       gain moves by 2^(LMS_MU − 8 + gear) LSB four cycles after the window closes; the
       gear starts at 5 and drops at each turn or balanced window; ``lowpass`` has a 1/8
       coefficient and runs from reset; h is the residue that set the code of the edge
       ``early`` judged; ``LMS_MU`` = 8
   * - offset null
     - windows of 16 cycles, ``skew`` steps toward 8 highs and the null ends on balance,
       a turn, a rail or 64 windows; in the locked step one step a 256-cycle window,
       only outside 96 to 160 highs

The spur is measured at the output: the ring edge time at each ``div_clk`` less the ideal
fractional phase ``count / (N fref)``. Its spectrum over the span (Hann window, read on a
quarter-bin grid) holds a line at every offset that the channel can produce, from
fref/span to fref/2, and the largest peak gives the amplitude ``a`` and
``20 log(π f0 a)``. The line is not always a harmonic of the fractional frequency. In the
locked step LMS moves the gain by one step a window, and where a window is one residue
wrap the gain dithers over two to eight wraps, so its line lies at a half, a quarter or
an eighth of the fractional frequency. The report prints each channel's line and its
offset as a share of the fractional frequency. The check formula for an error ``a`` at
the PFD is ``20 log(π f0 a |H|)`` with ``H = G/(1+G)``, and the test with a sine INL meets
it within 1.5 dB. Integer channels have no fractional spur.

A constant offset at ``early`` gives balanced windows, so LMS neither moves nor runs away
when the offset null cannot cancel the offset. When the null ends on its rail the report
says so in a note, because the logic then sets ``cal_fail`` and the gain stays at its
stored value whatever its error.

Deterministic jitter
--------------------

For a supply sine ``v`` at 100 kHz, every path is a phasor of output time error
(positive late), summed before the peak-to-peak is taken:

.. list-table::
   :header-rows: 1

   * - Path
     - Phasor
   * - regulator and ring
     - ``− (ring_pushing · (vdd_ring/vdd) + ring_pin_pushing) v / (f0 · j2πf) · 1/(1+G)``
   * - reference path
     - ``(refbuf + dtc(c̄)) v · G/(1+G)``
   * - feedback path
     - ``− (mmd + retime_ff) v · G/(1+G)``
   * - output buffer
     - ``outbuf · v``

The supply moves the ring in two ways: through the regulated rail, as the ring's
``df/dvdd_ring`` times the regulator's measured ``vdd_ring/vdd`` at the ripple frequency, and
through the vco's own ``vdd`` (the ring's pin, which biases the band capacitors' bottom
plates, the enable and code bits that the logic drives at ``vdd``, and the restoring
buffers with their loads), as ``ring_pin_pushing``, measured with ``vdd_ring`` held. The
sum is the pushing that moving ``vdd`` on the regulator and on the ring's own pin gives.
Both pushings are the largest over the channels' lock points and serve every channel, and
the regulator's transfer is the one measured at mid-window.
``dj_ring_pp_ps`` is that path alone at its worst channel.

An unmeasured regulator has no supply path, and a file without ``ring_pin_pushing`` has
no pin path, so the row fails. ``dtc(c̄)`` is the DTC's
pushing at the channel's mean code, straight between the codes of ``dtc_pushing``. The
DTC's delay, and with it its pushing, follows the code, and the in-band ripple moves the
mean of the delays that the PFD sees. An integer channel holds code 16. A DTC without
``dtc_pushing`` fails the row.

DTC codes of a channel
----------------------

The DTC's pushing and edge noise grow with its code, so the model takes them at the
codes that each channel uses. The codes are the modulator's own: ``fracn.dsm.sequence``,
bit-exact with ``rtl/fracn_dsm.sv`` (``dtc_code = 16 + (g·h) >> 18`` with its first-order
noise shaper), over 2^16 divider cycles, which hold a whole number of fractional periods
of every channel. The gain ``g`` is the one that LMS settles at, one oscillator period of
the channel on the measured transfer: ``delay(16 + g/4) − delay(16) = 1/(N fref)``, read
straight between codes and rounded. A period that passes code 255, or a gain outside 32
to 956, fails the row.

A figure measured at a few codes (0, 32, 64, 128 and 255 from the ``model`` bench) is
taken as straight between them. The pushing is read at the mean code. The edge noise is
the mean of the variance over the channel's codes, each code at its share of cycles,
which comes to weights ``w_i`` on the measured codes' densities (summing to 1). The report
prints, for every channel, the gain, the mean code and the lowest and highest code.

The ``model`` bench at every corner on 1598615 measured the DTC as below. From code 32 up
its pushing is a fixed share of its delay per mV at each corner (0.144, 0.168 and
0.115 % at typical, the slow and the fast corner, against the transfer's delays), so it
follows the code on a nearly straight line, while its edge variance grows faster than
its delay.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 32
     - 64
     - 128
     - 255
   * - pushing, tt / ss / ff (ps/mV)
     - −0.067 / −0.113 / −0.040
     - −0.199 / −0.401 / −0.096
     - −0.325 / −0.677 / −0.149
     - −0.572 / −1.213 / −0.253
     - −1.055 / −2.232 / −0.456
   * - edge jitter, thermal, tt / ss / ff (fs rms)
     - 106 / 199 / 61
     - 231 / 511 / 116
     - 341 / 765 / 163
     - 528 / 1206 / 251
     - 856 / 1981 / 397

With the codes in use, the ``model`` bench at every corner on 844ed4a gives ``dj_pp_ps``
of 1.84, 3.35 and 1.14 ps pp at typical, the slow and the fast corner (N = 16.0625,
reference path 1.22, 1.85 and 0.81 ps pp), against 2.69, 5.78 and 1.28 with code 128 on
every channel, and ``rj_trim_ps`` of 2.748, 3.175 and 2.920 ps against 2.761, 3.237 and
2.922 with code 255.

Relock
------

Relock starts from the stored codes of the same channel: the searched band, the
calibrated pump code, the table's trim and the gain from the DTC slope. The band's tuning
curve is moved along ``vc`` so that the lock point sits at the lower quarter point, the
middle and the upper quarter point of the control window. ``vc`` and C1 start at either
end of the window. The preset is applied for 200 ns, then the pump is enabled and the
modulator starts from its reset pair. The pump runs at the fast-lock gear's code
(three times the stored current, ``min(3 icp + 2, 15)``) and R at ``lpf.gear_r_scale``
of its value for the first 448 reference cycles of the close, and at the stored code and
full R after them, as the sequencer and ``rgear`` do. The phase
error is the ring edge time at each ``div_clk`` less the ideal fractional phase, aligned
over the last 64 edges of a 5 µs run, and ``relock_us`` is the time from the start of the
preset after which it stays within 5 ps. A run whose last edge is still outside reads as
infinite.

A curve moved down by a quarter window runs faster than the measured ring at every
``vc``, so at the preset the moved band can exceed the ring's top frequency that the
``model`` bench writes as ``div.fmax_hz`` (10.35 GHz against 10.02 GHz for band 2 at
N = 24 and typical). ``div.fmax_hz`` is where the divider was shown to count every
ratio, not where it stops, and FL-7 requires the divider to count up to the ring's top
over the window. The moved parameters therefore raise ``div.fmax_hz`` to the moved
band's frequency at the top of the window when that is higher. The highest ring
frequency that any relock run reaches is the moved band at the preset, 1.03 times the
file's ``div.fmax_hz`` at typical.

``run(..., fast_code=c, fast_cycles=m, fast_r_scale=k)`` overrides the gear's code, length
and resistor share. ``gear_margin`` gives one channel's bandwidth and phase margin in the
gear, with the PFD and regulator delays of the calibrated loop, and ``gear_figures`` takes
every channel and prints the least margin as ``gear_pm_deg``, with a line for each channel.
The loop is closed during the gear, so the specification's 55° holds there too (project row
``gear_pm``).

.. list-table:: Relock, worst over channels, lock points and starts
   :header-rows: 1

   * - Gear
     - Corner
     - Worst relock
     - Worst case
     - Run
   * - none
     - tt
     - 3.33 µs
     - N = 24.0, lock point 0.313 V, start 0.509 V
     - ``build/params_tt`` of the first gear study
   * - code 15 for 192 cycles, R unchanged
     - tt, ss, ff
     - 1.91, 2.67, 1.36 µs
     - at ss: N = 16.0625, lock point a quarter window below the preset
     - CI run 2 on 798a87a
   * - code 15 for 448 cycles, R at 0.61 of R1
     - tt, ss, ff
     - 1.35, 1.86, 0.95 µs
     - at ss: N = 16.0625, lock point 0.401 V, start 0.210 V
     - ``model`` bench at each corner, commits 5d5c21a (tt), d7eb80d (ss) and 4b3b05d (ff)
   * - the same, with the preset refitted to the low-noise regulator
     - tt, ss, ff
     - 1.41, 1.82, 1.01 µs
     - at the window's upper quarter point at every corner
     - CI run 4 on aad350b
   * - the same with R at 0.53 of R1 (the design)
     - tt, ss, ff
     - 1.28, 1.63, 1.06 µs
     - at ss: N = 16.0, lock point 0.274 V, start 0.465 V
     - ``model`` bench on 3d1f93a (tt), 95df708 (ss, ff)

With R fixed, gear lengths from 128 to 512 cycles all stayed above 2 µs at typical
(2.10 µs at best, at 192). The tail after the slew decays at the loop's slow closed-loop
pole (about 150 ns at the stored code), and a larger current with R fixed moves that
pole toward the zero at 1/(R·C1), so a longer gear made the tail slower. With R lowered
for the threefold current, the gear keeps the loop's damping, and a gear long enough for
the slow corner's slew (448 cycles, 1.8 µs) no longer slows the tail.

R at 0.61 of R1 (about R/√2.6) left the gear's least phase margin at 54.0° at the slow
corner (CI run 4 on aad350b), because the PFD and regulator delays cost more phase at the
gear's 5 to 7.5 MHz than at 4 MHz. On the slow and fast corners' parameter files of commit
1d3bdd7, the least margin over the channels against the share was:

.. list-table::
   :header-rows: 1

   * - Share of R1
     - 0.50
     - 0.53
     - 0.55
     - 0.58
     - 0.61
   * - slow corner (°)
     - 57.3
     - 56.7
     - 56.2
     - 55.3
     - 54.2
   * - fast corner (°)
     - 55.4
     - 56.7
     - 57.3
     - 58.2
     - 58.8

The slow corner's margin falls as R rises (the bandwidth rises toward the delays) and the
fast corner's rises (its zero moves down from the crossover), so 0.53 balances the two.
Relock on the same files was 1.68 µs (slow) and 1.07 µs (fast) at 0.53, against 1.82 µs
(slow) at the measured 0.614. ``rgear`` was set to 510 Ω. The measured share at mid-window is 0.531,
0.536 and 0.527 at the typical, slow and fast corners, and the gear's least margin is
59.0°, 56.5° and 56.5° (``model`` bench on 3d1f93a at tt and 95df708 at ss and ff).

Mismatch
--------

``model.mismatch`` serves the ``mismatch`` bench. Its draws give each device a
``delvtrand`` from a normal distribution of the corner's ``sigma_vt``, from a NumPy
generator seeded by the chip's seed and the CRC-32 of the instance name, so a draw depends
only on the seed, the instance and the device's place in its cell. A sigma that is
missing, not a number or not positive fails.

A drawn chip's parameter record is the typical file with three blocks replaced:

.. list-table::
   :header-rows: 1

   * - Field
     - Drawn value
   * - ``pump.up_a``, ``pump.dn_a``
     - the drawn pump's currents, as measured
   * - ``dtc.delay_s``
     - the file's transfer plus the change that the drawn DTC shows against the nominal
       one at the measured codes, fitted as a constant, a weight for each code bit and a
       share of the nominal delay, and carried to every code
   * - ``sense.offset_s``
     - the file's offset plus the change of the middle of the two decision points
   * - ``sense.skew_step_s``
     - the file's step times the ratio of the drawn to the nominal clock step of the skew trim

The bit weights carry the bank switches, and the delay share carries the ramp current and
the threshold that ends the ramp, which scale the nominal delay with its nonlinearity.
On the bench's first run at typical (on ac7da7c), a fit without the share left up to
0.073 ps at the measured codes and the fit with it 0.011 ps; the run on a5b6c30 left at
most 0.008 ps. A misfit above 0.05 ps fails the chip. The nominal chip must agree with the file
within 1 % of pump current at every code, 0.3 ps of DTC delay after the mean is removed, and
0.3 ps of sense offset, or the report fails. The typical file,
``tests/cases/params_tt_model.json``, is the ``params.json`` of one ``model`` bench run at
tt_0p70v_25c, copied as written, and its ``run`` field names the commit. When the nominal
check fails after a change to these blocks or their decks, the file is rewritten the same
way.

``mismatch.run(p, n)`` runs one fractional channel as ``spur.run`` does, from one LMS
start only, in the sequencer's order after frequency lock: four lock windows at the reset pump code 7, the
offset null with LMS frozen, LMS, the null, bandwidth calibration, the null, and the
locked step with the background null. Bandwidth calibration freezes LMS and the null for
768 cycles and then sets the code that ``loop.calibrate`` picks for the drawn currents, so
the pump's offset moves with ``icp`` and the last null follows it. The calibration's DTC
steps are not modelled. ``python3 -m model.mismatch chips PARAMS CHIPS`` reports every
chip's spur, the pump mismatch at codes 7 and the calibrated code, the sense offset, the
skew step and the DTC's INL fundamental, then the spreads and ``spur_dbc``, the worst
drawn chip.

Step response
-------------

``model.step.step(kv, icp, r, c1, c2, n, lsb, fref, div_delay, reset_pulse,
regulator_pole_hz)`` runs the loop plant with a straight tuning line of slope ``kv``, equal
UP and DN currents and a linear DTC, settles it in lock for 2 µs at an integer N, steps
the DTC by 16 codes and returns the PFD error (``div_clk`` less the delayed reference
edge, s) of the next 100 reference cycles less its value before the step. The first
entry is the first stepped edge. ``step_mismatch_pct(model, transistor)`` is the largest
difference as a percentage of the transistor response's peak, and fails on series of
unequal length, non-finite values or a zero response. In the first-order limit (C1 very
large) each cycle's error falls by the factor ``1 − Icp R Kv / f0``.

Loop plant for the logic testbench
----------------------------------

``model.plant.Plant(params, seed=0)`` is an event-driven phase-domain model of the analog
loop from the delayed reference edge to ``div_clk``. It takes a loaded parameter object
or a dict of the same fields, which the loader checks. The seed sets the ring's starting
phase and the first reference edge.

.. list-table::
   :header-rows: 1

   * - Control
     - Meaning
   * - ``band``, ``trim``, ``icp``, ``skew``
     - attributes, read at every step; ``skew`` is 5-bit signed (−16 to 15, or 0 to 31
       in two's complement)
   * - ``preset_en``, ``cp_en``, ``ring_en``
     - attributes; ``cp_en`` low holds the PFD in reset
   * - ``set_ratio(r)``
     - ratio 16 to 25, captured at the next ``div_clk`` edge for the cycle that edge starts
   * - ``set_dtc(code)``
     - code 0 to 255, latched at the next reference edge
   * - ``advance(t_end)``
     - events up to ``t_end`` in time order
   * - ``next_event()``
     - runs to the next event and returns it

Each event is a named tuple ``(time, kind, early)``. The kinds are ``clk_ref`` (reference
edge at the ``refbuf`` output), ``ref_d`` (the edge delayed by the DTC) and ``div_clk``,
whose ``early`` is the level that ``sense_ff`` takes from ``div_clk`` at the nearest delayed
reference edge plus ``sense.offset_s + skew × sense.skew_step_s``. ``div_clk`` is high for one
ring period, so a divider edge more than one period early reads as late. With
``div_fall=True`` the plant also gives ``div_fall`` events. A ratio set after edge k counts
in the cycle from edge k + 1 to edge k + 2, as in the transistor divider, and a logic
testbench that steps by ``next_event()`` meets that timing by construction.

Inside, the delayed reference edge is ``dtc.delay_s[code]`` after the reference edge. The
tri-state PFD sets UP at the delayed reference edge and DN at ``div_clk``, and clears both
``pump.reset_pulse_s`` after the second. The pump sources ``up_a[icp]`` and sinks
``dn_a[icp]``, so an UP/DN mismatch leaves the loop locked at a phase error
``t_div − t_ref = t_reset (I_dn − I_up) / min(I_up, I_dn)`` (the offset of design review
case DR-1). The filter, the preset and the regulator's pole are one linear state
(``vc``, C1's top plate, the regulator's output), solved exactly between events by its
eigenvalues. While ``preset_en`` is asserted, both ``vc`` and C1 are pulled to
``preset_v`` through ``preset_r_ohm`` each. ``vc`` and C1 are held between 0 and
``vdd``, which stands in for the pump's saturation at the rails. The regulator is a
single pole fitted to ``vreg.ring_per_vc``; with ``vreg`` null it is ideal, and the report
says so.

The ring frequency is the band's tuning curve at the regulator's output, interpolated
linearly and extended with the end slopes beyond the measured points. A trim code other
than the default scales it by the ratio of the two ISF runs' frequencies where both
exist. The phase is integrated by Simpson's rule over steps of at most 0.25 ns and the
divider edge solved from the quadratic rate within its step. The divider counts ring
cycles only while the ring is at or below ``div.fmax_hz``, so above that it gives no
output at all (the case of design review FL-7). ``div_clk`` follows the ring edge that
ends the count by ``div.delay_s``.

Parameter file
--------------

Every field is required and none has a default. A field may be null only where stated.
SI units throughout.

.. list-table::
   :header-rows: 1

   * - Field
     - Content
   * - ``corner``, ``process``, ``vdd``, ``temp``, ``run``
     - corner name, process letter, supply (V), temperature (°C), the run that made the file
   * - ``fref_hz``
     - reference frequency
   * - ``channels``
     - the model channels (N)
   * - ``window_v``, ``preset_v``, ``preset_r_ohm``
     - control window [low, high], preset voltage, preset Thevenin resistance (each gate)
   * - ``osc.bands``
     - per band: ``band``, ``vc_v`` (increasing), ``freq_hz``; tuning curves at the default trim
   * - ``pump``
     - ``codes`` 0 to 15, ``up_a``, ``dn_a`` at mid-window, ``reset_pulse_s``
   * - ``lpf``
     - ``r_ohm``, ``c1_f``, ``c2_f``, already scaled by the corner's spread, and
       ``gear_r_scale``, the filter's resistance with ``rgear`` switched in as a share of
       ``r_ohm`` (above 0, at most 1)
   * - ``dtc``
     - ``codes`` 0 to 255 and their measured ``delay_s`` (increasing)
   * - ``sense``
     - ``offset_s`` (sampling instant less the delayed reference edge at skew 0), ``skew_step_s``
   * - ``div``
     - ``delay_s`` (ring edge to ``div_clk``), ``fmax_hz`` (highest input the divider counts)
   * - ``vreg``
     - ``freq_hz``, ``ring_per_vc`` and ``ring_per_vdd`` as [re, im] pairs, ``noise_v2_per_hz``;
       null when the regulator was not measured
   * - ``pushing_s_per_v``
     - delay pushing of ``refbuf``, ``dtc`` (at code 128, the bound), ``mmd``, ``retime_ff``, ``outbuf``
   * - ``dtc_pushing``
     - the DTC's delay pushing at its measured codes: ``codes`` (rising, from 0 to 255) and ``s_per_v``
   * - ``ring_pushing_hz_per_v``
     - df/dvdd_ring at the lock point
   * - ``ring_pin_pushing_hz_per_v``
     - df/dvdd at the lock point with ``vdd_ring`` held
   * - ``isf``
     - per kick run: ``band``, ``trim``, ``freq_hz``, ``qmax_c``, ``phase``, ``gamma``,
       ``gamma_rms``, ``c0``, ``c0_dc`` (from the DC-shift run, or null)
   * - ``noise``
     - per device: ``name``, ``band``, ``trim``, ``freq_hz``, ``current_a2_per_hz`` (one-sided,
       into the ring node), ``gamma_rms``, ``c0`` (the device's effective values)
   * - ``ref_noise``
     - per timing-noise source at the PFD's inputs: ``name``, ``path`` (``reference`` or
       ``feedback``), ``time_s2_per_hz`` (one-sided white part B), ``flicker_s2`` and
       ``flicker_exponent`` (the flicker part ``K/f^a``, both 0 where there is none); may
       be empty. Names are unique, and none is ``dtc`` where ``dtc_edges`` is given
   * - ``dtc_edges``
     - the DTC's edge noise at its measured codes: ``codes`` (rising, from 0 to 255) and
       ``entries``, one a code with the fields of a ``ref_noise`` entry
   * - ``trim_table``
     - the 16 trim codes the registers hold at reset

``dtc_pushing``, ``dtc_edges`` and ``ring_pin_pushing_hz_per_v`` are absent from the
parameter files that are cut for the logic testbench, whose plant does not read them.
Without them the ``dj_pp_ps`` and random-jitter rows fail.

``tests/cases/params_typical.json`` is a complete file for the tests, written by
``tests/cases/make_params_typical.py`` from the datasheet's typical figures and the plan's
targets. It is not a bench run.

Known cases
-----------

The absolute level is checked against a seeded random walk driven by a white current of
known density through the ISF (phase increments ``Γ(φ) i dt / q_max``). Writing
``4 q_max² Δf²`` in the denominator with ``Δf`` in Hz reads 13 dB high, and reading ``Δf`` as
an angular frequency in that form reads 3 dB low. The 1/f³ corner rule is that of
Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators, section IV):
a 1 MHz device corner with ``Γrms = 0.5`` gives 320 kHz at ``c0 = 0.4`` and 3.2 kHz at
``c0 = 0.04``.

The model bench
---------------

The ``model`` bench (``benches/model.tcl``) measures at its corner everything the model
reads, writes ``params.json`` in its run folder, and runs ``python3 -m model.report`` on
it. Every block is simulated on transistors through the corner's header and netlist.
When a part cannot be measured or is not there (the regulator's procedures, the trim
table, the model package), the bench still writes what it has, then fails and names the
missing part. No field is ever filled with a default.

.. list-table::
   :header-rows: 1

   * - Field
     - Measurement
   * - ``window_v``
     - the pump window at code 7, pulled in to where the regulator holds ``vdd_ring`` on ``vc`` (``cp::window``, ``osc::window``)
   * - ``preset_v``, ``preset_r_ohm``
     - ``vc`` at the operating point of ``preset`` with ``preset_en`` high and the filter attached, and the change of ``vc`` under 10 µA into it
   * - ``osc.bands``
     - the bands that band search visits for the model channels, at trim code 4 (``osc::measure``, with the regulator): a band that is only tried at the two of 0.2, 0.5 and 0.8 of the window around ``preset_v``, a band that a channel lands on at 0.2, 0.35, 0.5, 0.65 and 0.8, and band 0, if a channel lands on it, also at the top of the window
   * - ``pump``
     - UP and DN current of every code at mid-window (``cp::code_currents``, one DC sweep a code in one deck a side), and the PFD's longest reset pulse
   * - ``lpf``
     - the filter's R, C1 and C2 from its netlist, scaled by the corner's ``rscale`` and
       ``cscale``; ``gear_r_scale`` from an operating point of ``lpf`` and ``rgear`` with the
       gear high, ``vc`` 1 mV above ``c1top`` at mid-window (``lpf::gear_share``)
   * - ``dtc``
     - the rising-edge delay of every code behind ``refbuf``, loaded by the PFD and sense flop (``dtc::curve``)
   * - ``sense``
     - the sense flop's decision point at skew code 0, the arrival of ``div_clk`` after ``ref_d`` at which ``early`` flips, the middle of the points after a late and after an early sample (``offset_s``), and the skew step at the decision point (``cp::sense``)
   * - ``div``
     - clock to ``div_clk`` delay at 5 GHz, and ``fmax_hz``: the ring's top frequency (band 0 at the top of the window), at which the divider must count every ratio or the bench fails
   * - ``vreg``
     - the regulator's ``vdd_ring`` per ``vc`` and per ``vdd`` and its output noise, from the regulator procedures on the real ``cgm_bias``
   * - ``pushing_s_per_v``, ``dtc_pushing``
     - change of a block's delay per volt of its own supply, stepped by ±10 mV, the block loaded by its next stage (table below), the DTC at codes 0, 32, 64, 128 and 255
   * - ``ring_pushing_hz_per_v``
     - df/d``vdd_ring`` between the tuning points around the lock point, the largest over the channels
   * - ``ring_pin_pushing_hz_per_v``
     - df/d``vdd`` of the vco level without its regulator at each channel's lock point, trim
       code 4, ``vdd_ring`` held by a source, ``vdd`` and the enable and code bits at ``vdd``
       stepped by ±10 mV (``isf::pin_pushing``), the largest over the channels
   * - ``isf``
     - the ring's ISF, ``q_max`` and c0 at the lock point of each band that the channels use, for code 4 and the table's code
   * - ``noise``
     - each device's current noise into a ring node, with its own ``Γrms`` and c0
   * - ``ref_noise``, ``dtc_edges``
     - the charge pump, and the edges of ``refbuf``, ``mmd`` and ``retime_ff``; the DTC's
       edges at codes 0, 32, 64, 128 and 255 (``noise::edges``, under Timing noise at the PFD)
   * - ``trim_table``
     - the register defaults, read from ``rtl/fracn_trim_table.svh``

Each channel lands where the four binary steps of band search end: from band 8, each
step keeps the slower band while its frequency at ``preset_v`` is at or above N·fref.
The channel locks where that band's curve crosses N·fref. The bench runs the same search
on the curves it has measured and measures a band only when a step first tries it. A
band that is only tried needs its frequency at ``preset_v`` alone, which the two curve
points around the preset give exactly as three do. A band that a channel lands on gets
all five points, and the search is run again on the refined curves until no channel
moves. Bands that no channel tries are not measured and are absent from ``osc.bands``.

The bench's runs are grouped into tasks that share its ngspice workers
(``benches/lib/pool.tcl``). A run holds a worker from its start until its process ends,
so ``BENCH_WORKERS`` bounds the processes of all tasks together. A freed worker goes to
the waiting task of highest priority. The two chains of runs that each wait for the one
before come first: the ring's window, tuning curves, ISF, noise and trim runs, and the
sense flop's decision search. The runs that need the window (pump, PFD, filter,
regulator, divider at the ring's top) come next, and the runs that need nothing from
either (DTC, divider delay, pushing, edge noise) fill the remaining workers. The relock and spur
runs of ``model.report`` are spread over ``MODEL_WORKERS`` processes, which the bench
sets to its own worker count. Every run is deterministic in its own seed and arguments,
so the figures do not depend on the order or the worker count.

.. list-table:: Pushing runs
   :header-rows: 1

   * - Block
     - Edge timed
     - Load
   * - ``refbuf``
     - ``ref_in`` to ``ref_sq``, rising, 2 ns period from 50 Ω
     - ``dtc`` at code 128 and 2 fF on ``clk_ref``
   * - ``dtc``
     - ``ref_sq`` to ``out`` at codes 0, 32, 64, 128 and 255, one run a code: two rising
       edges of a 4 ns period, 2 ns high, both timed, the run ending at 6 ns
     - ``pfd`` and ``sense_ff`` inputs
   * - ``mmd``
     - 5 GHz clock to the modulus output ``m0`` of the TSPC chain, ratio 16
     - 3 fF on ``div_clk``
   * - ``retime_ff``
     - clock to ``q``, data toggling a quarter period after the clock
     - 3 fF
   * - ``outbuf``
     - input to output at 6 GHz
     - 10 fF serializer input

Every net between two blocks of a pushing run, and between a block and the load that
stands for its next stage, carries ``cwire`` to ground, as in ``fracn_analog``. The DTC
runs on the reference's 2 ns high time, which code 255 at the slow corner needs (1.34 ns
of delay), and on its 2 ns low time: with 1 ns low, ``n2`` had not recovered at code 255
and the second edge came 9 ps early. Both edges of a run are timed, the first from the
operating point. Each DTC run simulates 6 ns at each supply, against 6.2 ns of the single
2 ns-period run at code 128 that it replaces. Run side by side at the slow corner, the
code-128 deck took 27.7 s of CPU against 27.8 s for the replaced one with the same wire
loads.

Loop mode
---------

``tclsh benches/model.tcl loop``, the ``model_loop`` bench, measures only what the
linear loop reads: the window, the preset, the tuning curves that band search visits and
the lock points on them, the pump currents of every code, the filter with the gear's
share of R1, and the regulator's transfer. Each is measured by the same procedures and
tasks as in the whole bench, so the mode's figures equal the whole bench's. It writes a
``params.json`` with those fields alone (the pump without ``reset_pulse_s``) and runs
``python3 -m model.report --loop`` on it, which checks only the loop's fields and prints
the channel and gear lines with ``bw_mhz``, ``pm_deg`` and ``gear_pm_deg``. R1, C1 and C2
are read from the ``lpf`` netlist as in the whole bench, so a changed drawn value moves
the rows. The divider's delay is not measured, since the linear loop holds only the PFD's
half-period sampling delay, and 25 ps of divider delay would take 0.05° at 6 MHz.

.. list-table:: Loop mode against the whole bench (``signoff sim``, typical on a9aedc5, slow and fast on 69cbd98; the whole bench from CI run 13)
   :header-rows: 1

   * - Corner
     - ``pm_deg``
     - ``gear_pm_deg``
     - Whole bench
     - Workers
     - Wall time
     - CPU
   * - typical
     - 62.1233
     - 59.0495
     - 62.1233, 59.0495
     - 2
     - 172 s
     - 259 s
   * - slow
     - 57.9099
     - 56.4017
     - 57.9099, 56.4017
     - 1
     - 165 s
     - 165 s
   * - fast
     - 61.2449
     - 56.6099
     - 61.2449, 56.6099
     - 1
     - 267 s
     - 267 s

The rows ``loop_pm`` and ``loop_gear_pm`` hold both margins at the specification's 55°.
A planted fault reruns its row at every corner, and the filter fault ``lpf_c2_decade``
(C2 drawn at 160 pF) is aimed at ``loop_pm``, because the whole bench takes about 25
minutes of wall time a corner. With that patch the mode gave 11.52° and 23.51° at the slow
corner and 25.39° and 27.82° at the fast corner (``pm_deg`` and ``gear_pm_deg``,
``signoff sim`` on 69cbd98, one worker).

Ring sensitivity
----------------

The ring's sensitivity is measured with the regulator replaced by a source that holds
``vdd_ring`` at the value the regulator gives at the lock point (``vco_fixed``, built
from the ``vco`` level without its ``vreg`` instance). The ring, its three
``clkrestore`` taps, ``outbuf`` on ``clk_out`` with 10 fF, and the divider's clock gates
on ``clk_div`` are all in place. With the regulator in the run, every kick and every DC
step moved ``vdd_ring`` through 20 pF and settled over several nanoseconds, so each
kick's phase step spilled into the next kicks and the DC-shift windows (see
Design failures). The regulator reaches the model through its own transfer
functions instead. Node ``ring1`` is kicked and measured; the three stages are
identical, so the noise records of ``ring1`` are repeated for ``ring2`` and ``ring3``
with ``measured_at`` naming the node that was simulated. A device shared by the stages
(the enable foot) is the exception, described under Device noise.

Every ring transient uses trap integration at 200 steps a cycle and starts from a
definite state with 1 ns to settle.

``q_max`` is the node's mean capacitance over the twelve bias points (the imaginary part
of the held node's admittance at 1 GHz) times the node's swing in the unkicked run. The
kick charge and the DC current are sized from an estimate of ``q_max`` (the vco's supply
current over three times the frequency) before the runs. Since ``Γ`` and ``c0`` both scale
with ``q_max``, the phase noise does not depend on its exact value.

Kicks
   24 triangular current pulses of 1 % of ``q_max`` into ``ring1``, 2 ps wide, spaced
   2 + 1/24 cycles so that their phases walk once round the cycle. The kicked run's
   crossings of mid-swing are compared with those of an unkicked run with the same
   start, and the step in their mean advance at each kick (taken from one cycle after
   it) gives ``Γ(φ) = 2π Δt/T · q_max/q``, with φ measured from the node's rising
   crossing. ``gamma_rms`` and ``c0`` (twice the mean) follow by trapezoids round the
   cycle. The kicked ISF is then moved by a constant so that its c0 equals ``c0_dc``:
   the kicks give the shape and ``Γrms``, the DC shift the mean. At typical the kicks
   alone gave c0 of −0.16 to −0.10 where the DC shift gave −0.012 to −0.006, which
   moves ``Γrms`` by under 1 %. The raw figures stay in the entry as ``c0_kicks`` and
   ``gamma_rms_kicks``. ``c0_dc`` itself changed by 0.1 % when its sections were made
   2.5 times longer with half the current.

DC shift
   After the unkicked span the same run drives a DC current of 5 % of ``q_max·f`` into
   the node, in three 8-cycle sections (+I, −I, +I) whose frequencies are taken after 2
   cycles each. The two +I sections are averaged, so a linear drift of the frequency
   cancels, and ``c0_dc = 4π q_max (f₊ − f₋) / (2I)``. Kicks resolve c0 only to about
   ±0.03 Γrms, against about 0.004 Γrms a trim step, so ``c0_dc`` is the figure that
   trim decisions use.

Threshold steps
   The widest pull-up and pull-down that drive ``ring1`` each get a run with
   ``delvtrand`` at +5 mV and at −5 mV, 8 cycles after settling. A positive
   ``delvtrand`` strengthens either device type. The device's effective c0 is
   ``4π q_max (f₊ − f₋)/(2·5 mV) / gm`` with ``gm`` its largest over the cycle, signed as
   a node c0 (negative for a pull-down that a positive step strengthens). This is the c0
   that the device's own flicker sees, because it follows the device's own conduction.
   The other devices take c0 from the ISF weighted by their flicker modulating function
   (``c0_source`` says which).

Device noise
   Twelve bias points equally spaced over one cycle of the unkicked run. At each, the
   three ring nodes are held by sources at their voltages there, and ``.noise`` (Sparse,
   since KLU breaks it) gives every device's and resistor's current noise into the held
   ``ring1`` through a 1 Ω transresistance, from 1 kHz to 10 GHz. A source's record is
   its largest density over the bias points at each frequency. Its noise modulating
   function is the white floor (the median of the top decade) at each point over its
   largest, and ``gamma_rms`` is the rms of the ISF times that function. Sources that
   never reach 0.1 % of the node's total are left out. The regulator and bias devices
   are not in these runs; their noise reaches the ring through ``vreg.noise_v2_per_hz``.

Shared devices
   The enable foot (``MEN``) sits under the pull-downs of all three stages, so its
   noise current moves every stage's current at once. ``isf::shared`` finds such
   devices in the ring's netlist: no ring node on the device's channel, and every other
   channel net of it (rails aside) shared with devices that reach each of the ring
   nodes. A foot voltage change draws current out of each node whose pull-down
   conducts, so the three contributions have one sign. An AC current into the foot at a
   bias point with all three stages partly on (typical corner, band 8, 1 MHz, a run
   outside the bench) gave currents of one sign into the three held nodes. Node k sees
   at phase φ what ``ring1`` sees a k-th of the cycle later, so the effective ISF is

   .. math::

      \Gamma_{eff}(\varphi) = \sum_{k=0}^{2} \Gamma(\varphi + 2\pi k/3)\, m(\varphi + 2\pi k/3)

   with ``m`` the modulating function over the twelve bias points (four points a
   shift). ``gamma_rms`` and c0 come from ``Γ_eff``, so the amplitudes add before they
   are squared, and the device enters the model once as ``ring:NAME``. Its c0 is three
   times that of one node, which is nine times the flicker power of one node, against
   three times when the stages were counted as independent sources. Its thermal part
   depends on how the three shifted products overlap. The record keeps the one-node
   figures as ``gamma_rms_node`` and ``c0_node``.

Note that the ASAP7 model cards carry no noise parameters, so the flicker noise of
every device is BSIM-CMG's default, not a characterised one. The flicker figures and the
1/f³ corners are therefore only as good as those defaults.

When the table's code of a band differs from code 4, that code gets its own DC-shift,
threshold and noise runs but no kicks. Its ISF is the kicked shape of code 4 moved by
half the difference of the two codes' ``c0_dc`` (``isf_source`` says so).

Trim table
----------

``make trim-table`` runs the ``trim_table`` bench at the typical corner. For every band
and each of the 8 codes, at mid-window, it takes the node's ``c0_dc`` and the drivers'
threshold c0 and flicker coefficients, without kicks. A band's code is the one with the
least flicker upconversion, the sum of K·c0² over the drivers (K the flicker
coefficient of a density K/f). Codes within 5 % of the least (0.2 dB of flicker phase
noise) count as tied, and a tie goes to the least ``|c0_dc|``. The record names both
codes and the upconversion ratio against code 4.

The two figures behave very differently. At typical, ``c0_dc`` moves by about 0.004 a
code, while the drivers' own c0 stay large at every code (+0.321 for the pull-up and
−0.401 for the pull-down at typical in CI run 13, on c9c6be1), so their upconversion changes by a few percent at most over the whole trim range.
The node's c0 is the sum of two large and nearly opposite device lobes; each device's
flicker is independent of the other's and sees its own lobe, so balancing the node does
not balance either device (Hajimiri and Lee, A General Theory of Phase Noise in
Electrical Oscillators, section on cyclostationary noise sources). Within the 5 % tie, the table therefore follows the node's c0.

Only a run over all 16 bands writes the register defaults through
``scripts/write_trim_table.tcl``, and ``TRIM_BANDS`` narrows a run for a check. Every
run is appended to ``runs/trim_table.txt`` with the bench's own log, failures too.

Timing noise at the PFD
-----------------------

``ref_noise`` holds every source of timing noise at the PFD's two inputs. The charge
pump's output current noise with both sides on, as during the PFD's reset pulse, is
taken from ``.noise`` at mid-window and code 7 (the white floor), weighted by the share
of the reference cycle that the reset pulse lasts, and referred to time by the pump's
charge per second of phase error (``Icp·fref``).

The edges of ``refbuf`` and ``dtc`` reach the PFD on the reference path, and those of
``mmd`` and ``retime_ff`` on the feedback path. ``noise::edges`` takes each block as
its pushing run builds it (next stage as load, ``dtc`` at codes 0, 32, 64, 128 and 255), with
the nodes that switch on the timed edge listed in ``noise::edges``. A block added to a
path joins with one entry there.

.. list-table::
   :header-rows: 1

   * - Block
     - Path
     - Switching nodes
   * - ``refbuf``
     - reference
     - ``refb``, ``ref_sq``
   * - ``dtc``
     - reference
     - ``n1``, ``n2`` (the loaded node), ``n3``, ``out``
   * - ``mmd``
     - feedback
     - ``mb`` and ``m0`` of the first ``tspc23``
   * - ``retime_ff``
     - feedback
     - ``qb``, ``q``

A transient gives each node's switching point, its first crossing of mid-supply after
the timed edge, where the node's slew ``S`` and swing are read. A node that swings less
than half the supply has not switched in the run, and fails it. The DTC's edge is the
second of its pushing run (after 2.5 ns), in the state that the transfer runs measure.
A ``.noise`` deck
then holds the node at its crossing and the stage's inputs (the gates of the devices
channel-connected to the node) at their values there. Every other net is held at its
value by a source behind a 1 MH inductor, which fixes the bias and leaves the net free at
the analysed frequencies. The node's current noise is read through a 1 Ω
transresistance, with its capacitance ``C`` at 1 GHz and its conductance ``g`` at 1 MHz.
Every deck stays on Sparse, since KLU breaks ``.noise``.

The node is driven by ``I = C·S`` and gathers noise charge from the start of its edge,
``τ = swing/2/S`` before the crossing, less what ``g`` bleeds away. That charge over
``C`` is the voltage error at the crossing, and over the slew it is time:

.. math::

   \sigma_t^2 = \frac{B}{2 I^2}\,\frac{C}{2g}\left(1 - e^{-2g\tau/C}\right),
   \qquad
   S_{t,flicker}(f) = \frac{K}{f^a}\left(\frac{C}{g I}\left(1 - e^{-g\tau/C}\right)\right)^2

with the current density split into its white floor B and flicker ``K/f^a`` as the
ring's device noise is (both factors tend to τ for small ``g``). The stages' variances
add. The edge is sampled once a reference cycle, so its white part enters the model as
the one-sided density ``2σ_t²/fref`` and its flicker part as the stages' sum, refitted
as one power law from 1 kHz to 1 MHz. The DTC's entries of every code go to
``dtc_edges``, and the model takes them over each channel's codes. The model report
prints each block's line and a ``jitter by group`` line, with the DTC among the
reference edges.

The divider's output ``m0`` is retimed by ``retime_ff`` on the ring clock, so its own
jitter reaches ``div_clk`` only where the retiming margin is lost. It is counted on the
feedback path all the same, which reads high.

The edge lines, and the enable foot summed over the stages, were run at the slow corner
(``model`` bench on a691a60) and at typical (on 4111dbf); their figures are in the
datasheet's model section, beside the table of CI run 4 that predates them. The DTC's
edges at five codes were run at every corner on 1598615 (under DTC codes of a channel).
