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
