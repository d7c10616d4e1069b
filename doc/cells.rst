Leaf cells and ports
====================

Every leaf cell is an xschem schematic in ``xschem/cells``, netlisted by ``make netlist``
into ``build/netlist/CELL.spice``. Supplies are ``vdd`` (0.7 V ± 5 %) and ``vss``.
Digital control bits are full-swing on ``vdd`` and static while a block is measured.
Bits are numbered from the least significant (``b0`` is the LSB).

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Notes
   * - ``refbuf``
     - ``ref_in ref_sq clk_ref vdd vss``
     - squares the 250 MHz reference; ``ref_sq`` drives ``dtc``, ``clk_ref`` the logic
   * - ``dtc``
     - ``in out d0 d1 d2 d3 d4 d5 d6 d7 vdd vss``
     - delay rises with code; the code is latched while ``in`` is high; ``out`` drives ``pfd`` and ``sense_ff``
   * - ``pfd``
     - ``ref div en up upb dn dnb vdd vss``
     - tri-state, delay in the reset path; ``en`` low holds both outputs off
   * - ``cp``
     - ``up upb dn dnb out i0 i1 i2 i3 nbias vdd vss``
     - 5 µA × (code + 1) each way, from ``nbias`` of ``cgm_bias``
   * - ``sense_ff``
     - ``ref div early s0 s1 s2 s3 s4 vdd vss``
     - ``early`` is high when ``div`` rose before ``ref``; ``s4..s0`` two's complement skew
       (see Sense flop below)
   * - ``lpf``
     - ``vc c1top vss``
     - C2 from ``vc``, R from ``vc`` to ``c1top``, C1 from ``c1top``
   * - ``rgear``
     - ``gear vc c1top vdd vss``
     - a resistor and switch beside R of ``lpf`` while ``gear`` is high (see Gear resistor below)
   * - ``preset``
     - ``en vc c1top vdd vss``
     - drives both filter nodes to mid-window while ``en`` is high (see Preset below);
       draws 3.2 to 6.1 mA while ``en`` is high and none while it is low
   * - ``cgm_bias``
     - ``nbias vdd vss``
     - gate voltage of the NMOS mirrors in ``cp`` and ``vreg``
   * - ``vreg``
     - ``vc vdd_ring nbias vdd vss``
     - ``vdd_ring`` follows ``vc``
   * - ``ring``
     - ``en n1 n2 n3 b0 b1 b2 b3 t0 t1 t2 vdd_ring vdd vss``
     - three-stage ring on ``vdd_ring``; band and trim gates on ``vdd``
   * - ``clkrestore``
     - ``in out vdd vss``
     - ring swing (0 to ``vdd_ring``) to full swing
   * - ``tspc23``
     - ``clk p modin modout out vdd vss``
     - divide by 2 or 3 cell of the modulus chain
   * - ``retime_ff``
     - ``clk d q vdd vss``
     - retimes the divider output on the restored ring clock
   * - ``outbuf``
     - ``in out vdd vss``
     - drives the 10 fF serializer input

The levels above the leaf cells are hand-written SPICE in ``spice/``:

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports, in order
   * - ``mmd``
     - ``clk p0 p1 p2 p3 out vdd vss`` (ratio 16 + 8·p3 + 4·p2 + 2·p1 + p0; ``out`` is already retimed into ``div_clk``)
   * - ``vco``
     - ``vc en b0 b1 b2 b3 t0 t1 t2 nbias clk_div clk_out vdd_ring vdd vss``
   * - ``fracn_analog``
     - the whole analog macro, ports below

``fracn_analog`` contains every analog block of the synthesizer: ``refbuf``, ``dtc``,
``pfd``, ``sense_ff``, ``cp``, ``lpf``, ``rgear``, ``preset``, ``cgm_bias``, ``vco`` (regulator, ring
and restoring buffers), ``mmd`` and ``outbuf``. Its local nets (``ref_d``, the pump
controls, ``vc``, ``c1top``, ``nbias``, ``vdd_ring`` and the ring clocks) carry their wire
load inside it. The loads on its outputs (the 10 fF serializer input on ``clk_out`` and
the logic's inputs) belong to the level that instantiates it. Buses are written as one
port a bit, LSB first (``band0`` to ``band3``).

.. list-table::
   :header-rows: 1

   * - Ports, in order
     - Direction
     - Function
   * - ``ref_in``
     - in
     - 250 MHz reference
   * - ``clk_out``
     - out
     - 4.0 to 6.0 GHz clock from ``outbuf``
   * - ``clk_ref``, ``div_clk``, ``early``
     - out
     - reference clock, retimed divider output and the early/late flop, to the logic
   * - ``band0`` to ``band3``, ``trim0`` to ``trim2``
     - in
     - ring band and symmetry trim
   * - ``icp0`` to ``icp3``, ``skew0`` to ``skew4``
     - in
     - pump current code and ``sense_ff`` skew code
   * - ``preset_en``, ``cp_en``, ``ring_en``, ``gear``
     - in
     - preset drive, phase detector enable, ring enable, gear resistor beside R
   * - ``ratio0`` to ``ratio3``, ``dtc_code0`` to ``dtc_code7``
     - in
     - divider ratio (16 + code) and DTC code, settled within 1 ns after ``div_clk`` rises
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ± 5 %

Ring
----

Each of the three stages is an inverter on ``vdd_ring``: a 2400-fin lvt PMOS and a
1380-fin lvt NMOS, both at 70 nm (3.5 times the minimum length, to lower flicker noise),
the NMOS returning to ``vss`` through the 3200-fin slvt enable foot that the stages share.
Each node carries the binary band bank (19, 38, 76 and 152 fF, spread by ``cscale``), each
capacitor switched to ``vss`` by an lvt NMOS and held at ``vdd`` through 500 kΩ while its
switch is open.

The symmetry trim places three binary legs of each kind on every stage, all at the
minimum length. A pull-down leg is an lvt NMOS driven by the stage input, switched to the
foot by an lvt NMOS whose gate is the trim bit. A pull-up leg is an lvt PMOS driven by the
stage input, switched to ``vdd_ring`` by an slvt PMOS whose gate is the same bit, so it
conducts while the bit is low.

.. list-table::
   :header-rows: 1

   * - Bit
     - Pull-down leg, switch (fins)
     - Pull-up leg, switch (fins)
   * - ``t0``
     - 11, 22
     - 26, 52
   * - ``t1``
     - 22, 44
     - 52, 104
   * - ``t2``
     - 44, 88
     - 104, 208

Each code step therefore adds pull-down and removes pull-up on every stage, and the node's
c0 rises with the code. The total drive stays nearly constant, so the frequency moves by
about 2 % from code 0 to code 7. The legs are at 20 nm because a 70 nm leg of the same
strength loads the previous node about four times as much. Their flicker noise adds
0.16 to 0.18 ps rms a node at the slow corner (codes 4 and 0), beside 0.64 ps from the stage devices
(``model`` bench at ss on c586ec1). The PMOS switches are slvt and twice the leg, since
their gate drive is only ``vdd_ring``. The stage NMOS is sized so
that code 4, the fallback code, balances the edges at typical in the middle of the
control window.

Preset
------

The control window is bounded at its top by the drop of the regulator's pass device
and at its bottom by the error amplifier's input floor (at −40 °C) or the pump's NMOS
headroom (at 125 °C). Both limits also move with the passives' spread, since the pump
and error amplifier currents come from ``cgm_bias``, which a resistor of the filter's
kind sets, and the ring's current at a given rail grows with its capacitors. At the fast
process, 0.735 V and −40 °C the window's middle falls 8 mV from passives at 0.8 to 1.2.

The preset copies these limits. A 336-fin lvt PMOS with its gate at ``vss``, a replica
of the regulator's pass device at full drive, and 43 Ω in series feed the output node
from ``vdd``. Two 40 nm, 1330-fin slvt NMOS diodes in series, the device and length of
the error amplifier's input pair, with 143 Ω beside them pull it down to ``vss``
through the enable switch. A 36-fin lvt NMOS beside them sinks a current that the
device sets, not a resistor, so its drop in the top resistor grows with ``rscale`` and
the level falls as the passives rise. The resistor share sets the level and the supply
slope, the PMOS the process and temperature spread of the top, the diodes the fall of
the window with temperature and the sink the passives' spread. The sizes were fitted
together over the three corners at both temperature ends and the four crossings of
``make crossings``. Two slvt NMOS gates then connect the node to ``vc`` (160 fins) and
to C1's top plate (1600 fins).

.. list-table:: Preset at each corner and temperature end (``preset`` bench on fbf8b61)
   :header-rows: 1

   * - Corner
     - Temperature
     - Offset (share of the half-window)
     - Supply current
     - Settling to 1 mV, worst
     - Error at 200 ns
   * - tt, 0.70 V
     - −40 / 125 °C
     - +0.026 / +0.017
     - 4.7 / 4.8 mA
     - 93 / 83 ns
     - 0.001 / < 0.001 mV
   * - ss, 0.665 V
     - −40 / 125 °C
     - −0.058 / +0.061
     - 3.5 / 3.6 mA
     - 151 / 133 ns
     - 0.171 / 0.068 mV
   * - ff, 0.735 V
     - −40 / 125 °C
     - +0.062 / −0.055
     - 6.4 / 6.6 mA
     - 54 / 50 ns
     - < 0.001 mV

.. list-table:: Preset at the crossings of ``make crossings`` (``preset`` bench on 4c0cea8, ``runs/crossings.txt``)
   :header-rows: 1

   * - Process, supply, temperature
     - Passives
     - Offset (share of the half-window)
     - Supply current
     - Settling to 1 mV, worst
     - Error at 200 ns
   * - ss, 0.665 V, −40 °C
     - 1.2
     - −0.058
     - 3.5 mA
     - 151 ns
     - 0.171 mV
   * - ff, 0.665 V, 125 °C
     - 0.8
     - −0.018
     - 5.6 mA
     - 54 ns
     - < 0.001 mV
   * - ss, 0.665 V, 125 °C
     - 0.8
     - −0.015
     - 4.4 mA
     - 79 ns
     - < 0.001 mV
   * - ff, 0.735 V, −40 °C
     - 1.2
     - +0.037
     - 4.9 mA
     - 100 ns
     - 0.003 mV

At the fast process, 0.735 V and −40 °C the offset falls from +0.062 with passives at
0.8 to +0.037 at 1.2, where it was +0.123 before the sink. The configuration
``signoff/crossings.toml`` keeps that crossing as two rows on the same bench
(``signoff run signoff/crossings.toml`` on 19e952e, +0.037, both rows passed). The
level moved by 1 mV at most at the slow corner, where the ``osc`` bench's ``landing``
row still holds (0.089 / 0.397 at −40 / 125 °C against 0.5, ``osc`` bench at
ss_0p665v_125c on 4c0cea8). The sink does not change the gates' leakage with
``preset_en`` low (110.6 nA at the fast process, 0.665 V and 125 °C, 65.5 nA at the
fast corner's 125 °C end, in the runs above).

Settling is the last time that ``vc`` or C1's top plate leaves a 1 mV band around the
final value, in runs that start both nodes from either pump limit.

The current is drawn only in the preset step of a start or a relock (about 200 ns to
2 µs), never while the loop is closed, so it adds nothing to the power at lock. It is
set by the settling requirement rather than by the level. C1 is up to 480 pF at the slow
corner, and coming within 1 mV of the preset from a pump limit in 200 ns takes about
5.3 time constants, so the source resistance into C1 must stay below about 75 Ω. A
lower current would need larger resistors and would also move the diodes to a lower
current density, where their fall with temperature no longer matches the window's.

Gear resistor
-------------

The fast-lock gear raises the pump current threefold. To keep the loop's damping R would
fall by √3, to 0.58 of its value, but the PFD's sampling delay and the regulator's pole
cost more phase at the gear's higher bandwidth, so R falls a little further, to 0.53,
where the model's least phase margin in the gear is the same at the slow and fast
corners. ``rgear`` puts 510 Ω, spread by ``rscale`` as R is, in series with an slvt
transmission gate of 100 + 100 fins between ``vc`` and ``c1top``, in parallel with R of
``lpf`` while ``gear`` is high. A 4-fin inverter drives the PMOS half. The gate sits on
the ``c1top`` side, so that the channel charge released at the end of the gear splits
between C1 and the resistor, and the two halves are equal in size, so that their charges
largely cancel. The switch adds about 55 Ω at typical, a tenth of the branch, which keeps
the share flat over the window and the corners. The cell is kept out of ``lpf``, whose
single spread resistor the ``model`` bench reads as R.

The ``lpf`` bench measures the filter resistance with the gear high, vc 1 mV above
``c1top`` at the ends and middle of the pump's output window at code 7, as a share of R.
With the gear low it holds both nodes together at the same levels and takes the worst
current into them, and it lets the gear fall (30 ps edge through 50 Ω) with the filter
held at each level through 1 MΩ and no pump, taking the largest move of ``vc`` within
20 ns. The rows ``gear_r_low`` and ``gear_r_high`` hold the share within 0.48 to 0.58,
0.05 either side of the design value. Figures of commit b7d2ed2, ``lpf`` bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - R in the gear, share of R
     - Leakage, gear low
     - Step on ``vc``
   * - ss, 0.665 V, 125 °C
     - 0.533 to 0.543
     - 0.19 nA
     - 25 µV
   * - tt, 0.70 V, 25 °C
     - 0.530 to 0.539
     - 0.38 nA
     - 34 µV
   * - ff, 0.735 V, −40 °C
     - 0.527 to 0.535
     - 0.79 nA
     - 48 µV

A step of 48 µV on C2 is 0.8 fC, far below the charge the pump moves in one cycle, and
0.79 nA against 30 µA of pump current (code 5) offsets the phase by 0.1 ps.

Charge pump
-----------

The pump sources and sinks 5 µA for each of its code + 1 units, all at 40 nm. A DN unit
is a single-fin lvt NMOS on ``nbias``, so DN is mirrored once from ``cgm_bias``. UP is
mirrored twice: 16 single-fin NMOS on ``nbias`` feed 16 four-fin PMOS diodes, which set
``pbias`` for the UP units, four-fin PMOS like the diodes. The reference branch draws
80 µA, 60 µA more than with four pairs.

Every device takes its own threshold offset, whatever its size, so only repeated
instances average it. Over the ten chips of the ``mismatch`` bench at tt_0p70v_25c the
pump's UP/DN mismatch was 19.3 % rms and 40.2 % at worst with four reference pairs
(a5b6c30), and 12.5 % rms and 22.8 % at worst with 16 (a489340). See Design failures,
Pump UP/DN mismatch against the skew trim's range.

Sense flop
----------

``sense_ff`` is a TSPC flop that samples ``div`` on the rising edge of its clock, which is
``ref`` through two inverters. The first inverter drives the skew trim, 31 unit loads
(a switch, a hold device and 0.08 fF each), of which code 0 connects 16 and a higher
code connects more, so a higher code samples later. ``div`` passes a copy of the same two
inverters. The copy's first stage carries the 16 on and 15 off units of code 0, merged
into two wider units whose capacitors also hold the wire loads that the merge removes,
and its second stage carries the gate load that the clock has beyond the flop's input
stage. Both inputs therefore present the same load to the DTC and to the divider, and
reach the flop with the same delay at code 0.

The offset that the offset null cancels is the decision point: the skew between the
``div`` and ``ref`` pins, at half of ``vdd``, at which ``early`` flips. It is positive
when ``div`` must arrive that much after ``ref`` before ``early`` goes low, which is the
sign of the model's ``sense.offset_s``. The flop's output node holds the previous sample
while the clock is low, and the next decision depends on it, so the point is found twice
at code 0: after a late sample (``early`` low) and after an early one. The offset is the
middle of the two and the hysteresis their difference. The step and reach of the trim
are taken from the points after a late sample at codes −16, 0 and 15.

The ``cp`` bench finds each point on the arrival of ``div``, on the grid of arrival times
that a bisection from a ±30 ps bracket visits in nine halvings, which resolves it to
0.06 ps. The point after a late sample at code 0 is searched first, from a 7.5 ps
bracket. The other three start from a 1.875 ps bracket, placed at codes −16 and 15 where
the trim's clock delay moves the first point, and after an early sample just above it.
A bracket that misses the flip grows away from it, doubling with each run. Since every
run lies on the bisection's grid, the search ends on the same pair of runs as the full
bisection, in fewer runs. Both inputs are driven through 50 Ω with 30 ps edges, the
reference at its own 4 ns period, and ``early`` is loaded by the logic's input inverter
and wire load. The period matters, because the flop's dynamic nodes keep
moving through the low half of the clock: after a late sample at typical, the point is
−0.07 ps at a 0.4 ns period and +1.58 ps at 4 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset at code 0
     - Hysteresis
     - Step
     - Reach at −16
     - Reach at +15
     - Clock delay at code 0
   * - ss, 0.665 V, 125 °C
     - +3.87 ps
     - 0.59 ps
     - 0.900 ps
     - −13.48 ps
     - +14.41 ps
     - 24.9 ps
   * - tt, 0.70 V, 25 °C
     - +2.34 ps
     - 1.52 ps
     - 0.620 ps
     - −10.20 ps
     - +9.02 ps
     - 20.5 ps
   * - ff, 0.735 V, −40 °C
     - +1.58 ps
     - 1.64 ps
     - 0.446 ps
     - −7.97 ps
     - +5.86 ps
     - 16.8 ps

The clock delay is the insertion delay from ``ref`` to the flop's internal clock, which
the bench also prints (``sense_clock_ps``) with the trim's effect on it. It is not the
offset, since ``div`` passes a matching delay. The decision point moves by less than the
clock's half-``vdd`` crossing for each code (0.62 against 0.68 ps at typical).

The hysteresis is a dead band for the sign-sign offset null and for LMS. It comes from
the second stage, which is not regenerative: near the decision point its precharged node
stops part way down, and the output stage, which still holds the previous sample, settles
toward that sample.

Divider
-------

``mmd`` divides by 16 + 8·p3 + 4·p2 + 2·p1 + p0. The ratio bits are captured by four
``retime_ff`` on the rising edge of ``m1``, the modulus output of cell 1. Cell 1 asserts
``m1`` one or two input cycles before a ``div_clk`` edge and at least 14 input cycles after
the previous one, and every cell reads its captured bit within the first eight input
cycles after the ``div_clk`` edge. A ratio written within 1 ns after ``div_clk`` edge k is
therefore captured just before edge k + 1 and sets the cycle from edge k + 1 to edge k + 2,
two cycles of latency. Without the capture flops the cells would read the bits inside the
window in which the logic may still change them. The output is the modulus output of
cell 0 retimed on the ring clock: it rises one clock cycle after ``m0``, on a clock edge,
and stays high for one clock cycle.

