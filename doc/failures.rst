Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are grouped by block, in
the order in which the failures were met.

Closed loop
-----------

Behavioural loop, time reversal in the co-simulation
   The first fractional settling run with every block behavioural locked, but the Icarus
   divider printed "time reversal" several times per microsecond and one later run ended
   on "Timestep too small". Cause: ngspice rejects a time step after the divider has
   already seen a ring edge, and Icarus cannot step back. Fix: the closed-loop runs load
   the divider and the modulator as Verilator libraries, which showed no reversal.

Behavioural dtc glitch at the residue wrap
   Once every 256 cycles the phase error jumped by about 200 ps. Cause: the behavioural
   dtc compared a live ramp with the code, and the code rose a few ps after its own
   output edge, so the output fell and rose again. Fix: the behavioural dtc holds its
   code while the input is high, as the switched loads of the real one do.

Behavioural blocks on a transistor driver
   With the transistor refbuf, runs stopped on "Timestep too small" at the reference
   edges. Causes: the behavioural dtc and pump switched with conditional expressions,
   and the 50 ohm source drove a bare gate. Fix: smooth (tanh) switching in every
   behavioural block, and 200 fF of pin and ESD capacitance at ``ref_in``.

Time step on ASAP7
   Settling runs with transistor blocks stopped on "Timestep too small" at the
   reference edges, at every maximum step above 5 ps. Cause: internal nodes of the
   BSIM-CMG devices without a DC path during Newton iterations, and the default charge
   tolerance, far above the charge of fF nodes. Fix: ``rshunt=1e10`` with
   ``chgtol=1e-16``, and a pulse source whose corners restart the step at every edge
   (a smooth source let long steps run into the edges).

DTC output glitch in lock
   With every block but the ring and divider on transistors, the phase error jumped by
   150 to 340 ps every few hundred cycles. Cause: in lock the new code reaches the DTC
   60 ps after the feedback edge, that is just after the DTC's own output edge, while
   its loaded node is still ramping; switching a capacitor onto that node pulls it back
   under the receiver's threshold, and the output falls and rises again. Fix: the DTC
   latches its code while its input is high, so the code only moves while the loaded
   node rests at vss.

Behavioural divider miscounts
   A settling run counted 19 ring edges in one cycle. Cause: the co-simulated counter
   cannot step back when ngspice rejects a time step after a ring edge. Fix: the
   behavioural divider is an XSPICE state machine, which steps back with ngspice; only
   the modulator, clocked at 250 MHz, stays co-simulated.

Constant outputs of a Verilator co-simulation
   In the ten-cycle run the divider counted 16 and 17 instead of 20 and 21. Cause: the
   Verilator shim passes only outputs that change, so a ratio bit set by constants
   alone never reached ngspice. The count check had compared the counts with the same
   bits and passed. Fix: the wrapper applies its settings just after time 0, and the
   count check also holds every count to NINT or NINT + 1.

Operating point of the whole transistor loop
   The ten-cycle run found no operating point. Cause: the dynamic nodes of the TSPC
   divider have no DC path. Fix: the run starts with ``uic`` from the operating point
   of the blocks that hold state (bias, pump, filter, preset, regulator) at the lock
   voltage, and the logic-level nodes settle in the first nanoseconds.

Preset and filter
-----------------

Pass-gate leakage
   PMOS pass gates leaked 64 nA into vc at the slow corner and 125 °C with vc at 0.50 V,
   since a PMOS with its gate at vdd is held off by only vc − vdd. Fix: NMOS slvt pass
   gates, with the divider midpoint held at vdd while off: 2.3 nA.

Preset value moving with corner
   A PMOS enable switch on the top resistor moved the preset by −3.4 mV (slow) and
   +1.7 mV (fast), because its resistance does not follow ``rscale``. Fix: a large NMOS
   switch on the bottom side, its typical resistance taken out of the bottom resistor.
   The value now stays within 0.8 mV of 17/28 of vdd.

Preset against the passives' spread
   The preset sat +0.123 of the half-window above the window's middle at the fast
   process, 0.735 V and −40 °C with passives at 1.2, because every element of its stack
   scaled together with ``rscale`` (the entry "Preset high at the fast process with
   passives at +20 %" under Crossings of the specification's ranges gives the cause).
   Fix: a 36-fin lvt NMOS sink from the output node to the switch, whose current is set
   by the device rather than by a resistor, so its drop in the top resistor grows with
   ``rscale`` and the level falls as the passives rise. The stack was then refitted over
   the three corners at both temperature ends and the four crossings. The first attempt
   (sink of 26 fins, 60 Ω and 200 Ω, 240-fin replica, 950-fin diodes, 2.5 mA at the slow
   corner) met every offset but left the slow corner at −40 °C 1.05 mV from its final
   value at 200 ns, against 1 mV (``preset`` bench at ss_0p665v_125c on 1ac5f5c with the
   cell changed, not committed). The second scales every element of that stack by 1.4 in
   conductance (43 Ω, 143 Ω, 336 fins, 1330 fins, 36 fins), which keeps the level and
   lowers the source resistance into C1, and its figures are in the preset table of the
   cell descriptions.

Operating point with en low
   The leakage deck fell back to gmin stepping and logged a singular matrix. Fix: a
   ``.nodeset`` of the cell's inner nets in the en-low state.

Braces in xschem values
   xschem netlisted ``value={500*rscale}`` without its closing brace. Fix: the braces
   are escaped in the schematic.

Reference path
--------------

DTC transient aborts and noisy delays
   Runs stopped on "Timestep too small" and delays moved by 0.1 to 0.5 ps with the
   maximum step. Cause: internal BSIM-CMG nodes without a DC path, and a default charge
   tolerance far above fF node charges. Fix: ``rshunt=1e10``, ``chgtol=1e-17``,
   ``trtol=3`` and a 20 ps maximum step; delays agree with a fixed 0.5 ps step to 0.01 ps.

DTC bench too slow
   256 codes at a fixed 1 ps step took 900 s of CPU a corner. Fix: one loaded node
   (26 devices) and error-controlled steps: 150 to 190 s.

Short LSB
   Bit 0 was about 8 % short, since the wire load on every bottom plate took the same
   amount off each switched capacitor. Fix: a 2 fF unit and 0.15 fF added to each bank
   capacitor.

Full scale
   111 ps at the fast corner against 286 ps. Fix: a weak 7-fin PMOS driver on the loaded
   node: 357 ps at the fast corner, 1263 ps at the slow one.

History in the delay
   At the slow corner the loaded node did not return to vss in the low phase, so each
   edge depended on the previous code (80 ps peak INL). Fix: the driver NMOS is four times
   the PMOS. The peak INL is still a smooth bow of 1.7 to 7.9 ps, listed as unmet.

Phase detector and pump
-----------------------

Singular operating points in the pump deck
   Gated pass nodes floated during Newton iterations. Fix: one DC sweep with
   interpolation, and full pass gates in ``cp``.

Bias start-up at ff and −40 °C
   An rvt PMOS start-up stack left a near-floating node, and an slvt pfd made the
   combined operating point fail at some vc. Fix: an lvt start-up stack of 40 nm, and
   the pfd on lvt.

UP lost at the falling reference edge
   The first pfd formed UP as ref AND state and gave 11 µA where 42 µA was due. Fix: the
   output is cleared only through the state node, with weak keepers on long pulses.

Pump mismatch at the slow corner
   5.7 % from the DN switch drop. Fix: 8-fin DN switches: 2.6 %.

Floating trim capacitors in ``sense_ff``
   Trim capacitors with their switch off floated at DC. Fix: a hold-down NMOS on every
   unused trim node.

Skew trim not monotonic at the MSB
   The sign bit's switches were driven by a weak inverter whose gate followed the clock.
   Fix: one repeated unit a step, with local bit buffers sized to each group.

Reset pulse spread
   The pfd reset pulse spans 23.5 to 41.3 ps over corners against 25 to 40 ps, since a
   gate-delay path spreads 1.72 times between the extreme corners. Listed as unmet.

Oscillator
----------

Start-up drift
   A ring started from a forced operating point drew twice its running current, vreg
   overshot and the frequency drifted 8 to 10 % over 6 ns. Fix: a pilot run on an ideal
   supply gives the running current, and a loaded regulator operating point sets the
   starting voltages.

Time step
   A 4 or 8 ps maximum step aborted at the ring start. Fix: a 2 ps ceiling.

Pass device leakage
   An slvt pass device leaked past the ring current at 0.21 V and 125 °C. Fix: an lvt
   pass device of 2400 fins.

Compensation
   1 pF of compensation gave 49 MHz of regulator bandwidth. Fix: 0.3 pF with 20 pF of
   decoupling on ``vdd_ring``.

Buffer operating point
   Gmin stepping reported a singular matrix at the ``clkrestore`` input. Fix: a
   ``.nodeset`` of the buffer nodes at vdd/2.

Pilot at the top of the fast corner's window
   The pilot run at 0.59 V, −40 °C ended on "Timestep too small" at the ring footer.
   Fix: ``rshunt=1e10``, ``chgtol=1e-16`` and ``reltol=1e-4`` in the oscillator decks.

Benign operating-point warning taken for a failure
   In CI run 2 the oscillator run at typical, 125 °C, band 0 and 0.245 V was failed by
   the bench's log check on "singular matrix", though gmin stepping then completed and
   the run gave its data. Fix: the log check drops that warning when a stepping method
   completes; an operating point that still fails reports an error of its own.

Band for the gain figure
   Choosing the band by the geometric mean of its end frequencies picked band 0. Fix:
   band 8 is measured at mid-window and the others scaled by their ratio at the top.

Ring noise values of a run under a convergence aid
   With the fast corner's derived table (code 5 in band 13), the ``model`` bench failed
   with "60 gm values of xvco.xring.nmp1, expected 12" (``make corner-table`` on
   597b227). One of the twelve bias points of band 13's ``.noise`` deck at 0.4135 V
   found no operating point, so the deck ran again under each convergence aid in turn
   up to ``rshunt=1e9``, and every run appended its gm values to the same file. Fix:
   the deck's first print empties the file, so only the last run's values are read (on
   7dd39de), and the trim scan's node-capacitance deck does the same. That deck's
   figures carry the 1 GΩ shunt on every node.

Divider
-------

TSPC charge sharing
   With the clock transistor on the supply side of stage 1 and the ground side of stage
   3, internal nodes sagged and cell 1 divided by 1. Fix: the clock transistor sits next
   to the output node in both stages.

Ratio read race
   The cells read their program bits up to seven input cycles after the ``div_clk``
   edge, inside the logic's settling window. Fix: four capture flops clocked by cell 1's
   ``modout``, which make the ratio latency exactly two cycles.

Operating point
   TSPC storage nodes have no DC path. Fix: block runs start with ``uic`` and a 100 ps
   supply ramp.

Step exactly one fiftieth of the period
   A maximum step that divides the clock period lands next to the clock breakpoints and
   ends on "Timestep too small". Fix: steps rounded to 0.1 ps, and a run that fails so is
   repeated with half the step, at most three times, counted in ``step_retries``.

Output buffer too slow
   The fall edge was 25.2 ps at the slow corner. Fix: 4/3 then 16/12 fins: 16 ps.

Logic and co-simulation
-----------------------

Reset never reached
   An initialiser of ``rst_n`` makes no edge, so the asynchronous-reset flops stayed
   unknown. Fix: the wrapper drives ``rst_n`` high first and asserts it after time 0.

Icarus release
   ngspice refused an image built by an older iverilog. Fix: ``scripts/logic.tcl``
   checks the iverilog release against ngspice's ``libvvp`` before building.

Missing image
   A missing image made ngspice hang. Fix: the image is checked before the run.

Late edge through ``adc_bridge``
   An edge was reported up to 100 ps late when ngspice stepped over a 2 ps pulse. Fix: a
   50 ps step ceiling in that deck.

Ratio latency
   The first RTL assumed a one-cycle divider latency; the divider takes two. Fix: the code
   is computed from the residue held before the edge, and the model carries the latency.

vlnggen library name, Verilator timescale
   vlnggen named its output after an argument ending in ``.v``, and Verilator refused a
   timescale set in one file only. Fix: ``scripts/logic.tcl`` writes one ``.v`` that sets
   the timescale and includes the sources.

Lock before LMS convergence
   The datasheet said that ``lock`` rises once the loop has calibrated itself. At the
   slow corner a cold start (CTRL 0x1B) from the reset DTC_GAIN of 299 at
   N = 20.00390625, where one period is about 162, gives the LMS step at most 16 windows
   before its 4095-cycle time-out, and a time-out sets no flag. In a cycle-by-cycle run
   of this logic in Icarus around a loop fitted to the slow corner's transistor blocks,
   made outside the project's benches, the step timed out at a gain of 247, ``lock``
   rose at 27.5 µs, and the spur stayed above −32 dBc for about 82 µs while the
   background LMS walked the gain to 157. Started from 162, the same run settled in the
   LMS step. Cause: no project run starts LMS from the reset gain at the slow corner on a
   channel whose residue wraps slowly. Fix: the datasheet says when ``lock`` rises and
   that a time-out sets no flag. The logic is unchanged.

Phase-domain model
------------------

Plant phase lost at stiff steps
   Simpson's rule over a 0.25 ns step read the ring rate before a pump pulse had moved
   ``vc``, so a loop with a tiny C2 settled 10 % fast, and a crossing solve that met its
   root exactly jumped to the middle of the step. Fix: the phase is integrated exactly
   over each step with the rate linear in the regulated voltage, and the solve stops on
   its root before it updates.

Relock from a quarter-window lock point
   With the typical test case (Kv/f of 6 per volt), a lock point a quarter of the window
   from the preset is 40 to 70 % off frequency at the close, and relock takes 2.6 µs
   against 2 µs. Not fixed: the figure depends on the measured tuning curves, and band
   search normally leaves the lock point within half a band step of the preset.

LMS without its high-pass
   In the model, sign(h − ½) as the regressor drives a 5 % gain error further off at
   N = 20.00390625 in both directions (design review DR-2), and sign(h − lowpass(h))
   brings it back. Kept as a test.

Spur read at the harmonics alone
   The spur run read the output error only at the harmonics of one fractional period, over
   its last 1024 cycles. In lock, LMS moves the gain by one step a window, and where a
   window is one residue wrap (N = 20.00390625 and 23.99609375) the gain dithers over two
   to eight wraps, so the largest line lay at a half or a quarter of the fractional
   frequency, out of sight. At typical the row read −48.6 dBc where the largest line was
   −45.9 dBc, and at the slow corner −46.1 dBc where it was −38.9 dBc (``model`` bench
   on 844ed4a). Fix: the spur is the largest peak of the error's spectrum over whole LMS
   windows of 8192 cycles or more, at every offset from one bin to fref/2, with a test
   whose sub-harmonic line outgrows the harmonics.

Spur read from one LMS start
   In lock the background LMS settles into a limit cycle of the gain, one step a window,
   and on channels whose residue wraps every 256 cycles the cycle it settles into depends
   on where the wrap stands when the LMS step starts. That start follows from the lengths
   of the steps before it, which the logic does not control, but the spur run started
   every channel at one point. At the slow corner N = 23.99609375 read −38.91 dBc at
   244 kHz (gain 131 to 133) where other starts settle into an eight-wrap cycle (gain 130
   to 134) at −33.98 dBc and 122 kHz, and at typical −45.90 dBc where the worst start
   gives −39.47 dBc (``model`` bench on 844ed4a and on d567e3b). Fix: each fractional
   channel runs from 16 starts spread over one wrap and its figure is the worst, with a
   test on the slow corner's test file that asks the row to equal the worst of eight
   starts. Every start of the wrap, one by one, on that file and on the slow corner
   bench's own file (``runs/spur_starts.txt``), gives no line above the worst of the 16.

Ring's own supply pin left out of the supply path
   The regulator-and-ring path of ``dj`` took the ring's pushing with only ``vdd_ring``
   moving. The ring's ``vdd`` pin biases the band capacitors' bottom plates, the logic
   drives its enable and code gates at ``vdd``, and the restoring buffers run on ``vdd``.
   With ``vdd_ring`` held, ``vdd`` pushes the ring by 35 to 154 MHz/V over the channels'
   lock points at the slow corner, against 248 MHz/V through the regulator, in the same
   sense. ``dj_pp_ps`` went from 2.54 to 3.35 ps pp there (``model`` bench on 844ed4a).
   Fix: the ``model`` bench measures that pushing at each channel's lock point and the
   model adds it to the rail path. Whole-vco runs outside the benches at the slow corner
   (regulator, ring, buffers and the real ``cgm_bias`` on one ``vdd``, ``vc`` held, 40 ns
   runs read after 20 ns) gave 260 MHz/V at the lock point of N = 16.0625 and 493 MHz/V
   at that of N = 24.0, where the model takes 402 MHz/V for every channel. With those
   figures ``dj`` would be 2.60 and 3.06 ps pp at those channels, within the model's
   3.35. The regulator's ``vdd_ring``/``vdd`` in those runs was 0.0083 and 0.0111 against
   the 0.0082 that the model takes from mid-window.

Preset and control window
-------------------------

Preset a fixed share of vdd
   The preset was 17/28 of vdd, which put it at +0.45 of the half-window at the slow
   corner and 125 °C. Cause: the control window moves with temperature (its middle
   falls 40 to 60 mV from −40 to 125 °C at the typical and slow corners) and hardly
   with vdd at −40 °C, while a resistive divider follows vdd alone. Fix: a stack of two
   slvt NMOS diodes, the device of the error amplifier's input pair, fed from vdd
   through 48 Ω with 80 Ω beside the stack. Its fin count sets the current density at
   which the stack falls with temperature as fast as the window does.

PMOS diode as the headroom replica
   A PMOS diode from vdd, meant to copy the pump's PMOS headroom, moved the preset the
   wrong way with temperature (−0.34 to +0.37 of the half-window from −40 to 125 °C at
   the slow corner in the best divider tried). Cause: a diode's source-gate voltage falls
   with temperature, while the headroom the pump needs grows. Fix: the vdd side of the
   preset is a plain resistor to vdd, and the temperature slope comes from the NMOS
   stack alone.

Ring band bank and output clock
-------------------------------

Band bank spanning too little
   The first-cut bank (220 fF fixed load, 300 fF bank) spanned 1.7 times, so band search
   ended on band 0 at the slow corner and band 15 at the fast one. Removing the fixed load
   alone left band 0 at 12.8 GHz at the slow corner, 125 °C and the upper quarter point
   of the window, twice what is needed, and band 15 at the fast corner's lower quarter
   point far above 4 GHz. Cause: with 40 nm gates the self-loaded ring is much faster than
   the band, so only a fixed load could bring it down. Fix: 70 nm stage devices (twice the
   fins, to keep the current), no fixed load, and a 19 fF bank LSB. At 125 °C band 0
   reaches 6.43 GHz at the slow corner's upper quarter point and band 15 3.27 GHz at
   the fast corner's lower quarter point.

Bank size against step size
   A binary bank of 15 equal steps that spans r times has its largest step, (r − 1)/15,
   at band 0, so steps of 5 % or less allow r ≤ 1.75, while a bank as large as the node's
   own capacitance gives r ≥ 2. The bank capacitors also follow ``cscale`` while the
   devices do not, so r is largest at the slow corner. The bank is sized for 5 % steps
   at the slow corner at the top of the window (1.73 times there, 0.66 of the node's
   effective capacitance at typical). At the bottom of the window the devices' gate
   capacitance falls and the span grows to 2.0 to 2.4 times, with steps up to 8.8 %. At
   mid-window the slow corner spans 1.93 to 1.98 times, which puts about 6 % on the
   first step.

Duty cycle of the restored clock
   The oscillator bench read up to 59 % duty cycle at the divider clock. Cause: each run
   started from the stopped ring's operating point, where the coupling capacitor of
   ``clkrestore`` holds the charge for a ring node at a rail rather than at its mean, and
   the coupling settles with RF·CC (2.9 ns at the slow corner) while the run lasted
   2.6 ns. In runs of 10 to 12 ns the serializer input settled to 49.4 to 50.0 % at every
   corner tried. Fix: the bench starts each coupling node at the trip point of
   ``clkrestore``'s first stage, less half of vc or plus half of vc as its ring node
   starts low or high, and takes the duty cycle in runs of 8 ns after 4 ns, where both
   halves must agree within 0.3 %.

Landing at 125 °C
   With the band bank covering every corner, band search at the preset lands close to
   the preset itself, so the landing follows the preset's distance from mid-window. The
   fixed preset of 17/28 of vdd sits +0.52 of the half-window high at typical and at the
   slow corner at 125 °C, and the landing reached 0.507 at typical, 125 °C. Not fixed in
   the ring: the preset must follow the window.

Band steps read as zero
   The first run printed a span of 1 and a largest step of 0 % at the fast corner. Cause:
   the frequencies came back as integers in Hz, and Tcl divided them as integers. Fix:
   the ratios are taken in floating point.

Regulator
---------

Supply rejection through the bias cell
   With its tail on the real ``cgm_bias``, the regulator rejects supply ripple at 100 kHz
   by 37.4 dB at the slow corner, against 50.4 dB with the bias cell on a separate
   supply. Causes: ``nbias`` moves 0.25 V per volt of ``vdd`` at the slow corner (0.13
   typical, 0.07 fast), since the bias cell's current rises 32 % from 0.60 to 0.74 V, and
   the loop gain is only 25 dB there. A 32-fin pair raised the rejection to 40.2 dB, and
   with a balanced load at twice the minimum length to 41.5 dB, but both slowed the rail
   at the bottom of the slow corner's window: the oscillator bench's ring drifted 3.25 to
   3.35 % against its 3 % limit. Fix: the low-noise regulator below, whose loop gain of
   31 dB at the slow corner gives 41.8 dB, with no drift failure in the oscillator bench
   at either temperature end.

Output noise
   The first cut gives 12.7 nV/√Hz at typical and 17.5 nV/√Hz at the slow corner, flat from
   1 to 100 MHz, against 2 nV/√Hz, because its 22 µA tail gives the pair about 0.2 mS.
   A 1.25 mA tail (288 fins) with a 1200-fin pair in weak inversion, a 1728-fin load at
   the minimum length, a 3600-fin pass device and 64 pF on the pass gate give 2.03 nV/√Hz
   at the slow corner (1.37 typical, 1.04 fast), 71 to 73 degrees and 41.8 to 52.2 dB of
   rejection, for 0.82 to 1.14 mW. It stalled the oscillator bench's operating points at
   first (see below) and is kept since that was mended. The slow corner stays 1.5 % over
   2 nV/√Hz at 1 MHz.

Unbalanced mirror load
   Scaling the tail with the first-cut load put ``dio`` 80 to 320 mV away from ``gate``,
   drove the pair into triode and took the loop gain down to 3.5 dB. Cause: the mirror
   load must run at the pass device's source-gate voltage. Fix: the load is sized at the
   pass device's current density.

Operating point of the 1.25 mA regulator at −40 °C
   The oscillator bench's regulator operating point, loaded with the ring's current
   alone, failed gmin stepping, source stepping and the transient fallback at the fast
   corner and −40 °C (``vc`` 0.551 V, 15 mA load), stopping on ``xreg.tail``. A first
   solve with ``vdd_ring`` held at ``vc`` also misled the loop when its gate was passed
   on, since the held pair balances the gate at ``dio`` (0.51 V) while the pass device
   needs 0.38 V. Fix: the closed loop starts from a ``.nodeset`` of ``vdd_ring`` at ``vc``
   and of ``dio`` and ``tail`` from the held solve, with the gate left free. Every point
   of that bench then converged at the first Newton solve, and the low-noise regulator is
   kept.

Bias filter stalls the operating point
   With a 2 MΩ, 8 pF filter, gmin and source stepping failed in the oscillator bench's
   regulator operating point at the slow corner and 125 °C. The transient fallback
   stopped with the filter node 150 mV short of ``nbias`` at 0.338 V, and failed outright
   at 0.465 V, which stopped the bench. Fix: 200 kΩ with 40 pF, which converges by gmin
   stepping like the first cut.

Residue port broke the Verilator images
   An added ``residue`` output of ``fracn_dsm`` left a pin open in the ``d_cosim``
   wrappers, and vlnggen stops on that warning. Fix: the body moved to ``fracn_dsm_core``
   with the port; ``fracn_dsm`` keeps its old ports around it.

Bandwidth steps counted before they arrived
   The step count began 4 cycles after the step, before the code crossing and
   ``sense_ff`` showed it, so a step taken while ``early`` still carried the last
   overshoot ended at once (counts of 4 among counts of 24). Fix: the count is armed only
   once ``early`` shows the step, at least 6 cycles after it.

Bandwidth update ignored the latency
   ``icp`` was scaled by the whole count, but about 5.5 cycles of each count are latency
   that does not follow the bandwidth. At the fast corner this picked 4.65 MHz where
   4.03 MHz was one code away. Fix: the latency is taken off the count before scaling.

LMS too slow from the reset gain, then too coarse
   With one proportional update a window, LMS moved 10 gain LSBs a window at the slow
   corner against 165 needed from the reset gain (DR-12), and at N = 20.5, where the
   correlation is always full, the same step dithered by 30 LSBs. Fix: one step a window
   by the sign of the balanced estimate, starting coarse and dropping at each turn.

LMS windows split regressor runs
   A window closed as soon as it held 8 samples of each sign, so the short run after a
   residue wrap was cut and one half judged apart; a first wrong decision cost a gear and
   left the fast corner 30 % short. Fix: windows start and close only where the
   regressor changes sign.

LMS wrong way at NFRAC = 16
   After each residue wrap the regressor stays positive for 46 cycles, past the loop's
   first zero crossing at about 18, so equal sign votes over that run moved the gain from
   +5 % to +21 %. Fix: each vote is weighted by the size of its high-pass value, and the
   balance uses the summed weights of each sign.

Model bench
-----------

Regulator in the kick runs
   With the regulator in the ring's kick and DC-shift runs, ``c0_dc`` read 1.97 against
   0.08 from the kicks of the same band, and the period in the DC sections wandered by
   1 % for several nanoseconds after every current step. Cause: each kick and each DC
   step moved ``vdd_ring`` through its 20 pF, and the regulator took several nanoseconds
   to pull it back, so the frequency change of that tail landed in the next kicks and
   in the frequency windows. Fix: the sensitivity runs hold ``vdd_ring`` at the value
   that the regulator gives at the lock point, and the regulator enters the model
   through its measured transfer functions. ``c0_dc`` then read 0.027 against −0.04
   from kicks, within the kicks' resolution.

Split log lines in the noise runs
   A ``gm`` value read from the log of a ``.noise`` run was cut by a note that ngspice
   wrote to stderr in the middle of the line, and the measure failed. Fix: the values
   that a run prints go to a file of their own with ``print ... >> file``.

Symmetry trim and device flicker
   The trim moves the node's ``c0_dc`` by about 0.004 a code, yet the
   flicker upconversion of the ring's drivers changed by only 1 % from code 0 to code 7
   at typical (bands 3 and 12). Cause: each driver's flicker is independent of the
   other's and follows its own conduction, so it sees its own lobe of the ISF (effective
   c0 of +0.39 for the pull-up and −0.37 for the pull-down), and the trim shifts these
   two lobes together rather than cancelling either. No fix in the bench: the trim table
   follows the node's c0 among codes within 5 % of the least upconversion, and the trim
   cannot bring the trimmed 1/f³ corner near a quarter of the fallback one with this
   ring.

Kick run at the slow corner, band 0
   In one model-bench run at the slow corner, band 0's kicks gave a raw c0 of 1.8 and,
   once moved to ``c0_dc`` (0.004), a Γrms of 0.09, where the other band gave 0.90. The
   same band at the same corner, run alone, gave a raw c0 of −0.045 and a Γrms of 0.89.
   The run's files were overwritten before the cause was found. Fix so far: the kicks
   command fails when its raw c0 and ``c0_dc`` differ by more than 0.3 of Γrms, so such
   a run stops the bench instead of reaching the model.

Trim range short of c0 = 0 at typical
   In the 16-band trim-table run at typical (with the regulator of that branch point),
   ``c0_dc`` rose from +0.0015 to +0.0060 at code 0 to +0.031 to +0.035 at code 7 in
   bands 0 to 14, and only band 15 passed through zero (−0.0018 at code 0). Cause: every
   code adds pull-down fins, so the range lies on one side of the balance once the ring's
   own c0 is positive. Fix needed in the ring: trim legs that can also weaken the
   pull-down or add pull-up, so that the range straddles zero at every corner.

Sense flop decision runs resumed from a snapshot
   Every decision run of one case is the same for its first 4.07 ns, so each case was
   run once to 4.05 ns (``stop when``, then ``snsave``) and each arrival of ``div``
   resumed from that snapshot (``snload``, ``resume``), which cut the search's 27 runs
   from about 140 s of CPU to 27 s at typical. ngspice loads a snapshot only from a deck
   that holds no circuit and whose title holds the word "script", and ``stop at`` did
   not stop the run. At typical the decision points came out as before (model bench on
   08c261c), but at the slow corner and 125 °C the offset moved from 3.867 to 4.160 ps,
   the skew step from 0.900 to 0.869 ps and ``spur_dbc`` from −45.42 to −43.45 dBc.
   Cause: the resumed run does not continue the state it was saved from. At the slow
   corner ``early`` jumped to −5.4 mV and ``ref`` and ``div`` to +0.4 mV on the first
   step after the fork, and at 3.87 ps the flop read early (0.585 V at 4.38 ns) where the
   uninterrupted run read late (7.9 mV). At typical the jump was about 1 µV. Fix: none,
   the search runs every delay from time zero as before.

Preset refit and divider range
------------------------------

Preset after the ring and regulator rework
   The two-diode preset with 48 Ω and 80 Ω sat +0.18 of the half-window high at the slow
   corner and 125 °C, and +0.16 to +0.19 at −40 °C (slow and typical). Cause: the window
   moved. Its top is now the pass device's drop at every corner and temperature end
   (0.457 V at the slow corner and 125 °C, below the pump's 0.465 V), and its bottom is
   the error amplifier's floor at −40 °C and the pump's NMOS headroom at 125 °C. With
   resistors alone on the vdd side, the best refit left +0.067 at the slow corner and
   −0.061 at the fast corner, both at 125 °C, because the preset moved 14 mV between
   them where the window's middle moves 30 mV. Fix: a 400-fin lvt PMOS at full drive,
   the pass device's type, in series with 52 Ω on the vdd side, and 84 Ω beside a stack
   of two 1200-fin diodes.

Preset at the fast corner and −40 °C
   A first replica design (400 fins, 62 Ω, 110 Ω, 800-fin diodes) gave −0.048 to +0.047
   at the five points where the bench runs, but about +0.13 at the fast corner and
   −40 °C against a window taken outside the bench (see the regulator entry below).
   Cause: the top of the window there is the pass device's drop under the fast ring's
   larger current (0.22 V), which a device that is stronger at the fast corner does not
   copy. At −40 °C the window's middle moves only 6.5 mV from the slow to the fast corner,
   against 30 mV at 125 °C. Fix: the sizes above, balanced over all six points, which
   leaves the largest offsets at the fast corner (−0.07 at 125 °C, about +0.09 at
   −40 °C) and at the slow corner and −40 °C (−0.08).

Divider's first write after the supply ramp
   At typical and 125 °C the 6.6 GHz ratio run counted one wrong cycle and no common
   latency. Cause: the first output edge comes from the supply ramp after only 8 clock
   cycles, so the capture edge of the next cycle came before the write 1 ns later. The
   divider was not at fault. Fix: every ratio run skips that first write and checks one
   more cycle, so ten ratios are still counted.

Chirp record with a repeated time
   At the slow corner and 125 °C the chirp's measure stopped on "time must rise
   strictly". Cause: ngspice can write the same time twice at a breakpoint of the
   chirp's PWL. Fix: rows with a repeated time are merged, keeping the later one. A time
   that falls is still an error.

Regulator operating point at the fast corner and −40 °C
   The window search stops on a singular matrix at ``xreg.nbf`` in the regulator's
   operating point at vc = 0.518 V, after gmin and source stepping fail. The preset and
   divider benches cannot run there. Not fixed here, since the cause is in the regulator
   and the oscillator library. A run outside the bench, at the pump's top (0.59 V, above
   any window top), gave 14.70 GHz on band 0, and the divider counted all ten ratios at
   16.17 GHz with no wrong cycle.

Preset start from the pump's top at the slow corner and −40 °C
   With the 700-fin replica, the run from the pump's top ended on "Timestep too small"
   at ``en`` 90 ps after its edge, at the slow corner and −40 °C. Fix: the preset bench's
   transient decks carry ``rshunt=1e10`` and ``chgtol=1e-16``, the cure of the
   oscillator decks.

   A 2 MΩ, 8 pF filter on the tail gate kept the bias cell's ripple off the tail (55 dB of
   rejection), but gmin and source stepping failed in the oscillator bench's regulator
   operating point at the slow corner and 125 °C. The transient fallback stopped with the
   filter node 150 mV short of ``nbias`` at 0.338 V and failed outright at 0.465 V.
   200 kΩ with 40 pF converged there, but at the fast corner and −40 °C every series
   resistor of 30 kΩ or more at the tail gate, and a long NMOS in its place, still
   failed. Fix: no filter.

Wide regulator stalls the operating point
   With the 1.25 mA regulator, the oscillator bench's regulator operating points (ideal
   ``nbias``, the ring's current as a source) failed at typical and −40 °C (0.363 V) and
   at the fast corner and −40 °C (0.382 V, then 0.486 V and 0.59 V as sizes changed), and
   each stopped the bench. A 3600-fin pass device and a shorter load cured some points and
   not others. The first cut's tail and pass device with a 32-fin pair converge at every
   point that failed, but see the rejection entry above.

Closed loop at the slow and fast corners
----------------------------------------

Settling run stopped at a feedback edge
   The settling runs ended on "Timestep too small" at 36.79 ns (slow corner) and 5.61 ns
   (fast corner). The node that ngspice named (``ref_in``, at other times ``vdd`` or none)
   is only the first node of its convergence check: both runs stopped on the first time
   step after an edge of the behavioural divider's output ``div_a``, with the reference
   quiet. The same edge from a PWL source at the same time ran on, and so did a run with
   a breakpoint added at the edge's start. Cause: ``dac_bridge`` posts the start of its
   ramp only once the simulation has reached it, so that corner is never a breakpoint of
   the analog solver, and the steps after it into the transistor ``pfd`` and ``sense_ff``
   did not converge at any size. Gear integration moved the fast corner's failure to a
   later edge (9.60 ns), and a 0.2 ps longer divider delay, a 30 ps bridge edge or a 50 ps
   step ceiling let the slow corner's first 38 ns pass, which shows only that the failure
   follows that edge's timing. Fix: the divider's state machine puts its edge out 1 ps
   after the ring edge, a buffer adds the rest of the divider delay, and a second bridge
   loaded by a resistor alone ramps from the early edge to the late one, so that its ramp
   end posts the start of the ``div_a`` edge as a breakpoint. The feedback edge keeps its
   time. Both corners' settling runs then ran their 1.4 µs and locked.

Ten-cycle run off lock
   At the slow corner the ten-cycle run's ring ran 0.47 % fast at the lock voltage taken
   from the oscillator bench's fit, so the error moved 19 ps a cycle (170 ps over ten
   cycles), and a limit on the drift could not tell that from a misaligned code. Cause:
   the oscillator bench holds ``nbias`` with a source and loads the ring with models of
   its next stages, so its tuning is not that of the macro. Fix: the lock voltage is
   searched on the macro itself (runs with the pump off, within 200 ppm of N·fref), and
   the run is judged on the error's change from cycle to cycle.

Phase detector started with its enable high
   An operating point with ``en`` high and both inputs low put ``pfd`` on the equilibrium
   of its reset loop (``up`` and ``rst`` near 0.40 V), and the first reference edge ended
   the run. The loop runs hold ``en`` low through the operating point and raise it after
   1 ns, as the logic does.

Step run off lock
   The first step run at the slow corner started at the lock voltage of the oscillator
   bench's fit and was still pulling in when the step came (26 ps of drift over the 16
   cycles before it), so the transistor response ran to +93 ps and differed from the
   model's by 97 % of its peak. Cause: in the loop ``vdd_ring`` stands 3.0 mV above ``vc``,
   against 1.9 mV in the oscillator bench, which moves the behavioural ring 0.56 % off
   N·fref. Fix: the step run starts at the ``vc`` whose regulator operating point, with the
   real ``cgm_bias`` and the ring's fitted load, gives the ``vdd_ring`` of N·fref (1.1 mV
   lower at the slow corner). The drift before the step is then 0.8 ps at the slow corner
   and 0.01 ps at typical, and the responses differ from the model's by 5.3 % and 3.4 %.

Spur model against the logic's LMS
----------------------------------

The model's spur run kept the first per-cycle LMS rule after the logic moved to balanced
window votes. With the sense flop's measured offset (20.5 ps at typical, the clock path's
insertion delay) beyond the skew trim's reach (−16 steps of 0.68 ps), the offset null ends
on its rail and ``early`` keeps one sign. The per-cycle rule then integrated the
regressor's imbalance and walked the gain from 300 to 314, which gave a 3.85 ps
fundamental and −24.4 dBc at N = 20.00390625. The model now follows the logic's windowed
rule and step order, under which a constant offset cancels. The railed null remains, and
the report names it.

Relock from a lock point a quarter window from the preset
---------------------------------------------------------

A ring a quarter window from its lock point starts 40 to 70 % off frequency, and the loop
slewed ``vc`` at the calibrated pump current, so relock took more than 3 µs. A fast-lock
gear (three times the pump current for 192 cycles of every automatic close) shortens the
slew. The tail after the slew still decays with R·C1 (200 ns), which the gear does not
change with R fixed.

Relock at N = 23.99609375 that never settled
   With the lock point at the lower quarter point, relock at N = 23.99609375 and 24.0
   gave no divider edge at all, from either start and with or without the gear, so the
   pump charged ``vc`` to the rail. Cause: a model artefact. Band 2 moved down by a
   quarter window runs at 10.35 GHz at the preset, and the plant stopped its divider
   above ``div.fmax_hz`` (10.02 GHz), which the ``model`` bench sets to the ring's top
   frequency where it showed the divider counting, not to the divider's limit. The
   divider bench counts every ratio at 1.1 times that top. Fix: the relock model raises
   ``div.fmax_hz`` with the moved band's top over the window, as FL-7 requires of the
   divider. With a divider that really stopped, the logic would end frequency lock on the
   first window short of 128 edges and search again from the preset, where a count under
   64 reads as too fast, so the design would recover but not within 2 µs.

Relock over 2 µs with the fast-lock gear
   With every model channel settling, the worst relock at typical is 2.10 µs with the
   gear (N = 23.99609375, lock point 0.313 V, start 0.509 V) and 3.33 µs without it.
   Cause: after the slew the error decays at the loop's slow pole, about 150 ns at the
   stored code and slower under the gear, because with R fixed a larger current moves
   that pole toward the zero at 1/(R·C1). No gear length from 128 to 512 cycles reaches
   2 µs. Fix: the gear also lowers R. In the model, R × 0.62 (about 310 Ω, R/√2.6 for
   code 15 from code 5) for 512 gear cycles gave 1.58 µs worst at typical. The ``rgear``
   cell (730 Ω and a 200-fin slvt gate) is switched beside R by a ``gear`` output of the
   logic, whose timer is 9 bits and 448 cycles, and the model bench measures the share
   it leaves. Relock at the slow corner is then 1.86 µs (``model`` bench,
   ss_0p665v_125c, commit d7eb80d).

Gear resistor share above 0.61
   With 750 Ω in series with the 200-fin gate, the filter kept 0.617 to 0.625 of R in the
   gear (``lpf`` bench, tt and ss), above the share the model's relock was sized with.
   Cause: the gate adds about 55 Ω at typical over the window, not 30 Ω. Fix: 730 Ω,
   which gives 0.608 to 0.620 over the three corners.

Sense flop offset beyond the skew trim
--------------------------------------

The model bench read the sense flop's offset as 20.5 ps at typical, while the skew trim
reaches only −16 steps of 0.68 ps, so the offset null railed and LMS never ran. Cause:
the figure was the insertion delay of the flop's clock path alone (``ref`` to the
internal clock), and ``div`` reached the flop's input stage with no matching delay, so
the decision point itself sat at about +20 ps. Fix: ``div`` passes a copy of the clock's
two inverters, loaded as the clock is at code 0, and the ``cp`` bench bisects the
decision point itself (``sense_offset_ps``). The offset at code 0 is now +3.87, +2.34
and +1.58 ps at the slow, typical and fast corners, inside the trim's reach at each
(−8.0 to +5.9 ps at the fast corner, the narrowest). The bench also showed a hysteresis
of 0.6 to 1.6 ps between the points after a late and after an early sample, which
remains open.

Ten-cycle run at the slow corner with the low-noise regulator
   With the 1.25 mA error amplifier and 64 pF on the pass gate, the ten-cycle run at
   the slow corner (CI run 2 on 798a87a) started from a lock voltage searched at −47 ppm
   but its error grew 57 ps a cycle, 573 ps over ten cycles, with every ring count and
   the pump's sign right; the settling run at the same corner locked (8.3 ps, 34 ppm).
   With the first-cut regulator the same run had passed (CI run 1 on ae9b3c4, 6.9 ps
   worst step). Cause: the regulator's start state came from an operating point with the
   vco's whole supply current from the oscillator fit (3.28 mA) as the load on
   ``vdd_ring``. That figure also holds the regulator's own bias and the restoring
   buffers, which draw from ``vdd``, while the ring alone draws 1.98 mA there. The pass
   gate started about 1.3 mA too far on, and its 64 pF node drifted through the run, so
   the ring's frequency moved under a lock voltage searched at the start. Fix:
   ``loop::ring_load`` runs the ring with its buffers and wire loads for 3 ns on an
   ideal ``vdd_ring`` at the fitted value of the lock point, and the operating point
   takes that mean current as its load. The loop bench on cbaf55b then passed the
   ten-cycle run at the slow corner (lock searched at −105 ppm, 7.2 ps worst step, no
   wrong count, +0.61 fC) and at the fast corner (+62 ppm, 3.6 ps, +0.71 fC).

Settling run at the fast corner with the ring's own load
   The behavioural ring of the settling and step runs, and the regulator operating point
   of ``loop::behav_lock``, still draw the vco's whole supply current from ``vdd_ring``.
   With the ring's own current there instead (loop bench on cbaf55b), the slow corner
   kept its figures (8.1 ps, 33 ppm, step run 8.2 % from the model), but the fast
   corner's settling run did not lock. Its error was still converging in the judged
   window (from −28 ps to +1 ps over the 64 cycles), which gave −116 ppm and 20.4 ps
   against 100 ppm and 25 ps. The run length follows the phase-domain model, which has
   no regulator. Not fixed yet: the settling and step runs keep the vco-wide load until
   the run length or the regulator at the lighter load is settled.

Settings of the whole-logic co-simulation lost on the way to ngspice
   The first build of ``fracn_cosim`` changed its outputs at several femtosecond times
   during the preset writes (reset values, then each register as it was written). In
   ngspice one field always kept its reset value (BAND when it was written first, ICP
   when it was), although the logic held the written value at the handover. Cause: each
   change stops the Verilator shim and is posted with the model delay from its own
   time, and changes posted a few femtoseconds apart were not all delivered. Fix: the
   wrapper holds every output at zero until the handover and then changes them once.
   ``test_fracn_cosim_matches_icarus`` compares every output bit with an Icarus run.

Preset after the low-noise regulator
   With the low-noise regulator in place, the preset sat at −0.19 of the half-window at
   the slow corner and −40 °C and at −0.16 at the fast corner and 125 °C (``preset``
   bench on ee7d421), against ±0.10. Cause: the replica had been fitted against the
   first-cut regulator, whose pass device had 2400 fins, so its share of the vdd side
   no longer followed the window's top, which the 3600-fin pass device now sets. The
   diodes were also 20 nm devices while the error amplifier's input pair is 40 nm, and
   a 20 nm stack falls faster with temperature than the window's bottom. Fix: a 450-fin
   replica (an eighth of the pass device) with 56 Ω, two 40 nm diodes of 1500 fins with
   107 Ω beside them, and 160 fins on the gate onto ``vc``, which keeps its
   on-resistance below the old value although the higher preset leaves it less gate
   drive. The preset now sits within
   −0.067 to +0.069 of the half-window at every corner and temperature end (``preset``
   bench on c38e45d), and rises 11.5 mV at the slow corner and 125 °C, where the
   ``osc`` bench's landing stays at 0.417.

Extra divider edge at the handover of the whole-logic co-simulation
   In the first lock search of the ten-cycle run under ``fracn_cosim`` (loop bench on
   c303644, typical), the ratio read 21 with code 16 just after the handover, where the
   modulator's reset state gives 20. Cause: ``div_clk`` starts high in that deck (it
   falls 7 ps in), and the handover switched the divider domain from the wrapper's write
   clock, stopped low, straight to ``div_clk``, which is a rising edge, so the modulator
   took a step before its first divider edge. Fix: each domain is held low after the
   handover until its own clock is low. ``test_fracn_cosim_handover_makes_no_edge``
   runs the wrapper with both clocks high over the handover.

Cold start and the channel gain
-------------------------------

Cold start without a gain load
   After a cold start at N = 20.5 and a stop to idle, a cold start at N = 16.0625 went
   through close with the gain of 20.5 (288, where 368 is that gain scaled to the new
   channel and 369.4 is one period), and its LMS step lasted one cycle at gear 0 (the
   two-start case of the logic bench at typical, bench of 5b63f09 on the RTL of
   4007dbe). Bandwidth calibration then ran on that gain as well. Cause: a start from idle
   or failed took the new NINT and NFRAC but loaded nothing into LMS, so the accumulator,
   the gear and the settled flag stayed as the last calibration left them, and the
   settled flag ended the LMS step at once. Fix: every cold start loads a gain with the
   LMS gear at its start. A preset gain (reset value or DTC_GAIN write) is loaded as it
   stands, and a gain left by an earlier start is scaled by N_gain/N_new. A DTC_GAIN
   write no longer loads LMS by itself.

Gain scaling that took the last quotient
   With the load in place, the second start's bandwidth calibration set ``icp`` to 15,
   its limit, where a single start at N = 16.0625 sets 6 (the logic bench's cases at
   typical through its runner, on an uncommitted tree with the sequencer change of
   3db6487 and the divider of 4007dbe). A new channel could take the wrong
   gain the same way: the hops 16 → 24 → 16 left the gain at 199 after the second hop,
   the figure of the first, where 299 is right (hop case, bench of 5b63f09 on the RTL of
   4007dbe). Cause: ``fracn_divide`` held ``done`` high from the end of a division to the
   next start. The sequencer moves to its waiting step in the cycle that starts a
   division and read the stale ``done`` on the next cycle, so it took the previous
   quotient (there, the scaled gain of 369 as a pump code). Fix: ``done`` is a one-cycle
   pulse. The hop case checks the gain scaled back by 24/16.

Edge noise
----------

Divider edge with its nets left to the operating point
   The first ``.noise`` deck of the ``mmd`` stage (node and inputs held, the rest
   solved) found no operating point: gmin and source stepping both failed on the TSPC
   chain's dynamic nodes. Fix: every net of the block is held at its value at the
   crossing, the stage's inputs by sources and the others behind 1 MH inductors.

Bank capacitance on the DTC's loaded node at code 0
   With every net held by a plain source, the DTC's ``n2`` read 514 fF at code 0 as at
   code 255 (typical), because holding the bank nodes put each bank capacitor straight
   on ``n2`` whatever its switch. Fix: only the stage's inputs are held by sources; the
   other nets are held behind inductors, which leave them free at the analysed
   frequencies (``n2`` then reads 35 fF at code 0).

Crossing level taken from the next stage
   Taking each node where it stood when the next node crossed put the DTC's fast ``n1``
   on its rail while the slow ``n2`` crossed, at a slew near zero, and gave 25 ns of
   edge jitter at code 255 (typical). Fix: every node is taken at its own crossing of
   mid-supply.

DTC's largest code on a 2 ns reference period
   At the slow corner (model bench on 68462aa, a run that was stopped), the DTC at code
   255 never completed its edge within the 1 ns high time of the pushing run's 2 ns
   period (full scale 1263 ps there), so ``n3`` swung 36 mV and ``out`` not at all, and
   the bench read 56 ps of edge jitter. Fix: the DTC's edge runs use a 4 ns period, and a
   node that swings less than half the supply fails the run.

Deterministic jitter from the reference path's supply pushing
   The model put the jitter for a 2 mV, 100 kHz supply sine at 5.24 ps pp at the slow
   corner (CI run 4 on aad350b), 4.85 ps pp of it from the reference path, against the
   plan's 4.2 ps pp in all and 2.5 ps pp for the reference path less the feedback path.
   Cause: in band the loop follows the reference edge, and the DTC's delay falls with
   ``vdd`` (−1.21 ps/mV at code 128 at the slow corner, ``pushing`` bench on 41697af)
   while the feedback path moved only −0.05 ps/mV, so the two detector inputs did not
   move alike. The pushing was also taken at code 128, while
   the loop follows the mean code, 16 to about 40 at the slow corner. Fix tried, open:
   a ``refbuf`` and a ``dtc`` at code 16 on ``vdd`` between ``div_clk`` and the ``div``
   inputs of the PFD and sense flop, with the DTC's pushing taken at each channel's mean
   code. The ``model`` bench on 8b7da69 gives 1.80 ps pp at the slow corner and 1.01 ps
   pp at typical, and the loop bench at the slow corner on 42f5c6d still locks
   (residual 7.30 ps, step mismatch 6.72 %). It took 6411 s of CPU there against 2821 s
   before, and in the sign-off run on 6e8a4cc the slow corner's settling run advanced
   about 12 ns a minute against a length of up to 1570 ns, which would take CI past its
   hard limit. The replica is therefore not in the design yet; it waits for the loop
   bench's time to be cut.

   Third attempt: ``ref_replica`` (36 devices), a copy of the DTC's slow stage with its
   bank tied at code 32 and a latch that starts its ramp, placed after ``retime_ff`` in
   ``mmd``, so that the settling run's fitted divider carries it. The divider bench took
   the delay as clock to retimed edge plus the replica's own (211 and 261 ps at the slow
   corner, 97 and 117 ps at the fast corner, at -40 and 125 C), and the model the DTC's
   pushing at each channel's mean code: ``dj_pp_ps`` 1.64 ps pp at the slow corner, 0.90
   at typical and 0.66 at fast (``model`` bench on aaa48e9, 779d40b and afb243a of that
   branch; ring 1.61, reference 1.02 and feedback 1.81 ps pp at the slow corner's worst
   channel), the ``power`` bench 3.124 mW at typical. The ``loop`` bench at the slow
   corner passed its ten-cycle run (worst change 7.87 ps) but its settling run ended on
   "Timestep too small" at 11.55 ns, at 24.75 ns with the chain's aid, at 20.6 ns with the
   XSPICE time-step tolerance at 1, and, merged with the settling run at ``reltol=3e-4``,
   at 16.4 and 33 ns. With the reference placed 235 ps later for the longer delay, the
   stop follows the reference edge (1 ps later, 1.6 ps later); it did not move with the
   ring's start phase or without the feedback herald, and at the stop no node switches
   faster than 4 mV/ps. Cause: not found. Not merged; the work is recorded here and in the
   design review.

Loop bench time
---------------

Looser time-step control in the settling run
   To shorten the settling run, three looser settings were each run on the first 30 to
   50 ns of its deck: ``reltol=1e-3`` and ``chgtol=1e-14`` at the fast corner, and
   ``chgtol=1e-15`` with the XSPICE time-step tolerance kept at 7 (``set xtrtol=7``) at
   typical. All three stopped on "Timestep too small" between 2.6 and 4.5 ns, at the
   first reference and feedback edges. Cause: not traced further than the edges of the
   transistor blocks. ``chgtol=1e-15`` with ``reltol=1e-4`` and the trtol of 1 that
   XSPICE sets halves the time points round the edges against ``chgtol=1e-16`` (3229
   against 6045 in the first 30 ns of the fast corner's settling deck of the loop bench on
   6ffb0e3), and the feedback edges moved by 0.9 ps at most and ``vc`` by 3 µV. It ran
   whole settling and step runs at the fast corner (loop bench on e14bab4), but the slow
   corner's settling run ended on "Timestep too small" at 11.4 ns with it (loop bench on
   842c148), after "singular matrix" warnings at ``xsense_ff`` in its first solution.
   Started at ``chgtol=1e-16`` and switched to 1e-15 at its first check (``option
   chgtol`` at a pause), the same run ended on "Timestep too small" at 263.3 ns, on the
   first reference edge after the switch (scratch copy of that deck). Fix: the settling
   run keeps ``chgtol=1e-16``, the setting of every earlier CI run. The step run, which
   starts in lock, takes 1e-15, with which it ran at the fast and slow corners (loop bench
   on e14bab4 and 842c148). Open: the cause at the slow corner's reference edges.

XSPICE time-step tolerance at its analog default
   ngspice sets ``trtol`` to 1 in every deck that holds XSPICE devices, so the loop's
   decks run seven times tighter a truncation error than the analog-only benches. With
   ``set xtrtol=7`` the first 150 ns of the slow corner's settling deck took 61 s against
   144 s, on 11664 time points against about 31000, and its feedback edges moved 0.2 ps
   at most in the first 60 ns (scratch copies of the loop bench's decks on e3ef328). In
   the loop bench itself (on e3ef328, all three corners) it failed: the slow corner's
   settling run ended on "Timestep too small" at 103 ns, the typical step run at 1.06 ns,
   and the lock search's first whole-macro run (reltol 1e-3) at 0.25 ns at typical and
   0.06 ns at the fast corner. The typical step deck aborted within 20 ns at ``xtrtol``
   3, 5 and 7, with ``method=gear`` and with a 20 ps step ceiling, and ran at 2 on 20 %
   fewer points. Cause: the looser truncation error lets the step grow to 5 to 8 ps just
   before an edge of the detector's reset path (0.02 V/ps), where Newton then fails on
   the kit's models. Fix: none taken, the decks keep the trtol of 1.

Stop condition left set between the settling run's checks
   A first version of the checks that end the settling run at its judged window set each
   new stop condition without deleting the one before. ngspice then paused at every time
   step after the first check, and a 100 ns trial at typical ended on "Timestep too small"
   at 40 ns. Fix: each check deletes the stop before it sets the next. With a pause every
   4 ns the edges moved by less than 0.05 ps against the same run without pauses.

First pause read as a failure
   At the first pause on a stop condition ngspice prints "doAnalyses: Too many iterations
   without convergence" and "run simulation interrupted", although the run goes on after
   ``resume``; the bench's log check takes that line for a failure. Cause: the pause
   reports the last error code that ngspice holds. Fix: the log check drops a
   ``doAnalyses`` line that directly follows a "condition met: stop" line and is
   followed by "simulation interrupted"; every other failure line still fails the run.
   The first version of that rule wanted a space before the colon, which ngspice prints
   only for stop indices under 10, so the loop bench at the fast corner on e14bab4 failed
   its log check on the tenth pause after every run had ended. The rule now takes any
   spacing (842c148).

Settling prediction from another start
   The settling run's length came from the model's relock, which starts after a 200 ns
   preset in which the ring runs free from a seeded random phase. The settling run lets
   go at 1 ns with the reference 100 ps early. Started as the run starts, the model
   settles later at typical (662 against 494 ns, because the 2.2 mV start offset carries
   the error to −355 ps, which then decays with R·C1) and about as fast at the fast corner
   (614 against 602 ns). Fix: the prediction starts the model as the run starts, and it
   now sets only the run's longest length, since the run stops where its own judged
   window is met.

Phase margin under 55° in the fast-lock gear
   With the pump at ``min(3 icp + 2, 15)`` and R at 0.61 of its value, the loop's least
   phase margin in the gear was 54.0° at the slow corner (N = 16.0, 6.49 MHz), 58.3° at
   typical and 58.8° at the fast corner (CI run 4 on aad350b). The loop is closed during
   the gear, so the specification's 55° applies there. Cause: R was lowered by √2.6 for a
   threefold current, which keeps the damping of a loop without delays, but the PFD's
   sampling delay and the regulator's pole cost more phase at the gear's higher bandwidth.
   Fix: ``rgear`` at 510 Ω, which leaves 0.53 of R in the gear (0.527 to 0.543 over the
   window and corners, ``lpf`` bench on b7d2ed2). On the model bench's parameter files of
   the slow and fast corners (commit 1d3bdd7) a sweep of the share gave its best worst
   case near 0.53, 56.7° at both corners, and the same files gave relock at the
   slow corner of 1.68 µs, against 1.82 µs at 0.61. The project
   row ``gear_pm`` now holds the margin at 55° or more, and ``gear_r_low`` and
   ``gear_r_high`` moved with the design value to 0.48 and 0.58.

No operating point for the pump at the slow-and-cold crossing
   At the slow process, 0.665 V and −40 °C, the ``model`` bench stopped at its pump
   sweep of code 1: dynamic and true gmin stepping, source stepping and the transient
   operating point all failed, with "trouble with node nbias" (run on 804c1eb, recorded
   in ``runs/crossings.txt``). ``cgm_bias`` alone and the pump on a held ``nbias`` both
   solve there, and the deck started from a 10 ns supply ramp settles to the same
   current (7.100 µA at 0.3915 V) with ``nbias`` at 0.3738 V by 50 ns, so the cell starts
   and the circuit has its operating point. Cause: the kit's OSDI models give Newton no
   voltage limiting, so direct iteration fails on every corner's pump deck and each
   operating point rests on gmin stepping, which at this crossing failed on 1 to 5 of 64
   pump decks under any one setting (default, ``gminfactor=2``, ``rshunt``, a
   ``.nodeset`` of ``nbias``), a different deck each time. The pfd decks and the pump
   noise deck failed there too. Fix: ``bench::run_all`` runs a deck whose operating
   point fails again with the next of a fixed list of aids (``gminfactor=2``,
   ``rshunt=1e10``, both, ``rshunt=1e9``), keeping each failed log. All 64 pump decks
   then solve at the crossing (11 of them with an aid), and a deck that converges runs
   unchanged. ``rshunt=1e10`` moves a pump current by under 0.01 %. The ``model`` bench
   then measured every row at the crossing (f9fa4ff), with 28 of its runs under an aid.
   19 of them needed ``rshunt=1e10``, 18 of these the sense flop's decision decks, which
   hold no ``cgm_bias``. On the flop's dynamic nodes 10 GΩ leaks more than the devices
   do at −40 °C, so the sense flop's figures at the crossing carry that caveat.

Symmetry trim both ways
-----------------------

Trim range on one side of the balance (design review RV-2)
   On the ring of 5023650 every trim code added pull-down fins. A DC-shift run at
   typical, band 8, in the middle of the window (the decks of the ISF procedures run
   outside the project's benches) gave c0 of +0.047 at code 0, so no code came near the
   balance, and at the slow corner the model bench saw +0.013 to +0.056 of Γrms. Cause:
   legs that act one way can only move c0 up. Fix: every stage has binary pull-down legs
   that conduct while their bit is high and binary pull-up legs that conduct while it is
   low, so each code step adds pull-down and removes pull-up, and the stage NMOS went
   from 1520 to 1380 fins so that code 4 balances at typical (``doc/cells.rst``). At
   the slow corner the bands that the channels use now cross zero between codes 5 and 7
   (``model`` bench at ss on c586ec1).

Trim legs at 70 nm
   A first version of the two-way trim with 70 nm legs (20 and 32 fins a unit) gave
   about 0.010 of c0 a code but ran 4.9 % slower at typical than the one-way ring at
   code 4 (band 8, mid-window, runs outside the benches as above), which the slow
   corner's margin on band 0 cannot spare. Cause: a 70 nm leg carries less current a
   fin and loads the previous node with 3.5 times the gate capacitance. Fix: legs at
   20 nm, which give a larger step for about a fifth of the load. The ring now reaches
   8.37 GHz at the slow corner and 125 °C against 8.24 GHz before (``osc`` bench at ss
   on 2850060).

Node c0 against vdd_ring at the slow corner
   At the slow corner and 125 °C, c0 at code 4 in band 3 is about −0.006 with
   ``vdd_ring`` at 0.40 V, −0.03 at 0.35 V and −0.17 at 0.28 V (DC-shift runs outside
   the benches on the ring of 2850060, qmax taken from the supply current), while at
   typical it moves by less than 0.02 from 0.30 to 0.45 V. The trim's three steps above
   code 4 reach zero only above about 0.34 V there, so a lock point in the lower part of
   the slow corner's window would keep c0 negative at every code. Cause: the lvt NMOS
   sits further below its threshold than the lvt PMOS at 0.665 V and 125 °C, so the
   pull-down weakens faster as ``vdd_ring`` falls. Open: the lock points of 4.0, 5.0 and
   6.0 GHz lie at 0.346 to 0.388 V there (``osc`` bench at ss on 2850060), where the
   crossing holds; a pull-down whose threshold follows the pull-up's (part of it slvt,
   for example) would flatten the curve.

Oscillator bench time
---------------------

Oscillator bench CPU
   The ``osc`` bench took 947 to 1078 s of CPU at −40 °C and 481 to 513 s at 125 °C in
   the sign-off run on 249f33e, against the plan's 5 minutes. Cause: scratch copies of
   its decks (slow corner, −40 °C) showed most Newton iterations of the fast runs going
   into time steps rejected at the ring edges under ``reltol=1e-4`` (band 8 at 0.512 V:
   1389 rejected against 3307 accepted), while every slow run was held at the 2 ps
   ceiling through ring periods of up to 2.7 ns, and the window search ran a 3 ns pilot
   before each 15 ns pilot at the bottom of the window. Fix: the ring runs and pilots
   take ``reltol=1e-3`` under a ceiling of 1/200 of band 15's period at the point
   (2 ps at most), or 1/200 of the lock period in the duty-cycle runs, raised to at most
   4 ps for a band whose own period, estimated from band 15's with a span of 2.5, holds
   270 steps of it. A short pilot runs under 1 ps and a long one under 4 ps, and below a
   vc whose short pilot gave too few cycles only the long pilot runs. Against runs at
   ``reltol=1e-5`` under 0.25 to 0.5 ps, the old settings were off by −361 to +80 ppm in
   frequency and by up to 0.008 points of duty cycle on five decks (bands 0 and 15 at
   0.465 V, slow corner, 125 °C; band 8 at 0.512 V and band 0 at its 6 GHz lock point,
   slow corner, −40 °C; band 0 at 0.551 V, fast corner, −40 °C). At ``reltol=1e-3``
   under the final ceilings or coarser ones the same decks were off by −156 to −51 ppm
   and 0.0013 points. A ceiling of 1/150 of band 15's period left band 0 at 0.465 V
   275 ppm off, hence 1/200. Over the six points the window ends, band choices and kv
   bands stayed the same, the largest shifts were 287 ppm in ``fmax_ghz`` (slow corner,
   125 °C), 0.008 points in ``duty_error_pct`` (slow corner, −40 °C) and 0.0002 in
   ``landing``, and the bench took 529 to 554 s at −40 °C and 423 to 442 s at 125 °C
   (``signoff sim`` on e3eff63, two points at a time with one ngspice process each,
   beside a sign-off run). Open: that is still above 5 minutes. Most of what is left is
   the nine 8 ns duty-cycle runs, the 16 runs at the bottom of the window, whose length
   four cycles of band 15 set (15.8 ns at the slow corner and −40 °C), and the pilots.

Pilot at the top of the fast corner's window at reltol 1e-3
   A scratch copy of the fast corner's pilot at 0.59 V, −40 °C (sign-off run on
   249f33e) ended on "Timestep too small" at ``xring.foot`` 19 ps into the run at
   ``reltol=1e-3`` under a 2 ps ceiling, and ran under 1 ps. Fix: the short pilot runs
   under 1 ps, and a ring run or pilot that ends on a time step too small runs again at
   ``reltol=1e-4`` under at most 2 ps, its first log kept beside it.

Loop bench in the fast-lock gear
--------------------------------

Settling runs at the slow and fast corners on the two-way trim ring
   In the sign-off run on 249f33e the fast corner's settling run found no operating point
   (dynamic gmin, true gmin and source stepping all failed, with a singular matrix at an
   internal node of the sense flop), and the slow corner's ended on "Timestep too small"
   at 611 ns, both at ``chgtol=1e-16`` and ``reltol=1e-4`` (the same deck ended there again in
   the ``loop`` bench on bfc8c10, its error still falling about 1 ps a cycle). The operating point at every
   corner is found with ``gminfactor=2``, or with ``rshunt`` at 1e9 or 1e8 (short runs of
   the three decks outside the bench). Cause of the time steps: the kit's gate-current
   model (``igcmod=1``) on a PMOS pass device whose source and drain sit low while its
   gate is high. A deck of ``refbuf`` and ``dtc`` with static code bits ends on
   "Timestep too small" at default tolerances at the first reference edge. It runs
   through when the DTC's code latch loses its PMOS pass devices, and also with
   ``igcmod=0`` in a scratch copy of the model cards. A lone 2-fin ``pmos_lvt`` with
   source and drain at 0 V and its gate driven from 0 to 0.7 V fails too, and the same
   device with source and drain at 0.7 V runs. The ``dtc``, ``pfd``, ``sense_ff``,
   ``tspc23`` and ``retime_ff`` cells all hold such devices. The loop, oscillator,
   DTC, pushing and noise transients keep ``chgtol`` at 1e-16 or 1e-17 (the divider
   bench's decks run at the defaults). Fix: a run of the loop bench's
   chain that finds no operating point or ends on a time step too small runs once more
   with ``gminfactor=2`` and ``chgtol=1e-17``, and the settling and step decks carry
   ``gminfactor=2`` from the start. The slow corner's settling deck ran through 640 ns
   at ``chgtol=1e-17`` (a scratch copy of the sign-off run's deck, 2525 s of CPU under a
   machine load of about 11). Open: cells without PMOS pass devices
   would let the loop runs take larger steps.

Step run with rgear in its deck
   With ``rgear`` placed on transistors in the step run, ``gear`` held low by the logic,
   the step run at typical ended on a time step too small at 375 ns, 32 cycles after the
   step ("cause unrecorded"), so the bench had no step figure (``loop`` bench at tt on
   d2d947d). The same run without ``rgear`` had ended (3.70 % from the model in the
   sign-off run on 249f33e). Cause: not found. The step run keeps a charge tolerance of
   1e-15, which the settling run could not hold at the slow corner either, and the
   switch's 100-fin devices add charge on ``c1top``. Fix: the step run leaves ``rgear``
   out again, as before. Open: that form has not been run since the change.

Settling in the gear later than the model's
   With the settling run in the fast-lock gear, its judged window was met at 905 ns
   against the model's 879 ns at the slow corner, and at 553 ns against 503 ns at
   typical (``loop`` bench at ss on 29b04a1, at tt on d2d947d), where the model had been
   14 % early in the manual close. With the run's length at the predicted settling,
   window and 40 ns, the typical run's limit would have been 550 ns, short of its window.
   Cause: not found. The prediction has no regulator pole, which costs more phase at the
   gear's higher bandwidth. Fix: the run's length adds half the predicted settling.

Lock search start at the slow corner
   With the lock search started from the static operating point (``loop`` bench at ss on
   bfc8c10), both search runs left the ring's frequency still moving at their end: −1043
   and −467 ppm over 6 to 8 and 8 to 10 ns in the first run, −365 and +283 ppm in the
   second. The ten-cycle run passed, but its worst change a cycle rose to 8.53 ps and its
   mean change to −3.33 ps, against 6.54 and −1.84 ps in the sign-off run on 249f33e,
   whose search runs had settled within 42 and 22 ppm over the same windows. The start
   state's ring load differs: it is now measured at the vdd_ring that the fitted tuning
   needs at the target (1.927 mA), where it was taken at the fitted vdd_ring of the run's
   vc, about 1 mV higher (1.927 mA in the first run on 249f33e, at 1 mV lower vc, and
   1.948 mA in its second). At typical and at the fast corner the runs settled alike with
   either load (4.65 and 3.91 ps worst change). Open: the ring load that starts the
   regulator where the running ring settles soonest is not known. With the previous load
   point the estimate would have put the first runs about +84, −247 and +233 ppm off at
   typical, slow and fast (worked out from the search runs of the sign-off run on
   249f33e), so two corners would need a second run.

Divider bench time
------------------

Ratio runs at a coarser step
   With 25 steps a cycle and a 6 ps ceiling, the 4 GHz ratio run ended on "Timestep too
   small" at 15.5 ns at the slow corner and −40 °C, and both the 4 GHz and the 6.6 GHz
   runs ended so at their start at typical and −40 °C (``div`` bench on 005c3e2). The
   decks of 616fbaa, run outside the bench, ended so at 0.49 ns at 4 GHz under an 8 ps
   ceiling and at 0.40 ns at 6.6 GHz under 9 ps, and the 4 GHz run did so once under its
   own 4 ps at typical and −40 °C (``div`` bench on 616fbaa). In every case the step fell
   to about 1e-23 s. Cause: not found. The 8 ps case sat on an output edge, where the
   bridges of the ratio counter post their events. Fix: the ratio runs keep a 4 ps
   ceiling, and a run that ends so still runs again with half the step.

Loop bench tolerances
---------------------

Behavioural loop runs at a relative tolerance of 1e-3
   With ``reltol=1e-3`` in place of 1e-4, the slow corner's settling run ended on "Timestep
   too small" at 7.2 ns (singular matrix at an internal drain node of the sense flop) and
   its step run at 3.1 ns (``loop`` bench at ss on 47531c5). Both went to the chain's aided
   rerun with ``chgtol=1e-17``. Over the first 60 ns of the slow corner's settling deck, that
   setting took 7408 time points and 83 s of CPU against 9082 points and 102 s at the
   signed-off 1e-4 and 1e-16 (scratch copies of the bench's deck outside ``signoff``). The
   charge part of the truncation error bound scales with the product of the two
   tolerances, so the aided rerun gains little. Cause: the gate-current model on PMOS pass
   devices, as in "Settling runs at the slow and fast corners on the two-way trim ring".
   The same deck with ``.options klu`` took 9108 points and no less CPU, and with
   ``trtol=7`` it took exactly the 9082 points of the signed-off deck, because ngspice
   holds ``trtol`` at 1 in a deck with XSPICE devices. Fix: the settling and step runs stay
   at ``reltol=1e-4``. The whole macro's runs (lock search and ten-cycle run) take 1e-3.
   Open: the settling and step runs cost about 1.8 and 0.8 s of CPU a simulated ns at
   typical and are now the bench's longest runs.

Oscillator bench ceilings of its own
   The ``osc`` bench takes coarser time step ceilings than the shared ones that the
   model, loop and div benches keep: 1/140 of band 15's period at the point, up to 6 ps
   at 180 steps of a band's own period, 1.5 ps for the short pilot and 100 steps in the
   target period of a duty-cycle run. Its ring and clock figures come from one python
   call a batch. On ff84549 (``signoff sim`` at every point, one ngspice process, under
   a machine load of 4 to 8) it took 343 to 425 s of CPU at −40 °C and 275 to 342 s at
   125 °C, against 452 s at the slow corner and −40 °C on 616fbaa in the same way. Every
   window end, band choice and kv band stayed the same; against the runs on e3eff63 the
   largest shifts were 160 ppm in ``fmax_ghz``, 27 ppm in ``fmin_ghz``, 0.0004 in
   ``overlap_pct``, 0.022 points in ``duty_error_pct`` (fast corner, −40 °C) and 0.0002
   in ``landing``. What failed: at the 6 ps ceiling five runs at the bottom of the window
   at the fast corner and −40 °C and one at typical and −40 °C ended on "Timestep too
   small" at ``xvco.xreg.tail`` and ran again at ``reltol=1e-4`` under 2 ps; at 12 ps band 8
   did the same at the slow corner. Cause: not found. Fix: the bottom of the window went back to the
   shared 4 ps ceiling that those runs had on 616fbaa (not rerun at every point since).
   Open: the bench is still above 5 minutes.

Power bench deck at the macro runs' tolerance
   With the loop bench's whole-macro runs at ``reltol=1e-3``, the power bench's deck, made
   by the same generator, ended on "Timestep too small" at 0.76 ns at typical (singular
   matrix in the sense flop, ``power`` bench at tt on f05130c). Fix: the power bench sets
   the tolerance back to 1e-4, the value that it was signed off with; it then gave
   3.11 mW in 378 s of CPU (``power`` bench at tt, the commit after f05130c). That fix
   sat in the power bench alone, while the lock search and the ten-cycle run could meet
   the same failure with no rerun. Every whole-macro run now goes through one rerun at
   1e-4 after a time step too small, its first log kept as ``NAME.reltol.log``. The
   power deck still fails at 1e-3 and reruns: 3.11 mW in 280 s of CPU (``power`` bench
   at tt on bae9410).

Step run at a relative tolerance of 3e-4
   With ``reltol=3e-4`` in place of 1e-4 in the settling and step runs, the slow corner's
   settling run met its window at the same cycle (225) with 7.857 ps of residual against
   7.859 ps, in 558 s of wall time against 778 s (``loop`` bench at ss on 92da2e4, and on
   61c6d60 with the one change). Its step run, at ``chgtol=1e-15``, ended on "Timestep
   too small" at 3.06 ns and went to the chain's aided rerun (step mismatch 6.28 %
   against 6.27 %). Cause: the sense flop's Newton failures of "Behavioural loop runs at
   a relative tolerance of 1e-3". Fix: the settling run takes 3e-4 and the step run
   keeps 1e-4. With that split (``loop`` bench on 402dc1a) typical met its window at
   cycle 137 with 8.84 ps and 3.67 % step mismatch, and the fast corner at cycle 145 with
   6.95 ps and 4.90 % (CI run 7 at 1e-4: 8.87 ps and 3.67 %, 6.92 ps and 4.90 %).

Crossings of the specification's ranges
---------------------------------------

Sense flop under a shunt at the slow-and-cold crossing
   At the slow process, 0.665 V and −40 °C the sense flop's clock deck at trim code −1 and
   all 17 decision decks after a late sample at codes 0 and 15 found an operating point
   only with ``rshunt=1e10`` (``cp`` bench on 513169e, recorded in ``runs/crossings.txt``).
   Cause: before the first clock edge the flop's output node (``f_q``) sits between two off
   devices, and at −40 °C their leakage alone sets it, too weakly for gmin stepping. The
   shunt ties every node to ground through 10 GΩ, which leaks more than those devices do
   and bleeds the sample that the node holds. With it the decision point after a late
   sample read 1.11 ps against 0.64 ps without it, and the sign bit's clock step 1.66 ps
   against 0.79 ps. Fix: the clock and decision decks start ``f_q`` from an initial
   condition opposite to what the first sample must leave there (and the first stage's
   foot at vss where ``div`` starts high), and their runs take only the aids that add no
   shunt. Every deck then solved at the crossing, six of them after ``gminfactor=2``
   (``cp`` bench on b585a57). At the three corners every decision figure, which is all
   that the model reads, came out as before to the printed digit, and the clock delays
   moved by 0.036 ps at most (``cp`` bench on b585a57 against 513169e).


Preset high at the fast process with passives at +20 %
   At the fast process, 0.735 V and −40 °C with resistors and capacitors at 1.2 of
   nominal, the preset sat +0.123 of the half-window above the window's middle, against
   the specification's 0.10 (``preset`` bench on b585a57, recorded in
   ``runs/crossings.txt``). Cause: the window moves with the passives and the preset does
   not. The preset's output was 0.4152 V there against 0.4156 V at the fast corner's own
   passives (0.8), while the window fell from 0.260 to 0.551 V to 0.254 to 0.541 V, its
   middle by 8 mV (``preset`` bench at ff_0p735v_m40c on 69b8634 for the second figures).
   The pump's and the error amplifier's currents come from ``cgm_bias`` and fall as its
   resistor rises, and the ring's current at a given rail grows with its capacitors, so
   both limits move, while the preset's replica devices run at currents that its own
   resistors set, in shares that leave its level unchanged. Fix: a sink whose current a
   device sets, and a refit of the stack over every corner and crossing (the entry
   "Preset against the passives' spread" under Preset and filter).

Pump currents of every code at the slow-and-cold crossing
   The ``model`` bench at the slow process, 0.665 V and −40 °C stopped in its pump task
   (on f05793b, recorded in ``runs/crossings.txt``, as on an unmerged branch the day
   before): the deck that sweeps all 16 pump codes one after another on the up side found
   no operating point under every aid, each time at the first point of one code's sweep
   (``vc`` 0.3915 V, "trouble with node nbias") after several codes had solved. The
   ``cp`` and ``lpf`` benches solve the pump at code 7 at the same crossing. Cause: not
   confirmed. It looks like the gmin stepping of "No operating point for the pump at the
   slow-and-cold crossing", which at this crossing fails on a few pump points, a
   different one each time, and with every code in one deck one such failure stops it.
   Cause and fix: see "Pump code sweeps restart their operating point at every code".

Pump code sweeps restart their operating point at every code
   The cause of the stop in "Pump currents of every code at the slow-and-cold crossing"
   is how those decks reach their first point. The up deck runs 16 ``dc`` sweeps one
   after another, one a code, and ngspice solves the first point of every ``dc`` from
   nothing again (two equal sweeps in one deck both went through gmin stepping). At the
   slow process, 0.665 V and −40 °C direct Newton never converges there, so each of the
   16 starts rests on gmin stepping, which failed on a few codes that changed with the
   start: code 2 in the deck as it stood, code 4 of the up deck and codes 1, 8 and 11 of
   the down deck under a ``.nodeset`` of ``cgm_bias``'s own operating point, and 4 of 16
   codes a side where each code was solved by ``op``. Source stepping failed on the same codes. The last fallback,
   ngspice's transient operating point, runs at its default 100 ns step and ends on a
   time step too small, which is the "trouble with node nbias" of the log. An aid reruns
   all 16 codes, so one code that fails fails the attempt, and the deck failed under
   every aid, where the earlier decks of one code each had five attempts a code. Fix: the
   pump's sweep and code decks set that transient start to a 10 ps step over 50 ns
   (``optran 1 1 1 10p 50n 10n``), so Newton, gmin and source stepping still run first
   and a code where all three fail starts from a transient of the circuit from zero. The
   transient's end state stands as the sweep's first point without a Newton solve (up to
   19 % off the solved point, the later rows within 2e-6 of it), so the first row of every
   sweep is dropped, and a code with no current fails the bench. At the crossing both
   decks then solved with no aid, 7 of the 32 code sweeps from the transient start (a
   script calling ``cp::window`` and ``cp::code_currents`` on 1dbc389). At the
   three corners the window and all 32 code currents came out as on 1ac5f5c to six
   digits, with no sweep there started from the transient (the same script). A ``.nodeset`` of ``cgm_bias``'s operating
   point was tried first and not kept: it moved which codes failed, and the decks still
   needed ``rshunt=1e10``. The ``model`` bench then measured every row at the crossing
   (on fd05f76, recorded in ``runs/crossings.txt``), with ``dj_pp_ps`` at 2.59 ps pp. Its
   pfd reset deck, a transient, still failed its operating point in the same way and
   solved only under ``rshunt=1e10``, so the reset pulse there carries the shunt. That
   deck run by hand without the shunt, from a transient start of 1 µs at a 10 ps step,
   gave the longest reset pulse as 37.815 ps against 37.817 ps with it. A start of 50 ns
   gave 37.774 ps, because the pump has not settled by then, so a transient deck needs the
   longer start. The deck is not changed yet.

Device mismatch
---------------

Pump UP/DN mismatch against the skew trim's range
   With every wire load doubled, the ``mismatch`` bench missed ``spur_mismatch`` at
   −31.68 dBc against −32 dBc (seed 2 at N = 20.00390625, on 08e064e with its own model
   run at twice the wire load as the baseline, recorded in ``runs/wireload.txt``). On
   seed 2 the pump's UP/DN mismatch was +40.2 % at the calibrated code 4 and every
   channel's offset null ended on the skew trim's rail (−16). Over the ten seeds the
   mismatch was 19.3 % rms at code 7 and the calibrated code, 40.2 % at worst, and a null
   reached a rail on seeds 2, 3, 5, 6 and 7. The sign-off at 1x (on a5b6c30) gave
   −40.62 dBc (seed 2 at N = 23.99609375) with the same mismatch and the same five seeds
   on a rail. Cause: the offset at the PFD is about the mismatch times the reset pulse
   (33 ps at typical, 40 ps at 2x), against the trim's ±16 codes of 0.62 ps (1x) or
   0.87 ps (2x). DN is mirrored once from ``nbias`` (single-fin NMOS units) and UP twice
   (four single-fin NMOS on ``nbias`` into four 4-fin PMOS diodes that set ``pbias``,
   then the 4-fin PMOS units). Every device takes 15 mV whatever its size, so only
   repeated instances average it, and the two four-device reference groups were two of
   the mismatch's four parts beside the UP and DN units.

   Fix: the reference branch has 16 of each unit device (``MRN0`` to ``MRN15`` and
   ``MRP0`` to ``MRP15`` in ``cp``, a489340), which keeps the UP current's ratio and
   draws 60 µA more. At typical the pump's currents at every code stayed within 0.002 %
   and the reset pulse within 0.003 ps, and the pump's noise at the PFD fell from
   5.32e-33 to 4.05e-33 s²/Hz (``model`` bench at tt_0p70v_25c on 69364e6 with and
   without the cell of a489340; at 2x 6.46e-33 to 4.91e-33 s²/Hz against the run of
   08e064e). The model bench's rows kept their values but for rj, at typical (bandwidth
   4.244 MHz, phase margin 62.12°, spur −48.62 dBc, dj 1.453 ps, rj 2.750 to 2.748 ps)
   and at 2x (4.240 MHz, 62.13°, −48.69 dBc, 1.465 ps, rj 2.751 to 2.748 ps). Each ``mismatch``
   run below took the ``model`` run of the same cells and wire load as its baseline
   (on 69364e6 with the cell of a489340):

   .. list-table::
      :header-rows: 1

      * - Wire load
        - ``spur_dbc`` (worst chip)
        - Pump mismatch, rms and worst
        - Null on a rail
      * - 1x, before
        - −40.62 dBc (seed 2)
        - 19.3 %, 40.2 %
        - seeds 2, 3, 5, 6, 7
      * - 1x
        - −43.49 dBc (seed 5, N = 23.99609375)
        - 12.5 %, 22.8 % (seed 2, code 4)
        - seeds 2 and 5
      * - 2x, before
        - −31.68 dBc (seed 2)
        - 19.3 %, 40.2 %
        - seeds 2, 3, 5, 6, 7
      * - 2x
        - −44.26 dBc (seed 1, N = 23.99609375)
        - 12.9 %, 22.8 % (seed 2, code 4)
        - none

   The attempt holds: ``spur_mismatch`` is met at both wire loads, with 11.5 dB to spare
   at 1x and 12.3 dB at 2x. Seed 2 still ends on the rail at 1x (−16 in every channel,
   −47.55 dBc) and seed 5 in two channels, where the logic sets ``cal_fail``, so the
   trim's reach at 1x remains the narrower margin. The typical parameter file
   ``tests/cases/params_tt_model.json`` was rewritten from the ``model`` run on a489340,
   which matches the 1x baseline above in every field but ``run``.
   The power bench was not rerun for the extra 60 µA.

Logic physical design
---------------------

Synthesis time in the stock flow
   The first two flow runs were stopped in Yosys's generic ABC pass, which the stock
   synthesis runs ahead of the technology mapping, after 6 and 10 minutes in it (the
   mapping set to the speed script in the first run and to the area script in the
   second). Cause: not isolated. That pass runs ABC's default script (``&fraig``,
   ``scorr``, ``dc2``, ``dretime``, ``&dch``, ``&nf``) over the whole flattened logic with
   its three multipliers. Fix: ``SYNTH_ARGS = -noabc`` and ``ABC_AREA = 1``, after which
   synthesis took 39 s (flow run on fdbe575).

Derate read back below 5 %
   The first complete flow run (fdbe575) read the derate as 4.999995 %: the late ratio
   1859.937256 / 1771.368896 ps and the early ratio 194.760468 / 205.011017 ps. Cause:
   OpenSTA adds delays in single precision, so the ratio of two arrivals carries about
   1e-6 of rounding. Fix: the bench reads the derate to 0.01 %, which a derate of 4.99 %
   still fails (``tests/test_flow_report.py``).
