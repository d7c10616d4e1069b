Phase-domain model
==================

The model (NumPy and SciPy) is not built yet; its rows stand in ``signoff/pending``.
It will read only what the block benches measure at the same corner.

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
     - every band at trim code 4 at 0.2, 0.5 and 0.8 of the window, and also at 0.35 and 0.65 for the bands that the channels use (``osc::measure``, with the regulator)
   * - ``pump``
     - UP and DN current of every code at mid-window (``cp::currents``), and the PFD's longest reset pulse
   * - ``lpf``
     - the filter's R, C1 and C2 from its netlist, scaled by the corner's ``rscale`` and ``cscale``
   * - ``dtc``
     - the rising-edge delay of every code behind ``refbuf``, loaded by the PFD and sense flop (``dtc::curve``)
   * - ``sense``
     - the sense flop's clock delay behind the reference at skew code 0 (``offset_s``), and its mean skew step
   * - ``div``
     - clock to ``div_clk`` delay at 5 GHz, and ``fmax_hz``: the ring's top frequency (band 0 at the top of the window), at which the divider must count every ratio or the bench fails
   * - ``vreg``
     - the regulator's ``vdd_ring`` per ``vc`` and per ``vdd`` and its output noise, from the regulator procedures on the real ``cgm_bias``
   * - ``pushing_s_per_v``
     - change of a block's delay per volt of its own supply, stepped by ±10 mV, the block loaded by its next stage (table below)
   * - ``ring_pushing_hz_per_v``
     - df/d``vdd_ring`` between the tuning points around the lock point, the largest over the channels
   * - ``isf``
     - the ring's ISF, ``q_max`` and c0 at the lock point of each band that the channels use, for code 4 and the table's code
   * - ``noise``
     - each device's current noise into a ring node, with its own ``Γrms`` and c0
   * - ``trim_table``
     - the register defaults, read from ``rtl/fracn_trim_table.svh``

Each channel lands on the slowest band whose frequency at ``preset_v`` is at or above
N·fref, as band search does, and locks where that band's curve crosses N·fref.

.. list-table:: Pushing runs
   :header-rows: 1

   * - Block
     - Edge timed
     - Load
   * - ``refbuf``
     - ``ref_in`` to ``ref_sq``, rising, 2 ns period from 50 Ω
     - ``dtc`` at code 128 and 2 fF on ``clk_ref``
   * - ``dtc``
     - ``ref_sq`` to ``out`` at code 128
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

Ring sensitivity
----------------

The ring's sensitivity is measured with the regulator replaced by a source that holds
``vdd_ring`` at the value the regulator gives at the lock point (``vco_fixed``, built
from the ``vco`` level without its ``vreg`` instance). The ring, its three
``clkrestore`` taps, ``outbuf`` on ``clk_out`` with 10 fF, and the divider's clock gates
on ``clk_div`` are all in place. With the regulator in the run, every kick and every DC
step moved ``vdd_ring`` through 20 pF and settled over several nanoseconds, so each
kick's phase step spilled into the next kicks and the DC-shift windows (see
``doc/failures.rst``). The regulator reaches the model through its own transfer
functions instead. Node ``ring1`` is kicked and measured; the three stages are
identical, so the noise records of ``ring1`` are repeated for ``ring2`` and ``ring3``
with ``measured_at`` naming the node that was simulated.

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
code and passes through zero near codes 1 and 2, while the drivers' own c0 stay near
+0.39 (pull-up) and −0.37 (pull-down) at every code, so their upconversion changes by
about 1 % over the whole trim range. The node's c0 is the sum of two large and nearly
opposite device lobes; each device's flicker is independent of the other's and sees its
own lobe, so balancing the node does not balance either device (Hajimiri and Lee, A
General Theory of Phase Noise in Electrical Oscillators, section on cyclostationary
noise sources). Within the 5 % tie, the table therefore follows the node's c0. Only a run over all 16 bands
writes the register defaults through ``scripts/write_trim_table.tcl``; ``TRIM_BANDS``
narrows a run for a check. Every run is appended to ``runs/trim_table.txt``, failures
too.

Reference-path noise
--------------------

``ref_noise`` holds the charge pump alone. Its output current noise with both sides on,
as during the PFD's reset pulse, is taken from ``.noise`` at mid-window and code 7 (the
white floor), weighted by the share of the reference cycle that the reset pulse lasts,
and referred to time by the pump's charge per second of phase error (``Icp·fref``).
The jitter of ``refbuf``, the DTC and the divider edges is not measured, so the model
leaves out their 0.4 ps budget line.
