Phase-domain model
==================

The model (package ``model``, NumPy and SciPy) reads only what the block benches
measure at one corner, from the parameter file that the ``model`` bench writes
(``params.json``). Its figures are model figures. Random jitter and phase noise are
estimates from simulated sensitivities and device noise.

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
     - ``r_ohm``, ``c1_f``, ``c2_f``, already scaled by the corner's spread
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
     - delay pushing of ``refbuf``, ``dtc``, ``mmd``, ``retime_ff``, ``outbuf``
   * - ``ring_pushing_hz_per_v``
     - df/dvdd_ring at the lock point
   * - ``isf``
     - per kick run: ``band``, ``trim``, ``freq_hz``, ``qmax_c``, ``phase``, ``gamma``,
       ``gamma_rms``, ``c0``, ``c0_dc`` (from the DC-shift run, or null)
   * - ``noise``
     - per device: ``name``, ``band``, ``trim``, ``freq_hz``, ``current_a2_per_hz`` (one-sided,
       into the ring node), ``gamma_rms``, ``c0`` (the device's effective values)
   * - ``ref_noise``
     - per reference-path source: ``name``, ``time_s2_per_hz`` (one-sided timing noise at
       the PFD input); may be empty
   * - ``trim_table``
     - the 16 trim codes the registers hold at reset

``tests/cases/params_typical.json`` is a complete file for the tests, written by
``tests/cases/make_params_typical.py`` from the datasheet's typical figures and the plan's
targets. It is not a bench run.

Ring phase noise from the ISF
-----------------------------

A white noise current of one-sided density ``S`` (A²/Hz, as ``.noise`` reports it)
injected at a node whose impulse sensitivity function has rms value ``Γrms`` makes
the phase a random walk. With ``q_max`` the node's maximum charge swing, the
single-sideband phase noise at offset ``Δf`` (in Hz) is

.. math::

   \mathcal{L}(\Delta f) = \frac{S \, \Gamma_{rms}^2}{2 \, q_{max}^2 \, (2\pi\Delta f)^2}

summed over every source. Writing ``4 q_max² Δf²`` in the denominator, with ``Δf`` in
Hz, reads 13 dB high, and reading ``Δf`` as an angular frequency in that form reads
3 dB low. The model's test therefore checks the absolute level against a simulated
random walk driven by a white current of known density, besides the 1/f³ corner ratio.

The 1/f³ corner is the device flicker corner times ``c0² / (2 Γrms²)``, where ``c0``
is the Fourier coefficient of the ISF, twice its mean (Hajimiri and Lee, A General
Theory of Phase Noise in Electrical Oscillators, section IV). The known case: a 1 MHz
device corner with ``Γrms = 0.5`` gives about 320 kHz at ``c0 = 0.4`` and about
3.2 kHz at ``c0 = 0.04``.
