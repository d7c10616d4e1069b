Datasheet
=========

iliring-fracn-synth makes the 4.0 to 6.0 GHz half-rate transmit clock of a serial-link
PHY from a 250 MHz reference, on ASAP7 at 0.7 V ± 5 % from −40 to 125 °C. It is a
type-II, third-order charge-pump PLL whose oscillator is a three-stage inverter ring on a
rail regulated from the loop-filter voltage. A first-order modulator dithers the divider
between two integer ratios, and a reference DTC delays each reference edge by the
modulator residue, so the phase detector sees almost none of the quantization error.
Sign-sign LMS holds the DTC gain at one oscillator period. Each of the 16 ring bands has a
3-bit rise/fall symmetry trim, and a register table holds the code of each band.

This is a pre-layout release. Every analog block is a transistor schematic with an
estimated wire load of 0.15 fF on each local net; nothing is drawn. Each figure says
whether it comes from the schematic (transistor benches), the model (the phase-domain
model, fed by the block benches of the same corner) or the logic (register-transfer
simulation), and names the run that made it. Random jitter and phase noise are
estimates from simulated ISF sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The ASAP7 model cards
carry no noise parameters, so flicker noise uses the BSIM-CMG defaults.

Operation
---------

The IP is two blocks connected port for port: the analog macro ``fracn_analog`` and the
control logic ``fracn_logic`` (see Ports and registers). The macro takes the 250 MHz
reference on ``ref_in`` and delivers the clock on ``clk_out``, which drives the
serializer's 10 fF input. Both run from one 0.7 V supply. The logic is programmed over
APB in the reference clock's domain (``clk_ref``, which the macro squares from
``ref_in``), and it raises ``lock`` once the loop has locked and the calibration steps
have ended. The LMS step ends when LMS settles or after 4095 cycles, and a time-out sets
no flag, so LMS may still be converging in the background when ``lock`` rises. At the
slow corner, a cold start from the reset DTC_GAIN at N = 20.00390625 was seen to raise
``lock`` with the fractional spur failing −32 dBc until the background LMS had
converged (a cycle-by-cycle run of this logic around a loop fitted to the slow corner's
transistor blocks, made outside the project's benches).

The output frequency is N × 250 MHz, where N = NINT + NFRAC / 65536 lies from 16 to 24.
A channel is therefore set in steps of 3.81 kHz over 4.0 to 6.0 GHz. NINT = 24 is taken
only with NFRAC = 0.

Start-up
~~~~~~~~

After reset and a CTRL write with enable and start, ``fracn_logic`` runs the start-up
sequence on the reference clock (every step, count and time-out is in Control logic,
Sequence):

#. Preset: the ring is enabled and the preset cell drives ``vc`` and the filter's C1 to
   the middle of the control window, until two divider counts agree.
#. Band search: a 4-step binary search with the modulator on, each trial counting divider
   edges over 128 reference cycles against 128.
#. Close: the preset is released and the phase detector enabled, with the stored gain.
   An automatic close runs the pump at a higher code, with the gear resistor switched
   beside R of the filter, for 448 reference cycles (the fast-lock gear) before it
   returns to the calibrated code and R.
#. Frequency lock: four consecutive 256-cycle windows of 256 ± 1 divider edges.
#. Calibration: offset null of the sense flop's skew trim, LMS of the DTC gain (frozen
   while NFRAC = 0), the offset null again, bandwidth calibration of ``icp`` by ±16 LSB
   DTC steps, and the null once more.
#. Locked: ``lock`` is high; the lock windows, the background offset null and LMS go on.

Loss of lock and a new channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A loss of lock (a window off by more than two edges) relocks on the same channel with
the stored band, ``icp``, skew and gain. A new channel scales the gain by N_old/N_new and
runs band search again when N has moved by more than 2.5 % from the N of the last search.
A search that finds no band sets ``search_fail``; a gain at its limit or a calibration
count that times out sets ``cal_fail``, and the loop stays locked.

Divider and DTC
~~~~~~~~~~~~~~~

The divider ratio is ``16 + ratio[3:0]``. A ratio written after ``div_clk`` edge k sets
the cycle from edge k + 1 to edge k + 2, and ``dtc_code = 16 + (g × h) >> 18``, where h is
the 16-bit residue and g the DTC gain in quarter LSBs per oscillator period.

The DTC has 8 bits. Its full scale and LSB follow the corner, as given under Results
(DTC range).

Calibration and modes
---------------------

Calibration
~~~~~~~~~~~

Three calibrations run after frequency lock, in the order given under Start-up. The
offset null and LMS go on in the background once the loop is locked.

* Offset null. The sense flop's skew trim (``skew``, 5 bits, two's complement) is stepped
  sign-sign until ``early`` is high in half of a 16-cycle window, which places the flop's
  decision point at the PFD's balance. Once locked, it steps only when a 256-cycle window
  holds fewer than 96 or more than 160 highs. A rail with the offset still on one side
  sets ``cal_fail``.
* LMS of the DTC gain (CTRL.lms_en). Sign-sign LMS of ``early`` against the modulator
  residue holds the gain at one oscillator period, in quarter LSBs a period (DTC_GAIN,
  32 to 956). LMS_MU sets its finest step. It is frozen while NFRAC is 0. A gain held at
  its limit for 1024 divider cycles sets ``cal_fail``. An LMS step that times out sets no
  flag.
* Bandwidth calibration (CTRL.bwcal_en). Eight phase steps of ±16 DTC LSB are each timed
  to the error's first zero crossing, and ``icp`` is scaled to bring the loop's bandwidth
  to about 4 MHz. A count that times out keeps ``icp`` and sets ``cal_fail``.

``cal_fail`` never stops the sequence, so the loop stays locked with it set. The full
rules are in Control logic (Offset null, LMS and Bandwidth calibration).

Trim modes
~~~~~~~~~~

In the normal mode each band takes its symmetry trim code from the table (registers
0x10 to 0x1F, reset values from ``make trim-table``). In fallback mode (CTRL.fallback)
every band takes TRIM_DEFAULT (reset 4). Every code step adds pull-down and removes
pull-up in each ring stage, so the node's c0 rises with the code, and code 4 balances the
edges at typical. The table holds the code of least \|c0\| in each band, measured at
typical in the middle of the control window from the frequency shift under a small DC
current into the node. The table now in the registers comes from the trim-table run
recorded in ``runs/trim_table.txt``.

.. list-table:: Node c0 at trim codes 0, 4 and 7, and the least \|c0\|, in the middle of the control window (trim-table runs on 2850060's ring, recorded in ``runs/trim_table.txt``)
   :header-rows: 1

   * - Corner
     - c0 at code 0
     - c0 at code 4 (fallback)
     - c0 at code 7
     - Least-\|c0\| code
     - Least \|c0\|, worst band
   * - tt, 0.70 V, 25 °C
     - −0.069 to −0.063
     - −0.0040 to −0.0001
     - +0.044 to +0.048
     - 4
     - 0.0040
   * - ss, 0.665 V, 125 °C
     - −0.098 to −0.090
     - −0.040 to −0.033
     - +0.0040 to +0.0102
     - 6 or 7
     - 0.0070
   * - ff, 0.735 V, −40 °C (bands 0, 5, 8, 12, 13 and 15)
     - −0.077 to −0.070
     - −0.013 to −0.010
     - +0.034 to +0.037
     - 5
     - 0.0057

c0 crosses zero between codes 0 and 7 in every band measured at the three corners. The
fast corner's run covers six bands, so the other ten are open there. At the slow corner
one code step moves c0 by 0.014 to 0.015, 0.37 to 0.44 of the fallback \|c0\|. At typical
the table holds code 4 in every band, so the two modes coincide there. At the slow corner
and 125 °C the bands that the channels use (0 and 3) reach their least \|c0\| at code 6,
0.0023 of Γrms against 0.026 to 0.029 in fallback (``model`` bench at ss on c586ec1).
At the fast corner and −40 °C, band 15 locked at 0.374 V reaches its least \|c0\| at code 2
and band 13 at 0.414 V at code 5, at worst 0.0054 of Γrms against 0.018 to 0.029 in
fallback (``model`` bench at ff on 245051b). c0 at a given code follows ``vdd_ring``, so
the table derived at typical mid-window is a starting point, and the registers take codes
for another corner or lock point.

The node's c0 governs currents that are injected into a ring node independently of the
drivers' conduction, such as substrate noise and noise coupled from neighbouring logic.
Each driver's own flicker noise acts only while that driver conducts, so its own ISF keeps
a large c0 at every code (+0.26 to +0.36 of Γrms for the stage's pull-up driver and
−0.37 to −0.42 for its pull-down over the three corners, CI run 13, table below), which
no edge balance cancels. The devices' flicker therefore sets the 1/f³
corner in both modes, and ``f3_ratio`` is given as measured (see Limits).

Fast-lock gear
~~~~~~~~~~~~~~

Every close that the sequencer enters by itself (after band search, after a relock
preset, and after a new channel without a search) runs for 448 reference cycles in the
fast-lock gear. The pump then runs at code ``min(3 icp + 2, 15)``, and ``gear`` switches
``rgear`` beside R of the filter, which leaves 0.53 of R. When the gear ends, the pump
returns to the calibrated code, which the ICP register reads throughout. Relock from the
stored codes uses the same gear. The loop is closed during the gear, so its phase margin
is a row of its own (``gear_pm``, at least 55°), and the share of R that ``rgear`` leaves
is held within 0.48 to 0.58 over the control window (``gear_r_low``, ``gear_r_high``).

Manual mode
~~~~~~~~~~~

CTRL.manual starts the loop in its close step from the written registers, with no preset,
band search or gear. After reset, write BAND, ICP, DTC_GAIN, SKEW, NINT and NFRAC, then
CTRL with enable, start and manual (0x23, plus lms_en or bwcal_en where wanted). The ring
must already run in the written band, so ``vc`` and C1 must be held at their start
voltages while the logic starts. The offset null is skipped, and LMS and bandwidth
calibration follow lms_en and bwcal_en. The transistor runs of the ``loop`` bench start
the logic this way (Control logic, Starting in the close step).

Ports and registers
-------------------

Logic ports
~~~~~~~~~~~

.. list-table:: Ports of ``fracn_logic``
   :header-rows: 1

   * - Port
     - Dir
     - Domain
     - Meaning
   * - ``clk_ref``
     - in
     -
     - 250 MHz from ``refbuf``
   * - ``rst_n``
     - in
     - reference
     - asynchronous reset, released synchronously to ``clk_ref``
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[15:0]``
     - in
     - reference
     - APB
   * - ``prdata[15:0]``, ``pready``
     - out
     - reference
     - APB; ``pready`` is always high, and ``prdata`` is 0 outside a read
   * - ``lock``
     - out
     - reference
     - lock indicator
   * - ``div_clk``
     - in
     -
     - retimed divider output
   * - ``early``
     - in
     - divider
     - ``sense_ff`` output, high when ``div`` rose before the delayed reference
   * - ``band[3:0]``, ``trim[2:0]``, ``icp[3:0]``, ``skew[4:0]``
     - out
     - reference
     - ring band and symmetry trim, pump code, two's complement skew of ``sense_ff``
   * - ``preset_en``, ``cp_en``, ``ring_en``
     - out
     - reference
     - preset gates, PFD enable, ring enable
   * - ``gear``
     - out
     - reference
     - fast-lock gear, high for the 448 reference cycles of the gear; switches ``rgear``
       beside R of the filter
   * - ``ratio[3:0]``, ``dtc_code[7:0]``
     - out
     - divider
     - divider program (ratio 16 + ``ratio``) and DTC code

The divider domain has its own reset synchroniser. It is reset with ``rst_n`` and
released on the second ``div_clk`` edge after it. While the ring is off no ``div_clk``
edge arrives, so that domain stays in reset and its outputs hold their reset values
(``ratio`` = NINT − 16, ``dtc_code`` = 16).

Analog macro ports
~~~~~~~~~~~~~~~~~~

Buses are one port a bit, LSB first (``band0`` to ``band3``). The macro's local nets carry
their wire load inside it, and the loads on its outputs (the 10 fF serializer input on
``clk_out`` and the logic's inputs) belong to the level that instantiates it. Its leaf
cells and their ports are described in Leaf cells and ports.

.. list-table:: Ports of ``fracn_analog``, in order
   :header-rows: 1

   * - Ports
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

Registers
~~~~~~~~~

Every register is 16 bits wide at a word address, and bits above a field read 0. Access
is R/W unless the table says otherwise. W1C bits are cleared by a write of 1.

.. list-table:: Registers of ``fracn_logic``
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
     - Access
     - Written when
   * - 0x00
     - CTRL
     - [0] enable, [1] start, [2] fallback, [3] lms_en, [4] bwcal_en, [5] manual
     - 0
     - R/W; start reads 0
     - always; start only as below
   * - 0x01
     - NINT
     - [4:0], 16 to 24
     - 20
     - R/W
     - not busy
   * - 0x02
     - NFRAC
     - [15:0]
     - 0
     - R/W
     - not busy
   * - 0x03
     - STATUS
     - [0] lock, [1] lol, [2] search_fail, [3] cal_fail, [4] busy, [5] werr, [11:8] state
     - 0
     - R; lol and werr sticky, W1C
     - always (clears only)
   * - 0x04
     - BAND
     - [3:0], band in use; preset
     - 8
     - R/W; reads the value in use
     - idle or failed
   * - 0x05
     - ICP
     - [3:0], pump code in use; preset
     - 7
     - R/W; reads the value in use
     - idle or failed
   * - 0x06
     - DTC_GAIN
     - [9:0], 32 to 956, gain in use; preset
     - 299
     - R/W; reads the value in use
     - idle or failed
   * - 0x07
     - LMS_MU
     - [3:0], finest LMS step of 2^(LMS_MU − 8) gain LSBs
     - 8
     - R/W
     - not busy
   * - 0x08
     - TRIM_DEFAULT
     - [2:0], trim code in fallback
     - 4
     - R/W
     - idle or failed
   * - 0x09
     - SKEW
     - [4:0], skew in use; preset
     - 0
     - R/W; reads the value in use
     - idle or failed
   * - 0x10 to 0x1F
     - TRIM[band]
     - [2:0]
     - ``rtl/fracn_trim_table.svh`` (4 in every band, from ``make trim-table`` at typical)
     - R/W
     - idle or failed

"Busy" is every sequencer step other than idle, locked and failed. A write to BAND, ICP,
DTC_GAIN or SKEW sets the value that the next start begins from. The DTC gain crosses
from the divider domain at every LMS update, so a read of DTC_GAIN may lag the gain in
use by a few cycles. The DTC_GAIN reset of 299 is one 5 GHz period at the typical DTC
slope of 2.675 ps a code.

A refused write changes no register and no step of the sequencer, and sets ``werr``.
A write is refused at a reserved address (0x0A to 0x0F, 0x20 and above, which read 0),
with a bit set above its field or a value outside its range, in a step where its
register may not be written, and for a CTRL write with start set while busy, with enable
clear, or with NINT = 24 and NFRAC above 0. A CTRL write with enable and start clear is
always taken and returns the sequencer to idle from any step. The steps and their
numbers in STATUS.state are in Control logic (Sequence).

Results
-------

Specification rows
~~~~~~~~~~~~~~~~~~

The table below holds every row of the specification and every row of the project's
own, with the worst figure at each corner over both temperature ends where the row has
them. It is generated by ``scripts/results_table.tcl`` from the ``values.csv`` of the
sign-off run it names. A row whose figure misses its limit stands in ``signoff/pending``
with its reason. The model rows are the worst over the model channels (N = 16.0,
16.0625, 20.00390625, 20.5, 23.99609375 and 24.0), and the random-jitter rows are
estimates from simulated sensitivities and device noise. In CI run 21 (``bash .ci/run`` on
a clean clone of 39aeb80) every binding row is met at every corner, both sign-off
configurations end in SIGNOFF PASS, and the four planted faults are caught. The stretch
row ``flicker_corner_stretch`` is missed (``f3_ratio`` 1 against 0.25) and gates nothing;
the trim cannot reach it (see Trim modes).

.. include:: results.rst

The margin of each row to its nearer limit at each corner, in the row's unit, and the
corner where it is least, are generated by ``scripts/results_table.tcl -margin`` from
the run that the caption names. A negative margin is a miss, and its row stands in
``signoff/pending``.

.. include:: results_margin.rst

Closed loop
~~~~~~~~~~~

The ``loop`` bench runs the specification's two-run form at every corner. The settling
run closes in the fast-lock gear with the ring and divider behavioural, fitted at that
corner, and every other block on transistors. The ten-cycle run holds every block on
transistors in ``fracn_analog`` and starts in lock. A step run beside them compares the
loop's response to a 16 LSB step of the DTC code with the model's. In all of them the
whole ``fracn_logic`` acts through ``d_cosim``. How the bench builds and judges each run,
and the figures of its earlier arrangements, are under Verification notes (Loop bench).

.. list-table:: Closed loop, schematic, CI run 9 (``bash .ci/run`` on 7f5636d)
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - preset (V); band from the search; lock voltage (V)
     - 0.386; 6; 0.387
     - 0.346; 0; 0.353
     - 0.416; 15; 0.397
   * - settling run in the gear: length; mean frequency error; peak error about its mean
     - 553 ns; 51 ppm; 8.8 ps
     - 905 ns; 46 ppm; 7.9 ps
     - 584 ns; 33 ppm; 7.0 ps
   * - ten-cycle run: wrong counts; worst change a cycle; pump charge
     - 0; 4.5 ps; +0.64 fC
     - 0; 8.4 ps; +0.60 fC
     - 0; 3.5 ps; +0.72 fC
   * - step run: largest difference from the model, share of its peak
     - 3.7 %
     - 6.3 %
     - 4.9 %
   * - ``locked``
     - 1
     - 1
     - 1

Ring noise and jitter
~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench measures at its corner the tuning curves of the bands that band
search visits, the pump currents, the DTC transfer, the sense flop's decision point,
the regulator's transfer functions and output noise, the delay pushing of ``refbuf``, ``dtc``, ``mmd``,
``retime_ff`` and ``outbuf``, the ring's ISF by kicks with c0 from DC shifts, and device
noise from ``.noise`` at the cycle's bias points. The Phase-domain model document gives
the equations. The figures below come from the model in the sign-off run that the
results table names.
The split of random jitter is at N = 16.0, the worst channel, and that of deterministic
jitter at the worst channel, with the DTC at that channel's mean code.

.. list-table:: Model figures (``model`` bench at each corner, ``signoff sim`` on d567e3b)
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - bandwidth over the channels, after calibration (MHz)
     - 3.76 to 4.24
     - 3.76 to 4.25
     - 3.84 to 4.19
   * - phase margin, worst (°)
     - 62.1
     - 57.9
     - 61.2
   * - phase margin in the gear, worst (°)
     - 59.0
     - 56.4
     - 56.6
   * - random jitter 10 kHz to 100 MHz, trim table / fallback (ps rms)
     - 2.75 / 2.75
     - 3.17 / 3.17
     - 2.92 / 2.92
   * - the same with the DTC's edge noise at code 255 on every channel (bound, ps rms)
     - 2.76
     - 3.24
     - 2.92
   * - of which filter resistor, regulator, ring stage devices, pump, reference edges (ps rms)
     - 2.32, 1.23, 0.75, 0.19, 0.051
     - 2.47, 1.60, 1.14, 0.23, 0.114
     - 2.52, 1.25, 0.75, 0.16, 0.027
   * - fractional spur after LMS, largest line over 8192 cycles of whole LMS windows, worst of 16 LMS starts over one residue wrap (dBc)
     - −39.5
     - −34.0
     - −44.3
   * - its channel and offset (N, kHz, share of the fractional frequency)
     - 23.99609375, 122, 1/8
     - 23.99609375, 122, 1/8
     - 23.99609375, 977, 1
   * - the same channel's best start (dBc)
     - −45.9
     - −40.3
     - −45.2
   * - deterministic jitter, 2 mV at 100 kHz on the supply, DTC at each channel's mean code (ps pp)
     - 1.84
     - 3.35
     - 1.14
   * - of which regulator and ring, reference path, feedback path, output buffer (ps pp)
     - 1.33, 1.22, 0.14, 0.06
     - 2.60, 1.85, 0.21, 0.10
     - 0.80, 0.81, 0.08, 0.03
   * - ring pushing by ``vdd_ring``, regulator ``vdd_ring``/``vdd`` at 100 kHz, ring pushing by its own ``vdd`` pin
     - 42.6 GHz/V, 0.0037, 107 MHz/V
     - 30.4 GHz/V, 0.0082, 154 MHz/V
     - 47.0 GHz/V, 0.0032, 83 MHz/V
   * - deterministic jitter with the DTC's pushing at code 128 on every channel (bound, ps pp)
     - 2.69
     - 5.78
     - 1.28
   * - relock from the stored codes, worst (µs)
     - 1.28
     - 1.68
     - 1.07

The fractional spur is the largest line of the output time error, which is not always a
harmonic of the fractional frequency. In lock, LMS moves the DTC gain by one step a
window, and on a channel whose residue wraps every 256 cycles a window is one wrap, so
the gain dithers over a few wraps and its line lies below the fractional frequency. Which
dither cycle the gain settles into depends on where the residue wrap stands when the LMS
step starts, which follows from the lengths of the calibration steps before it. The
figure is the worst over 16 starts spread over one wrap: at typical and at the slow
corner an eight-wrap cycle (gain 245 to 249 and 130 to 134) puts the line at an eighth of
the fractional frequency, 6.4 dB and 6.3 dB above the line that the best start gives. At
the slow corner the spur is 2.0 dB inside its limit. The supply reaches the ring through
the regulated rail and through the ring's own ``vdd`` pin, which biases the band
capacitors' bottom plates and carries the enable, band and trim gates and the restoring
buffers. At the slow corner the pin adds 154 MHz/V to the rail's 248 MHz/V, in the
same sense.

The filter resistor is the largest random-jitter source at every corner. The symmetry
trim barely moves the ring's flicker upconversion: each driver's flicker follows its own
conduction (driver c0 of +0.26 to +0.36 and −0.37 to −0.42 in CI run 13), so the two trim modes give the
same jitter and ``f3_ratio`` stays near 1.

The ring's ISF is taken from transistor transients: its shape and ``Γrms`` from charge
kicks into a node, and its DC coefficient c0 from the frequency shift under a small DC
current into the node. Each driver's effective c0 comes from the frequency shift under a
small threshold step on that device alone. The Leeson fit reads the free-running ring's
phase noise in trim mode, at the channel of the worst random jitter, as a 1/f² skirt and
a 1/f³ corner. The fit in fallback gave the same corners, since the table holds the
fallback code in every band. The Phase-domain model document gives the equations.

.. list-table:: Ring ISF and Leeson fit, trim code 4 at the channels' lock points (``model`` bench in CI run 13, bash .ci/run on a clean clone of c9c6be1)
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - bands measured (ring frequency, GHz)
     - 1, 5, 12 (6.0, 5.0, 4.0)
     - 0, 3 (5.0, 4.0)
     - 13, 15 (6.0, 4.0)
   * - node ``Γrms``
     - 1.036 to 1.120
     - 0.985 to 0.992
     - 1.142 to 1.157
   * - node c0, from the DC shift
     - −0.0056 to −0.0021
     - −0.0293 to −0.0254
     - −0.0208 to +0.0328
   * - stage 1 pull-up driver: ``Γrms``, c0
     - 0.521, +0.321
     - 0.490, +0.262
     - 0.533, +0.361
   * - stage 1 pull-down driver: ``Γrms``, c0
     - 0.466, −0.401
     - 0.427, −0.418
     - 0.524, −0.368
   * - Leeson fit: noise factor ``leeson_f``
     - 19.2
     - 15.5
     - 26.4
   * - Leeson fit: 1/f³ corner ``leeson_corner_hz`` (kHz)
     - 28.1
     - 16.5
     - 18.3
   * - trimmed over fallback 1/f³ corner (``f3_ratio``)
     - 1.00
     - 1.00
     - 1.00

The Leeson fit and ``f3_ratio`` were the same in CI run 12.

.. include:: trim_modes.rst

DTC range
~~~~~~~~~

The DTC has 8 bits (codes 0 to 255) and no range trim yet, so its full scale follows the
corner and spans 1.4 to 5.05 periods of 4 GHz over the corners (design review RV-10). The
modulator uses the codes from 16 up to one oscillator period above it, which at the slow
corner is about 50 of the 256 codes. The range trim, which is to put one period at 180
to 223 codes at every corner, comes with the second-order modulator and the two-period
DTC. The table gives the DTC's transfer and the codes of each model channel (the
modulator's own sequence under the gain that LMS reaches there, as the model takes it),
from the ``model`` bench at each corner on 1598615 (``signoff sim signoff/fracn.toml model``).

.. list-table::
   :header-rows: 1

   * - DTC
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - full scale, codes 0 to 255 (ps)
     - 680.7
     - 1262.8
     - 357.0
   * - LSB (ps)
     - 2.67
     - 4.95
     - 1.40
   * - full scale in periods of 4 GHz
     - 2.72
     - 5.05
     - 1.43
   * - N = 16.0 and 24.0, code
     - 16
     - 16
     - 16
   * - N = 16.0625, mean code (span)
     - 59.5 (16 to 103)
     - 39.1 (16 to 63)
     - 99.3 (16 to 183)
   * - N = 20.00390625, mean code (span)
     - 53.0 (16 to 90)
     - 35.7 (16 to 56)
     - 87.0 (16 to 158)
   * - N = 20.5, mean code (span)
     - 34.1 (16 to 53)
     - 25.7 (16 to 36)
     - 50.8 (16 to 86)
   * - N = 23.99609375, mean code (span)
     - 46.9 (16 to 78)
     - 32.4 (16 to 49)
     - 75.0 (16 to 135)

Block benches
~~~~~~~~~~~~~

Schematic figures of the block benches in CI run 4 (``bash .ci/run`` on aad350b), worst
over both temperature ends where the bench runs at both.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - ``osc``
     - control window at −40 / 125 °C (V)
     - 0.27–0.53 / 0.22–0.49
     - 0.281–0.512 / 0.21–0.465
     - 0.26–0.551 / 0.235–0.52
   * - ``osc``
     - band search landing, worst over 4, 5 and 6 GHz (share of the half-window)
     - 0.08
     - 0.42
     - 0.25
   * - ``osc``
     - duty cycle error at the 10 fF serializer input, worst (%)
     - 0.46
     - 0.24
     - 0.53
   * - ``preset``
     - preset less window middle at −40 / 125 °C (share of the half-window)
     - +0.029 / +0.013
     - −0.066 / +0.064
     - +0.069 / −0.067
   * - ``preset``
     - settling error of ``vc`` and C1 at 200 ns from either pump limit, worst (mV)
     - < 0.001
     - 0.126
     - < 0.001
   * - ``div``
     - ring's highest frequency; wrong counts at 1.1 times it
     - 13.15 GHz; 0
     - 11.06 GHz; 0
     - 15.16 GHz; 0
   * - ``vreg``
     - loop phase margin; rejection at 100 kHz
     - 70.9°; 50.1 dB
     - 72.0°; 41.8 dB
     - 72.7°; 52.2 dB
   * - ``vreg``
     - closed-loop bandwidth; worst output noise 1 to 100 MHz
     - 122 MHz; 1.37 nV/√Hz
     - 65.6 MHz; 2.03 nV/√Hz
     - 217 MHz; 1.04 nV/√Hz
   * - ``power``
     - all analog blocks at 6.3 GHz
     - 3.18 mW
     -
     -

The DTC bench (not in the sign-off run, since no row reads it) gave full scale 680.7,
1262.8 and 357.0 ps, LSB 2.67, 4.95 and 1.40 ps, and an INL fundamental over one 6 GHz
period of 0.133, 0.152 and 0.253 ps at the typical, slow and fast corners (``signoff sim
signoff/fracn.toml dtc`` on b33ae37's cells, which the DTC keeps); its peak INL (3.27,
8.86 and 2.15 ps) misses the plan's 0.6 ps. The ``cp`` bench puts the sense flop's
decision point at +2.34, +3.87 and +1.58 ps with a skew step of 0.62, 0.90 and 0.45 ps
(``signoff sim signoff/fracn.toml cp`` on 33486d9, the cell as released).

Mismatch
~~~~~~~~

The ``mismatch`` bench draws a threshold shift for every device of the pump (``cp``, 108
devices), the DTC (``dtc``, 64) and the sense flop (``sense_ff``, 107), as ``delvtrand``
on the device, from a normal distribution of the corner's ``sigma_vt`` (15 mV at
typical). Each instance gets its own draw, seeded by the chip's seed and the instance's
name, so a block keeps its draws in every run of one chip. ``refbuf``, ``pfd`` and
``cgm_bias`` stay nominal. Ten chips (seeds 1 to 10) and the nominal chip each get:

* the pump's UP and DN currents at every code at mid-window, which covers every code
  that bandwidth calibration can pick;
* the sense flop's decision points at skew code 0 after a late and after an early sample,
  on a grid of 0.23 ps, and the clock step of its skew trim;
* the DTC's delay at 15 codes, from which the change against the nominal chip is fitted
  as bit weights and a delay scale (largest misfit 0.008 ps) and carried to all 256 codes.

Everything else comes from the typical parameter file of one ``model`` bench run
(``tests/cases/params_tt_model.json``, tt_0p70v_25c on a489340, whose cells are those of
the release but for the preset, which this bench does not use), since that bench takes
about twenty minutes of CPU. The nominal chip must agree
with that file, or the bench fails. The model then runs every fractional channel in the
sequencer's order (offset null, LMS, null, bandwidth calibration, null, locked), so the
pump's offset moves with the calibrated pump code (Phase-domain model, Mismatch).

The spur column below was read at the harmonics of the fractional frequency alone. With
the spur taken as the largest line over whole LMS windows, from one LMS start a chip
where the ``model`` bench's row takes the worst of 16, the ``mismatch`` bench
(``signoff sim`` on c0b8934) gives −39.47 dBc on the nominal chip and −38.99 dBc at worst
(seed 8), both at N = 23.99609375, so ``spur_mismatch`` is met with 7.0 dB to spare. The
table was not made again from that run.

.. list-table:: Drawn chips, ``mismatch`` bench in CI run 12 (bash .ci/run on a clean clone of 4d73759)
   :header-rows: 1

   * - Seed
     - pump UP/DN mismatch at code 7 (%)
     - calibrated code, mismatch there (%)
     - sense offset (ps)
     - skew step (ps)
     - DTC INL fundamental (ps)
     - skew at the end, worst channel
     - spur, worst channel (dBc at N)
   * - nominal
     - +0.50
     - 4, +0.58
     - +2.344
     - 0.620
     - 0.137
     - −4
     - −46.55 at 20.00390625
   * - 1
     - −9.17
     - 4, −4.67
     - +4.454
     - 0.638
     - 0.146
     - −5
     - −48.42 at 20.00390625
   * - 2
     - +17.04
     - 4, +22.80
     - +2.111
     - 0.620
     - 0.145
     - −16, rail
     - −47.55 at 20.00390625
   * - 3
     - −13.71
     - 5, −12.38
     - +2.459
     - 0.610
     - 0.137
     - 3
     - −45.30 at 20.00390625
   * - 4
     - −13.11
     - 4, −15.28
     - +4.689
     - 0.599
     - 0.123
     - 1
     - −47.78 at 20.00390625
   * - 5
     - +3.46
     - 5, +10.47
     - +5.624
     - 0.648
     - 0.130
     - −14
     - −43.49 at 23.99609375
   * - 6
     - −6.40
     - 5, −6.98
     - +3.400
     - 0.601
     - 0.154
     - −2
     - −43.83 at 23.99609375
   * - 7
     - −7.12
     - 4, −19.58
     - +3.635
     - 0.679
     - 0.162
     - 5
     - −47.95 at 20.00390625
   * - 8
     - +5.42
     - 5, −1.54
     - +2.227
     - 0.581
     - 0.113
     - −3
     - −48.30 at 23.99609375
   * - 9
     - +15.45
     - 4, +15.28
     - +1.757
     - 0.638
     - 0.132
     - −11
     - −46.08 at 23.99609375
   * - 10
     - +14.81
     - 4, +10.59
     - +2.108
     - 0.627
     - 0.154
     - −9
     - −45.31 at 20.00390625

The worst drawn chip gives −43.49 dBc (seed 5, N = 23.99609375) against the limit of
−32 dBc, and the nominal chip −46.55 dBc. Over the ten chips the pump's UP/DN mismatch
is 12.5 % rms (22.8 % at worst, seed 2 at the calibrated code 4), the sense flop's
offset has a standard deviation of 1.33 ps (3.87 ps from least to most), and the DTC's
INL fundamental stays at or below 0.162 ps.

Inside the pump the DN current is mirrored once (single-fin NMOS sinks on ``nbias``) and
the UP current twice (single-fin NMOS on ``nbias`` into PMOS diodes that set ``pbias``,
then the PMOS source array), and every device takes its own 15 mV. The reference that
sets ``pbias`` is built from 16 pairs, so that its share of the mismatch averages down.
With four pairs the mismatch was 19.3 % rms (40.2 % at worst), five of the ten chips
ended an offset null on a rail of the skew trim, and with every wire load doubled the
worst chip gave −31.68 dBc, over the limit (design failures, "Pump UP/DN mismatch against
the skew trim's range"). With the offset at the PFD about the mismatch times the 33 ps
reset pulse, seed 2 still ends its null on the trim's rail in every channel and seed 5
in two, where the logic sets ``cal_fail`` while the loop stays locked
(``mismatch-null-rail`` in ``signoff/pending``). The spur stays within the limit on
those chips too.

Wire load
~~~~~~~~~

Every local net carries an estimated 0.15 fF, and so does every net between two blocks
in the benches' own decks. ``make wireload`` runs each bench that holds a row at each
corner of its rows with every wire load doubled (``cwire`` at 0.3 fF, through ``signoff
sim --at``), and records every run in ``runs/wireload.txt``, failures too. The table
gives the worst figure of each row over the corners and both temperature ends at 1x and
at 2x, with the point where it falls, and is generated by ``scripts/margin_table.tcl``
from the sign-off run named in its caption and the wire-load runs named in its last
column. The loop bandwidth, the lock voltage after band search (as ``landing``, its
distance from the window's middle) and the gear's phase margin are rows of their own.

.. include:: margins.rst

The table's ``spur`` and ``dj`` figures were read at the harmonics of the fractional
frequency alone, from one LMS start, and without the ring's own ``vdd`` pin. The ``model``
bench measured them again at both loads, as below (1x by ``signoff sim`` and 2x by ``make
wireload``, both on d567e3b).

.. list-table:: Spur and deterministic jitter at 1x and 2x wire load, ``model`` bench
   :header-rows: 1

   * - Row
     - tt_0p70v_25c, 1x / 2x
     - ss_0p665v_125c, 1x / 2x
     - ff_0p735v_m40c, 1x / 2x
   * - ``spur`` (dBc)
     - −39.47 / −39.53
     - −33.98 / −33.96
     - −44.30 / −43.91
   * - ``dj`` (ps pp)
     - 1.839 / 1.848
     - 3.354 / 3.368
     - 1.137 / 1.136
   * - ``dj_ring`` (ps pp)
     - 1.325 / 1.323
     - 2.603 / 2.606
     - 0.803 / 0.803

Every row of the specification holds with every wire load doubled. The fractional spur
is nearest its limit at the slow corner, 2.0 dB inside it at either load, where the LMS
dither line at an eighth of the fractional frequency of N = 23.99609375 sets it. The
sense flop is the block that the extra load moves most (at typical its decision point
moves from +2.34 to +3.05 ps and its skew step from 0.62 to 0.87 ps, nominal chip of the
``mismatch`` bench at each load). The mismatch row met at 2x only once the pump's
reference was built from 16 pairs: with four it gave −31.68 dBc there (see Mismatch).
The lock residual at the slow corner grows by 1.1 ps. Among figures that hold no row the
divider moves most: its highest counting frequency over the ring's highest frequency
falls from 1.79 to 1.40 at the slow corner and −40 °C, still above the 1.1 that
``div_range`` uses. The logic's rows carry no wire load, and the flow's are not built.
Each 2x figure comes from the commit that its last column names. The pump's reference
change and the preset's sink came after some of those runs. The pump's change moved its
nominal currents by at most 0.002 %. The preset's figures at 2x are from the released
cell, and the ``osc`` bench's ``landing``, which reads the preset, moved by less than
0.001 between the two presets at 1x.

Crossings
~~~~~~~~~

The three corners pair slow transistors with high temperature, low supply and high
resistors and capacitors, and fast transistors with the opposite. Each block's shortest
bench was also run once, outside the sign-off, at the crossings that the specification's
ranges allow: slow process and cold (0.665 V, −40 °C, passives at 1.2), fast process
and hot at low supply (0.665 V, 125 °C, passives at 0.8), and the passives against the
transistors (slow process at 0.665 V and 125 °C with passives at 0.8, fast process at
0.735 V and −40 °C with passives at 1.2). ``make crossings`` writes a scratch
configuration with these corners under ``build/`` and records every run in
``runs/crossings.txt``, failures too. The table is from ``make crossings`` on b585a57,
the ``preset`` rows from the same target on 4c0cea8 (the preset as released), the
``vreg`` bench, which holds the regulator's rows, on f05793b, and the ``osc`` bench, which
holds the ring's range rows, on 08e064e and 69364e6 (the first preset, 1 mV from the
released one's level).

.. list-table:: Each block's shortest bench at the crossings
   :header-rows: 1

   * - Bench (blocks)
     - ss, 0.665 V, −40 °C, passives 1.2
     - ff, 0.665 V, 125 °C, passives 0.8
     - ss, 0.665 V, 125 °C, passives 0.8
     - ff, 0.735 V, −40 °C, passives 1.2
   * - ``lpf`` (``lpf``, ``rgear``, ``cp``, ``cgm_bias``): gear R share; leak (nA); step (µV)
     - 0.530–0.539; 0.27; 24.9
     - 0.533–0.540; 0.37; 45.2
     - 0.546–0.558; 0.17; 38.7
     - 0.520–0.525; 0.86; 30.5
   * - ``preset`` (``preset``, ``vreg``, ``ring``, ``clkrestore``): offset (share of the
       half-window); error at 200 ns (mV)
     - −0.058; 0.171
     - −0.018; < 0.001
     - −0.015; < 0.001
     - +0.037; 0.003
   * - ``div`` (``tspc23``, ``retime_ff``, ``outbuf``): wrong cycles at 1.1 times the
       ring's top (GHz); output edges (ps)
     - 0 at 11.22; 7.9–16.3
     - 0 at 10.19
     - 0 at 7.91
     - 0 at 15.11
   * - ``cp`` (``pfd``, ``sense_ff``): reset pulse (ps); decision point (ps);
       hysteresis (ps); skew step (ps); ``cgm_bias`` start current (µA)
     - 34.2–35.3; +2.11; 2.93; 0.635; 3.54
     - 30.3–31.2; +3.05; 0.35; 0.609; 7.69
     - 40.4–41.4; +3.98; 0.59; 0.820; 6.15
     - 23.3–24.3; +1.46; 1.88; 0.484; 3.22
   * - ``dtc`` (``refbuf``, ``dtc``): full scale (ps); peak INL (ps); INL fundamental
       over one 6 GHz period (ps)
     - 1016; 5.23; 0.19
     - 479; 4.72; 0.32
     - 830; 6.46; 0.20
     - 544; 2.61; 0.18
   * - ``osc`` (the ring's range, not the shortest bench of any block): lowest and
       highest frequency in the window (GHz); landing (share of the half-window)
     - 0.372–11.21; 0.089
     - 1.22–10.19; 0.054
     - 0.851–7.90; 0.442
     - 0.281–15.11; 0.119
   * - ``vreg``: loop phase margin; rejection at 100 kHz
     - 68.3°; 53.6 dB
     - 72.7°; 41.4 dB
     - 69.1°; 40.3 dB
     - 78.3°; 52.3 dB

Every row that these benches hold is met at every crossing. The first preset missed one:
at the fast process with passives at 1.2 it sat +0.123 of the half-window above the
window's middle, against the project's 0.10, because the window falls by 8 mV there
(its limits follow the bias current that a resistor of the filter's kind sets) while
every element that set the preset's level scaled with the same resistors. A sink whose
current a device sets now pulls the level down as the passives rise, and that crossing
is kept as two rows of the project's own in ``signoff/crossings.toml``. The sense flop's decks solve at every crossing without a
shunt on its dynamic nodes. The ``model`` bench at the slow-and-cold crossing (fd05f76)
meets every row of the specification there: bandwidth 3.68 MHz, phase margin 60.6°,
relock 1.91 µs, random jitter 3.46 ps in both trim modes, spur −43.04 dBc and
deterministic jitter 2.59 ps pp. Its pfd reset deck there still solves only with a shunt
on every node (``crossing-pfd-aid`` in ``signoff/pending``). Those spur and jitter figures
come from the harmonics of the fractional frequency alone, from one LMS start and without
the ring's own ``vdd`` pin. The same bench on 844ed4a, with the pump's 16 pairs and the preset's sink,
lands channels on band 4 there and stops at the ISF kick check of that band, so the
crossing has no model figure on the released cells (``crossing-model-kicks`` in
``signoff/pending``). Its ring pushing by the ``vdd`` pin was 71 to 167 MHz/V.

Logic implementation
~~~~~~~~~~~~~~~~~~~~

``fracn_logic`` goes through the kit's stock OpenROAD flow for asap7 (``make flow``):
synthesis at the slow corner, placement, clock tree, repair and routing against the slow
and fast libraries, and then a timing script on the routed layout with its extracted
parasitics at each corner, with a 5 % derate on every cell and wire delay. Both clocks
are 4.0 ns. ``doc/logic.rst`` (Physical design) gives the settings and constraints. The
figures below are the ``flow`` bench's, from the flow's own reports (CI run 14, bash .ci/run on a clean clone of 1e80b8f).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 72.9 µm × 72.9 µm
   * - standard-cell area
     - 2016 µm², 43 % of the core
   * - cells, without fill
     - 19 506
   * - power at the slow corner (OpenSTA's default input activity)
     - 3.79 mW
   * - setup slack at the slow and fast corners
     - 0.483 ns and 0.851 ns
   * - hold slack at the slow and fast corners
     - 0.086 ns and 0.038 ns
   * - derate read back from the timing engine
     - 5.00 %
   * - routing violations
     - 0

.. image:: plots/routed_logic.png

The routed logic (``scripts/routed_logic.tcl``, fill cells hidden), drawn from the flow of CI run 14 (1e80b8f). The flow took 1198 s of wall time and 3352 s of CPU on four threads in that run.

Short model mode
~~~~~~~~~~~~~~~~

The ``model_loop`` bench runs the ``model`` bench's script in its loop mode
(``tclsh benches/model.tcl loop``). It measures only what the loop's linear model needs
at its corner: the control window and the preset, band search with the tuning near each
channel's lock point, the pump currents of every code, the share of R that the gear
leaves, and the regulator's transfer. R1, C1 and C2 are read from the ``lpf`` netlist,
as in the whole bench. It then prints the loop's phase margin at every channel, locked
and in the fast-lock gear, in the project's rows ``loop_pm`` and ``loop_gear_pm`` at the
specification's 55°. Its figures equal the whole bench's ``pm_deg`` and ``gear_pm_deg``
to the printed digit at every corner (62.12°, 57.91° and 61.24° locked, 59.05°, 56.40°
and 56.61° in the gear at typical, slow and fast; ``signoff sim`` at typical on a9aedc5
and at the slow and fast corners on 69cbd98, against CI run 13). It took 165 to 267 s of
CPU a corner there, against the whole bench's 918 to 1164 s. ``doc/model.rst`` (Loop
mode) describes it.

Planted faults
~~~~~~~~~~~~~~

The sign-off plants four faults, each a slip that a designer could make, in a copy of
the project and reruns the row that must catch it at every corner of that row. Each is a
patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Figure with the fault, by hand
   * - ``band_msb_lsb``
     - the band bank's MSB capacitor drawn at the LSB size (19 fF in place of 152 fF)
     - ``band_order`` (``osc`` bench)
     - least step −20.5 to −36.1 % at the six points (CI run 14)
   * - ``lpf_c2_decade``
     - the loop filter's C2 drawn at 160 pF in place of 16 pF
     - ``loop_pm`` (``model_loop`` bench)
     - 17.9°, 11.5° and 25.4° locked, 26.5°, 23.5° and 27.8° in the gear at typical,
       slow and fast (CI run 14)
   * - ``lms_no_highpass``
     - the LMS regressor taken as sign(h − ½), without its high-pass
     - ``logic_bench`` (``logic`` bench)
     - 8 failed cases (CI run 14)
   * - ``flow_no_derate``
     - the 5 % derate left out of the flow's timing script
     - ``flow_derate`` (``flow`` bench)
     - a derate of 0 read back from the timing engine, on the layout already made
       (CI run 14, 18 s)

All four were caught in CI run 14, whose faults took 645 s side by side. The band fault moves neither ``range_low`` nor ``landing`` past its limit, because every
band tunes over 4.5 to 27 times in frequency across the control window against the
bank's span of 1.3 to 2.5, so every band still reaches below 4 GHz and band search still
lands inside the half-window (``fmin_ghz`` 0.435 and 1.965 GHz, ``landing`` 0.259 and
0.453 at the fast corner's two temperature ends with the fault). Binary band search
needs every band slower than the one below it, so the project's row ``band_order``
holds the least step between adjacent bands at either window end at zero or above. The
C2 fault stands in for the trim legs swapped, which moves no model row (design review
RV-6), and is aimed at the short model mode, since the whole ``model`` bench takes 25 to
28 minutes a corner in CI (RV-11).

Plots
~~~~~

Every plot is made by ``make plots RUN_DIR=... RUN_NAME=...`` from a sign-off run's
folder, and prints the run's name.

.. image:: plots/tuning_curves.png

Tuning curves of every band at the three corners and both temperature ends, from the
``osc`` bench's tuning tables (``scripts/plot_tuning.py``) in CI run 14 (bash .ci/run on
a clean clone of 1e80b8f). The grey lines mark the control window's quarter points, and
the shaded band is the specification's 4.0 to 6.0 GHz.

.. image:: plots/lock_transient_tt.png

Lock transient of the ``loop`` bench's settling run at typical in CI run 14
(``scripts/plot_lock.py``): the phase error at the PFD at each reference edge, and
``vc`` and ``vdd_ring``.

.. image:: plots/phase_noise_ss.png

Phase noise by source in both trim modes at the slow corner, from the ``model`` bench's
table in CI run 14 (``scripts/plot_phase_noise.py``, model estimate).

Limits of this release
----------------------

Every figure that is not met, and every cell, bench and fault not built yet, stands in
``signoff/pending`` with its reason, which CI prints at the end of every run. No row of the
specification stands there. It holds the plan's budgets that are still missed (each says
whether it was tried three times), the benches' and CI's time, and what is measured only
in part, such as the preset's leakage with ``preset_en`` low and the skew trim's rail on
two of the ten drawn chips.

Verification notes
------------------

These notes give how the benches judge their figures, and the figures of earlier runs
and arrangements, each with the run that made it.

Loop bench
~~~~~~~~~~

The ``loop`` bench runs the specification's two-run form at every corner. The settling
run holds the ring and the divider behavioural, fitted at that corner (an XSPICE
``d_osc`` following ``vdd_ring``, a load drawing the ring's current, and an XSPICE state
machine as the divider); every other block is on transistors. In all three runs the whole
``fracn_logic`` acts through ``d_cosim``, started in its close step from preset registers,
and drives the pump code, skew, preset, pump enable, ratio and DTC code (and the gear in
the settling run, and band, trim, ring enable and gear in the ten-cycle run). The settling
run starts from the preset state with the reference about 100 ps early, at
N = 20.00390625, and closes as the sequencer's own close does, in the fast-lock gear. Its
logic enters the close for a new channel from lock, which loads the gear timer, so for the
first 446 reference cycles of the run the pump runs at code 15 (min(3·7 + 2, 15)) and
``gear`` switches ``rgear``, on transistors, beside R. The step and ten-cycle runs stay in
the manual close, at pump code 7 and full R. Every 8 reference cycles ngspice pauses and measures the last 64
cycles' phase errors from the reference and feedback edges, and the run ends at the first
check where they meet half the lock rule's limits (12.5 ps about their mean, and a drift
of at most 12.8 ps, which is 50 ppm). ``locked`` and ``residual_ps`` are then taken from
the run's waveforms as before, at the full limits. The run's longest length is the
model's predicted settling plus the 64 judged cycles and 40 ns, with the model started as
the run starts (released at 1 ns with the reference 100 ps early) and run in the gear. The
model takes the pump current at code 15 and the share of R left with ``rgear`` switched
beside it from the bench's own runs at the lock voltage (``gear_icp_ua``,
``gear_r_share``). Every window is judged inside the gear. The run's length is cut to end
eight cycles before the gear's last reference edge, the bench fails where the predicted
settling and its judged window do not fit in the gear, and the measurement fails where
``gear`` is not high over the whole judged window (``settle_gear_cycles_left`` gives the
cycles that were left). The ten-cycle run holds every block on transistors in ``fracn_analog``, at
N = 20.5, from a lock voltage searched on the transistor macro itself; it judges every
ring count, the sign of the pump's charge for a reference 20 ps early, and the error's
change from cycle to cycle (at most 10 ps). The step run, beside the settling run,
starts in lock at N = 20, steps the DTC code by 16 LSB after 60 reference cycles and
records 100 reference cycles, which the model repeats with the loop parameters the bench
measured. Its first reference edge lands some tens of ps from its feedback edge (23 ps at
the fast corner), because the start is placed from the ring's and divider's estimated
first edge, and the loop's tail after that start still moves the error by 0.03 ps a cycle
at cycle 60 against a step of 22.6 ps peak (step run at ff_0p735v_m40c in the sign-off
run on 249f33e). That drift is not removed by the 16-cycle baseline, so all 60 cycles
before the step are kept. At cycle 40 the drift was still 0.06 ps a cycle.

The settling run takes ``reltol=3e-4`` since CI run 9; in CI run 7 (1dbc9f2), at 1e-4,
its peak error about its mean was 8.9, 7.9 and 6.9 ps and its mean frequency error 52, 46
and 32 ppm, with the same lengths. In CI run 6 (80e6d79), with the lock search and
ten-cycle run at ``reltol=1e-4``, the
ten-cycle runs' worst change a cycle was 4.2, 8.6 and 3.3 ps. In CI run 4 (aad350b), with
the settling run in the manual close, the settling runs took
800, 1610 and 900 ns and the ten-cycle runs' worst change a cycle was 4.6, 6.1 and 3.6 ps
at the three corners.

The ten-cycle run at the slow corner failed in CI run 2 (798a87a), its error growing 57 ps
a cycle. The regulator's start state had been taken with the whole vco supply current as
the ring's load (Design failures). The run now loads ``vdd_ring`` with the ring's own
current, measured on an ideal rail at the lock point. At the fast corner -40 °C the
preset sits 17 mV above the lock voltage, because band 15 already runs at 5.8 GHz there.
The ring then starts 15 % fast, and the error's tail decays with R·C1 (about 95 ns), so
the settling run needs about 870 ns whatever ends it.

The lock search of the ten-cycle run starts at the vc where the static blocks' operating
point (bias, pump with its switches open, filter, preset off, and the regulator loaded
with the ring's own current) regulates ``vdd_ring`` to the value at which the fitted
tuning reaches N·fref. That value is read from a quadratic through the three nearest
tuning rows. Each search run is 10 ns of the whole macro with the pump off, and its
frequency is taken from 6 ns on. A run outside 200 ppm moves vc by its error over the
fitted Kv, and later runs use the slope of the last two. The oscillator bench's own lock
voltage lies 0.4 to 1.1 mV below the macro's, because that bench holds ``nbias`` with a
source and loads its regulator with the whole vco current. First runs started there read
−3819 ppm at typical, −6249 ppm at the slow corner and −3701 ppm at the fast corner, and
each corner needed a second run (sign-off run on 249f33e). Started from the operating
point, the first run read +50 ppm at typical (``loop`` bench on bfc8c10) and +187 ppm at
the fast corner (lock search and ten-cycle run outside ``signoff`` with the procedures of
403cfc7), so one run sufficed at both. At the slow corner the first run read −786 ppm and
the second −73 ppm (``loop`` bench on bfc8c10), but the ring's frequency was still moving
there at the end of both runs (Design failures).

.. list-table:: Transistor worker of the loop bench
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - ff_0p735v_m40c
   * - run
     - sign-off run on 249f33e
     - ``loop`` bench on bfc8c10
     - sign-off run on 249f33e
     - ``loop`` bench on bfc8c10
     - sign-off run on 249f33e
     - outside ``signoff``, 403cfc7
   * - lock search: runs; ring error of the last run (ppm); wall time (s)
     - 2; −40; 1066
     - 1; +50; 343
     - 2; −150; 880
     - 2; −73; 563
     - 2; +33; 1721
     - 1; +187; 379
   * - ten-cycle run: wrong counts; worst change a cycle (ps); mean change a cycle (ps); pump charge (fC)
     - 0; 4.38; −1.20; +0.64
     - 0; 4.65; −1.39; +0.64
     - 0; 6.54; −1.84; +0.61
     - 0; 8.53; −3.33; +0.61
     - stopped with the sign-off run
     - 0; 3.91; −1.79; +0.71
   * - ten-cycle run's end from the start of the runs (s)
     - 3922
     - 1846
     - 3139
     - 1514
     - 
     - 2131

The sign-off run shared the machine with every other bench, and the runs on bfc8c10 and
403cfc7 ran at a machine load of about 10 on 8 cores. The bench alone at a load of 8 to 10
on 421dd25 ended its lock search at 608 s and its ten-cycle run at 1940 s. The presets of
the runs on bfc8c10 took 184 s at typical and 156 s at the slow corner, since the DTC fit
and the divider delay run beside the band search and the settling and ten-cycle logic
images are built side by side.

A deck of the oscillator column alone (bias, pump with its switches open, filter, preset,
vco, divider and output buffer, with the control bits stepped as the logic steps them)
reads the ring within 29 ppm of the macro at the same vc and start state when its
``trtol`` is 1. This value is what ngspice sets wherever XSPICE devices are present, so
it holds in every macro deck. At ngspice's default ``trtol`` of 7 the same column reads
585 ppm lower, with half the time points (98 s of CPU against 175 s). With its divider
and pump the column at ``trtol`` 1 costs about half a macro run (the first search run of
the typical bench on bfc8c10 took about 330 s), so a search on it saves nothing once the
first macro run lands within 200 ppm, and the search is not made on it. The column runs
are runs outside the benches at typical on 249f33e's netlists, compared with the first
search run of the sign-off run on 249f33e at the same vc.

The ten-cycle run's first judged edge is the second feedback edge after 1 ns, about
7.3 ns into the run. The first judged cycle needs the ratio written at the feedback edge
before it, and the ring's frequency settles with the regulator over the first 6 ns (the
first search run at typical on 249f33e read −10560 ppm from 2 to 4 ns, −3861 ppm from 6
to 8 ns and −3726 ppm from 8 to 10 ns). The run ends 0.5 ns after its last judged
feedback edge is due.

The bench runs two ngspice processes. In its presets the DTC fit and the divider delay
run beside the band search and the oscillator fit, and the three logic images are built
beside the pump, filter and regulator runs. A settling run whose limit is 1 µs or more
(the slow corner's) then has one worker to itself, and the lock search, the ten-cycle run
and the step run take the other, the step run going to whichever is free first. A
shorter settling run follows the lock search on the first worker, and the step run goes
ahead of the ten-cycle run on the second. The step run uses a charge tolerance of 1e-15,
which halves its time points at the reference and feedback edges. The settling run keeps
1e-16, because at the slow corner it ended on a time step too small with 1e-15, and both
keep a relative tolerance of 1e-4, with which they failed at 1e-3 (design failures,
"Behavioural loop runs at a relative tolerance of 1e-3"). The lock search and the
ten-cycle run of the whole macro share one relative tolerance, 1e-3, so that the
ten-cycle run starts at the vc that the search found. It takes less than half the time
points of 1e-4. The transistor ring runs slower at 1e-3, a steady drift that the search
takes up: the first search runs read −869, −1264 and −657 ppm at typical, the slow and
the fast corner, so every corner now takes two search runs. The bench prints each run's
end as seconds from the start of the runs (``settle_wall_s``, ``step_wall_s``,
``lock_search_wall_s``, ``ten_wall_s``), the presets' wall time (``presets_wall_s``) and
which arrangement it took (``settle_alone``).

.. list-table:: Loop bench alone on 2 workers, machine load 8 to 10 on 8 cores
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - commit; settling run's charge tolerance
     - 421dd25; 1e-16
     - 842c148; 1e-15
     - e14bab4; 1e-15
   * - settling run: stop cycle; length; mean frequency error; peak error about its mean
     - 201; 809 ns; −38.9 ppm; 7.4 ps
     - ended on a time step too small at 11.4 ns
     - 217; 873 ns; −39.6 ppm; 7.6 ps
   * - step run: largest difference from the model, share of its peak
     - 3.6 %
     - 6.2 %
     - 4.7 %
   * - ten-cycle run: wrong counts; worst change a cycle; pump charge
     - 0; 4.6 ps; +0.64 fC
     - 0; 6.1 ps; +0.61 fC
     - 0; 3.6 ps; +0.71 fC
   * - wall time from the start of the runs: lock search; ten-cycle run's end (s)
     - 608; 1940
     - 429; 1316
     - 763; 2342
   * - whole bench: wall; CPU (s)
     - 2190; 3952
     - 1477; 1911
     - 2539; 3708
   * - ``locked``; ``residual_ps``; ``step_mismatch_pct``
     - 1; 7.4; 3.6
     - failed
     - 1; 7.6; 4.7

The fast corner's run on e14bab4 ended every run and then failed its log check on a
pause line, and the slow corner's run on 842c148 failed in its settling run
(Design failures). Their other figures were taken from the runs' waveforms by the
bench's own measurement commands (``fracn.loop settle`` and ``fracn.loop step``), and
their wall and CPU times are those of the whole ``signoff sim`` command. The settling run
now keeps ``chgtol=1e-16``, the setting of CI run 4, so the fast corner's settling run
takes about twice the time points of its run on e14bab4 (by the 30 ns comparison in the
design failures).

With the settling run in the fast-lock gear, the bench gave the figures below, alone on
2 workers at a machine load of about 11 on 8 cores. The settling runs met their windows
later than the model's settling and window (905 ns against 879 ns at the slow corner,
553 ns against 503 ns at typical), so the run's longest length takes the predicted
settling with half more. The step run at typical ended on a time step too small 32 cycles
after the step, with ``rgear`` in its deck and ``gear`` low, and that run had no step
figure. The step run has left ``rgear`` out again since, and has not been run in that
form. The fast corner was not run in the gear.

.. list-table:: Closed loop with the settling run in the gear, loop bench alone on 2 workers
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
   * - commit
     - d2d947d
     - 29b04a1
   * - pump current at code 15 (µA); share of R in the gear
     - 82.9; 0.531
     - 71.8; 0.536
   * - predicted settling in the gear; run's longest length (ns)
     - 246; 610
     - 622; 1080
   * - settling run: stop cycle; length; mean frequency error; peak error about its mean
     - 137; 553 ns; 52.1 ppm; 8.97 ps
     - 225; 905 ns; 45.9 ppm; 7.84 ps
   * - settling run: cycles in the gear at the judged window's end (of 446)
     - 137.8
     - 225.8
   * - settling run's end from the start of the runs (s)
     - 1147
     - 1896
   * - step run: largest difference from the model, share of its peak
     - ended on a time step too small at 375 ns
     - 6.29 %
   * - ten-cycle run: wrong counts; worst change a cycle; pump charge
     - 0; 4.4 ps; +0.64 fC
     - 0; 6.5 ps; +0.61 fC
   * - lock search; ten-cycle run's end; step run's end (s from the start of the runs)
     - 695; 2136; 1506 (failed)
     - 505; 1780; 2288
   * - ``locked``; ``residual_ps``; ``step_mismatch_pct``; CPU of the bench (s)
     - failed (step run)
     - 1; 7.84; 6.29; 3769

In the manual close the slow corner's settling run was predicted at 1266 ns with a limit
of 1570 ns, and did not end within CI's time in the sign-off run on 249f33e. The typical
corner's settling run there ran to its 800 ns limit in 3379 s of wall time under CI's load.

With the macro's runs at ``reltol=1e-3`` and the presets run side by side, the bench gave
the figures below, alone on 2 workers at a machine load of 5 to 7 on 8 cores. An earlier
slow-corner run on 47531c5 was stopped after its ten-cycle run, because its settling and
step runs had gone to their aided reruns at ``reltol=1e-3``. The settling and step
figures equal those of CI run 6 on 80e6d79, since their decks did not change.

.. list-table:: Loop bench with the macro at reltol 1e-3, alone on 2 workers
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - commit
     - 0adbed4
     - 6f0027f (47531c5 gave the same lock search and ten-cycle figures)
     - 6f0027f
   * - presets' wall time (s)
     - 86.7
     - 85.9
     - 92.3
   * - lock search: runs; ring error of the last run (ppm); end (s from the start of the runs)
     - 2; −15.1; 283
     - 2; −123.2; 238
     - 2; −8.7; 305
   * - ten-cycle run: wrong counts; worst change a cycle; correction's sign right; end (s)
     - 0; 4.55 ps; 1; 912
     - 0; 8.38 ps; 1; 668
     - 0; 3.52 ps; 1; 1314
   * - settling run: length; end (s); step run's end (s)
     - 553 ns; 1013; 1429
     - 905 ns; 1369; 1152
     - 584 ns; 1585; 544
   * - ``locked``; ``residual_ps``; ``step_mismatch_pct``; CPU of the bench (s)
     - 1; 8.87; 3.67; 2658
     - 1; 7.86; 6.27; 2729
     - 1; 6.92; 4.90; 3152

The typical run took the older arrangement (step run after the ten-cycle run on the same
worker). In CI run 6 the three corners took 3169, 3290 and 3628 s of CPU, and the
ten-cycle run took 56337 time points at typical and 41472 at the slow corner against
24191 and 19173 here. Under the load of the whole sign-off (CI run 7 on 1dbc9f2) they took
2674, 2831 and 3052 s of CPU and 2080, 2137 and 2199 s of wall time, with the same
figures. With the settling run at ``reltol=3e-4`` and the benches off the loop's path at
a lower priority (CI run 9 on 7f5636d) they took 1683, 1747 and 1975 s of CPU and 903,
938 and 1019 s of wall time.

Model runs
~~~~~~~~~~

Earlier runs of the fast-lock gear's figures, with the slow-and-cold crossing beside
them, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - ss, 0.665 V, −40 °C
   * - share of R in the gear, at mid-window
     - 0.531
     - 0.536
     - 0.527
     - 0.535
   * - phase margin in the gear, worst over the channels (°)
     - 59.0
     - 56.5
     - 56.5
     - 57.8
   * - relock from the stored codes, worst (µs)
     - 1.28
     - 1.63
     - 1.06
     - 1.91
   * - run (commit)
     - 3d1f93a
     - 95df708
     - 95df708
     - fd05f76

The last column is the slow-and-cold crossing, run outside CI on a scratch copy of the
configuration with that corner added (``runs/crossings.txt``). Every model row is met
there, with 2.59 ps pp of deterministic jitter (1.93 ps pp of it the reference path, with
the DTC at its mean code) and −43.0 dBc of spur, measured as the Crossings section says
and not measured again on the released cells. Its relock of 1.91 µs is the closest of
any run to the 2 µs limit (N = 20.00390625, start at the window's bottom). The share of R that the gear leaves is measured by the ``model`` bench
itself on ``lpf`` and ``rgear`` at mid-window, and the ``lpf`` bench holds it within 0.48
to 0.58 over the window (Leaf cells and ports, Gear resistor).

The edges of ``refbuf``, the DTC, the divider and the retiming flop are counted from
their ``.noise`` at the switching points, and the ring's enable foot (``MEN``, shared by
the three stages) is summed coherently over the stages. Earlier runs (``signoff sim
signoff/fracn.toml model`` at the slow corner on a691a60 and at typical on 4111dbf)
gave the edges' parts below, with the DTC at its worst code; the fast corner was not run
with them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
   * - random jitter 10 kHz to 100 MHz, trim table / fallback (ps rms)
     - 2.75 / 2.75
     - 3.21 / 3.21
   * - of which reference edges: ``refbuf``, DTC at its worst code (ps rms)
     - 0.010, 0.279
     - 0.014, 0.647
   * - of which feedback edges: ``mmd``, ``retime_ff`` (ps rms)
     - 0.013, 0.016
     - 0.025, 0.028
   * - of which the enable foot, summed over the stages (ps rms)
     - 0.155
     - 0.184
   * - edge jitter a edge, thermal: ``refbuf``, ``mmd``, ``retime_ff`` (fs rms)
     - 37, 50, 60
     - 52, 90, 102
   * - edge jitter a edge, thermal: DTC at codes 0, 128, 255 (fs rms)
     - 105, 529, 865
     - 206, 1211, 1990

The DTC's line is its largest code, which the loop never uses at the slow corner
(one 4 GHz period spans about 50 codes there), so it reads high. The model now takes the
DTC's edge variance over each channel's own codes (codes 0, 32, 64, 128 and 255 measured,
straight between them), and the DTC gives at most 0.097, 0.176 and 0.065 ps rms of
random jitter at typical, the slow and the fast corner (N = 16.0625), against 0.276,
0.641 and 0.120 ps with code 255 on every channel (``model`` bench at each corner on
1598615). Its jitter comes from
the loaded node ``n2``, which ramps at 0.21 mV/ps at code 255 at the slow corner, and
from ``n3``, which converts that ramp. The foot's flicker c0 is three times that of one
node (−1.25 against −0.42 at the slow corner in band 0), while its thermal part drops,
because the three stages' ISF lobes cancel in part (``Γrms`` 0.55 against 0.64 for
three independent sources). Counted as three independent sources on the same
parameter files, the foot gave 0.169 and 0.211 ps rms.

Bench time
~~~~~~~~~~

Generated by ``scripts/bench_times.tcl`` from the sign-off run that its caption names.

.. include:: bench_times.rst
