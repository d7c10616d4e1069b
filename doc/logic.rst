Control logic
=============

``fracn_logic`` is synthesisable SystemVerilog in two 250 MHz domains. The reference
domain (``clk_ref``) holds the APB registers with the trim table, the sequencer, band
search, frequency lock and loss-of-lock detection, the offset null and bandwidth
calibration. The divider domain (``div_clk``) holds the modulator, the DTC code path and
LMS. The top level is ``rtl/fracn_logic.sv``; the blocks below it are one module a file.

.. list-table::
   :header-rows: 1

   * - Module
     - Domain
     - Contents
   * - ``fracn_regs``
     - reference
     - APB register block, write checks, trim table
   * - ``fracn_seq``
     - reference
     - sequencer, band search, frequency lock, lock detection, offset null, bandwidth
       calibration, new channel and relock
   * - ``fracn_divide``
     - reference
     - restoring divider, one quotient bit a cycle, with a one-cycle ``done`` pulse;
       shared by the gain scaling of a start and the bandwidth update
   * - ``fracn_dsm_core``, ``fracn_dsm``
     - divider
     - first-order modulator and DTC code; ``fracn_dsm`` is the core without its residue
       port, as the ``d_cosim`` wrappers use it
   * - ``fracn_lms``
     - divider
     - ``early`` capture, high-pass regressor, balanced sign-sign LMS of the DTC gain
   * - ``fracn_sync``
     - either
     - two-flop synchroniser

Ports
-----

.. list-table::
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

The divider domain has its own reset synchroniser: it is reset with ``rst_n`` and
released on the second ``div_clk`` edge after it. While the ring is off no ``div_clk``
edge arrives, so that domain stays in reset and its outputs hold their reset values
(``ratio`` = NINT − 16, ``dtc_code`` = 16).

Registers
---------

Every register is 16 bits wide at a word address. Bits above a field read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
     - Written when
   * - 0x00
     - CTRL
     - [0] enable, [1] start (reads 0), [2] fallback, [3] lms_en, [4] bwcal_en, [5] manual
     - 0
     - always; start only as below
   * - 0x01
     - NINT
     - [4:0], 16 to 24
     - 20
     - not busy
   * - 0x02
     - NFRAC
     - [15:0]
     - 0
     - not busy
   * - 0x03
     - STATUS
     - [0] lock, [1] lol (sticky, write 1 to clear), [2] search_fail, [3] cal_fail,
       [4] busy, [5] werr (sticky, write 1 to clear), [11:8] state
     - 0
     - always (clears only)
   * - 0x04
     - BAND
     - [3:0], band in use; preset
     - 8
     - idle or failed
   * - 0x05
     - ICP
     - [3:0], pump code in use; preset
     - 7
     - idle or failed
   * - 0x06
     - DTC_GAIN
     - [9:0], 32 to 956, gain in use; preset
     - 299
     - idle or failed
   * - 0x07
     - LMS_MU
     - [3:0], fine LMS step of 2^(LMS_MU − 8) gain LSBs
     - 8
     - not busy
   * - 0x08
     - TRIM_DEFAULT
     - [2:0], trim code in fallback
     - 4
     - idle or failed
   * - 0x09
     - SKEW
     - [4:0], skew in use; preset
     - 0
     - idle or failed
   * - 0x10 to 0x1F
     - TRIM[band]
     - [2:0]
     - ``rtl/fracn_trim_table.svh``
     - idle or failed

"Busy" is every sequencer step other than idle, locked and failed. A read of BAND, ICP,
DTC_GAIN or SKEW returns the value in use, which the sequencer and LMS update; a write
sets the value the next start begins from, and a DTC_GAIN write reaches LMS at that
start. The DTC gain crosses from the divider domain at every LMS update, so a read of
DTC_GAIN may lag the gain in use by a few cycles.

The DTC_GAIN reset of 299 is the gain of one 5 GHz period at the typical DTC slope of
2.675 ps a code.

The trim table's reset values come from ``rtl/fracn_trim_table.svh``, written by
``scripts/write_trim_table.tcl CODE0 … CODE15`` with one code 0 to 7 a band. The script
fails on anything else and leaves the old file in place. Its first line says that it is
generated and how. Until the kick runs of ``make trim-table`` derive the codes, the table
holds the fallback code 4 in every band, and its first line says so.

Bad writes
~~~~~~~~~~

A write that is refused changes no register and no step of the sequencer. It sets the
sticky ``werr`` bit in STATUS, which a write of 1 to bit 5 clears. A write is refused when
any of these holds:

* the address is reserved (0x0A to 0x0F, 0x20 and above); a read there returns 0;
* the value has a bit set above its field, or lies outside its range (NINT 16 to 24,
  DTC_GAIN 32 to 956);
* the register may not be written in the present step (table above);
* it is a CTRL write with start set while busy, with enable clear, or with NINT = 24 and
  NFRAC above 0. The whole CTRL write is then refused, including its other bits.

Writes to STATUS are never refused; bits other than 1 and 5 are ignored. A write of
CTRL with enable and start clear is always taken and returns the sequencer to idle from
any step, which is how a busy sequence is stopped.

Sequence
--------

A CTRL write with enable and start set starts the sequence from idle or failed (a cold
start) and, when locked, moves to the staged NINT and NFRAC (a new channel). STATUS.state
gives the step.

.. list-table::
   :header-rows: 1

   * - State
     - Step
     - Action
     - Ends
   * - 0
     - idle
     - ring off, pump off, modulator off
     - start
   * - 1
     - preset
     - ``ring_en``, ``preset_en``, modulator on
     - cold start: after 50 cycles, two consecutive 32-cycle divider counts within 1 of
       each other (time-out 562 cycles); relock: 50 cycles
   * - 2
     - band search
     - four trials from band 8, one bit each; a trial settles 16 cycles, then counts
       divider edges over 128 cycles
     - after 576 cycles
   * - 3
     - close
     - ``preset_en`` off, ``cp_en`` on
     - after 8 cycles
   * - 4
     - frequency lock
     - windows of 256 cycles
     - four windows in a row of 255 to 257 divider edges; time-out 2048 cycles
   * - 5
     - offset null
     - sign-sign steps of ``skew``
     - balance, a turn, a rail or 64 windows
   * - 6
     - LMS
     - LMS runs
     - LMS settled, or 4095 cycles
   * - 7
     - bandwidth calibration
     - eight 16 LSB steps of the DTC code, then ``icp``
     - after 768 cycles and the division
   * - 8
     - locked
     - ``lock`` high; lock windows; background null; LMS
     - a window off by more than 2 edges, or start
   * - 9
     - new channel
     - gain scaled, modulator restarted at the new N
     - about 50 cycles
   * - 10
     - failed
     - ``preset_en`` on, pump off, modulator off; ``search_fail`` set
     - start, or enable clear

After frequency lock on a cold start or a new channel, the calibrations run in this
order: offset null, LMS (when lms_en is set and NFRAC is not 0), offset null, bandwidth
calibration (when bwcal_en is set), offset null, locked. The null therefore runs again
after LMS has settled and after the last ``icp`` change. A same-channel relock after a
loss of lock goes preset (50 cycles), close, frequency lock and straight to locked, with
the stored band, ``icp``, ``skew`` and gain.

Cold start
~~~~~~~~~~

Every cold start loads a gain into LMS with the LMS gear at its start, which also clears
the settled flag of the last calibration, so the LMS step runs in full at every start
with lms_en set and NFRAC above 0. The gain is one of two:

* a preset gain (the reset value, or a DTC_GAIN write since the last start) is loaded as
  it stands, with the toggle that crosses together with the modulator enable;
* a gain left by an earlier start or channel belongs to that start's N (N_gain) and is
  scaled by N_gain/N_new, rounded and held to 32 to 956, as on a new channel. The
  division ends 34 cycles after the start, inside the preset step, or early in
  frequency lock on a manual start, and the gain is loaded then.

Without the load, a start at another channel kept the last channel's gain with LMS
settled at its finest gear, so LMS ended at once and bandwidth calibration ran on that
gain (design review RV-1).

Band search
~~~~~~~~~~~

The search counts with the modulator on, so the target is 128 divider edges at every
channel. A count above 128 is a ring too fast for the channel, and the trial bit stays
set (a slower band). A count under 64 is also taken as too fast: a divider that stops
above its range gives no edges, which would otherwise read as a very slow ring and send
the search, and then the loop, to the fastest band. The band index rises as the ring
slows, so the search ends on the slowest band still above N·fref at the preset, within
one band of it.

Fast-lock gear
~~~~~~~~~~~~~~

Every close that the sequencer enters by itself (after band search, after a relock
preset, and after a new channel without a search) starts with the pump at three times
its stored current, code ``min(3 icp + 2, 15)``, and with ``gear`` high for 448 reference
cycles. ``gear`` switches ``rgear`` beside R of the filter, which leaves about 0.53 of R.
The ``icp`` output then returns to the stored code, which the ICP register reads back
throughout, and ``gear`` falls. A supply-tuned ring that starts from the preset a quarter
window from its lock point is 40 to 70 % off frequency and slews ``vc`` at the pump
current over C1, so the gear shortens the slew threefold. With R fixed, the larger
current would also move the loop's slow pole toward the zero at 1/(R·C1) and lengthen the
tail after the slew, so R falls with it. The gear's phase margin at the slow corner is
54.2° to 58.1° over the model channels, with 5.0 to 6.4 MHz of bandwidth (``model``
bench, ss_0p665v_125c, commit d7eb80d).

The gear timer is 9 bits wide. ``gear`` is a flop of its own, set when the timer is loaded
and cleared with its last count, so that it cannot glitch while the timer counts; ``icp``
selects the gear code from it. The count is its own time-out, and a close from manual
mode has no gear, so the step and ten-cycle runs of the ``loop`` bench see the written
code and R. Its settling run closes in the gear (see the co-simulation wrapper below).

Frequency lock, loss of lock and failures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Frequency lock and loss of lock are judged on counts only. In frequency lock a window
with fewer than 128 edges ends the step at once, as a time-out does. The first time-out
after a start or a loss of lock runs one new preset and search; the second sets ``search_fail`` and moves
to failed. In the locked step a window off by more than 2 edges from 256 sets the sticky
``lol`` bit, drops ``lock`` and starts a relock. The first window after lock is masked
(256 cycles), which covers the end of the last calibration step.

Offset null
~~~~~~~~~~~

``early`` is synchronised into the reference domain and counted over windows of 16
cycles. Above 8 highs ``skew`` steps down, below 8 it steps up. The null ends on exactly
8, on the first turn, after 64 windows, or at a rail of ``skew``; a rail with the
offset still on one side sets ``cal_fail``. In the locked step the null runs in the
background over the 256-cycle lock windows, stepping only outside 96 to 160 highs. It is
frozen during the bandwidth steps. In manual mode the null is skipped.

LMS
~~~

``early`` changes one flop delay after the ``div_clk`` edge it judges, later still near
metastability, so it is captured on the falling edge of ``div_clk``. The code set at edge
k delays the reference edge that ``sense_ff`` compares with edge k + 1, and that code was
computed from the residue held before edge k. The captured decision is therefore paired
with the residue delayed by two edges. The regressor is the sign of that residue less a
first-order low-pass of it with a coefficient of 1/8.

LMS works in windows of at least 128 divider cycles, each with at least 8 samples of
either regressor sign. Windows start and end where the regressor changes sign, so a run of
one sign is never split; the first window after LMS starts waits for such a change, and a
window that has not closed after 8191 cycles is dropped. Every sample votes sign(early)
weighted by the size of its high-pass value (its top 12 bits). Within a window the votes
and the weights are summed apart by regressor sign (S+ and W+, S− and W−), and the
window's decision is the sign of W−·S+ − W+·S−: the mean vote of each regressor sign,
each scaled by the other sign's weight. Both signs then carry the same weight, so a
constant phase offset at ``early`` cancels whatever the split (about 230 to 26 samples on
a slow residue ramp). A positive decision lowers the gain.

The weighting by size matters on slow ramps. At NFRAC = 16 the positive run after each
residue wrap is 46 cycles long, longer than the 18 cycles to the loop's first zero
crossing after the wrap, so equal votes from that run judged the gain the wrong way; the
weights put 95 % of the run's vote in the cycles before the crossing.

Each window moves the gain by one step. The step is 2^(LMS_MU − 8 + gear) gain LSBs in a
20-bit accumulator with 10 fraction bits. The gear starts at 5 after reset and at every
cold start, and at 2 after a new channel, whose scaled gain is close. It drops by one
at every turn of the decision and at every window in exact balance. One more turn at gear
0 sets the LMS settled flag, which ends the LMS step. The gain is held between 32 and 956.

LMS is frozen (windows restart, gain and gear held) outside the LMS, offset-null and
locked steps, during the first null, while NFRAC is 0, and while lms_en is clear. A gain
held at 32 or 956 for 1024 divider cycles while LMS runs sets ``cal_fail``; that timer is
frozen with LMS. ``cal_fail`` does not stop the sequence, so a DTC too short for one
period leaves the loop locked with ``cal_fail`` set.

Bandwidth calibration
~~~~~~~~~~~~~~~~~~~~~

The DTC code is stepped by +16, 0, −16, 0, +16, 0, −16, 0 LSB of offset, one step every
96 cycles; each is a 16 LSB phase step, and the code bias of 16 keeps every step inside
0 to 255. The count of a step is armed once ``early`` shows the step (at least 6 cycles
after it, the latency of the code crossing and of ``sense_ff``) and ends at the first
reference cycle with ``early`` of the other sign, the error's first zero crossing. A count
that has not ended after 64 cycles times out. With any time-out ``icp`` is kept and
``cal_fail`` is set. Otherwise, with S the sum of the eight counts,

``icp + 1 ← round((icp + 1) · (S − 44) / 148)``, limited to 1 to 16.

The 44 is eight times the 5.5-cycle latency, which does not scale with bandwidth, and 148
is eight times the 18.5 cycles to the first crossing at 4 MHz. The crossing at 1.85/ωc
gives 18.4 cycles at 4 MHz; the latency was read from the logic bench at typical, where
counts of 22.75 on average gave 4.27 MHz in the model.

New channel
~~~~~~~~~~~

A start while locked takes the staged NINT and NFRAC. The gain is scaled by N_old/N_new
(rounded, held to 32 to 956), the modulator is stopped for 8 cycles while N and the gain
change, and the LMS gear restarts at 2. A band search runs when N differs by more than
2.5 % from the N of the last band search (not the last channel), so a run of small steps
cannot carry ``vc`` out of the control window; the comparison is 40·|N − N_search| >
N_search. Otherwise the loop goes straight to close. Either way frequency lock and the
calibrations follow.

Starting in the close step
~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor runs start the logic in its close step from preset registers. After reset,
write BAND, ICP, DTC_GAIN, SKEW, NINT and NFRAC, then CTRL with enable, start and manual
(0x23, plus lms_en or bwcal_en when wanted). The sequencer goes from idle straight to
close: ``ring_en`` and ``cp_en`` high, ``preset_en`` low and the modulator on from the
next cycle, with the written band, pump code, gain and skew. The offset null is skipped
in manual mode; LMS and bandwidth calibration follow lms_en and bwcal_en. Each APB write
takes two ``clk_ref`` cycles, so the close step begins 15 cycles after reset release. The
ring must then be running in the preset band, so a deck that starts the logic this way
holds ``vc`` and C1 at their start voltages itself.

Co-simulation wrapper
~~~~~~~~~~~~~~~~~~~~~

``benches/cosim/fracn_cosim.sv`` wraps the whole ``fracn_logic`` for ``d_cosim``, with
the preset registers as build parameters (``make cosim``, ``cosim::image`` in
``benches/lib/cosim.tcl``). The wrapper resets the logic and makes the preset writes
(ICP, BAND, DTC_GAIN, SKEW, TRIM_DEFAULT, NINT, NFRAC, then CTRL = 0x27) on a clock of its
own with a 20 fs period. Once the modulator's enable has crossed into the divider domain, both
domains go over to ``clk_ref`` and ``div_clk``, 720 fs into the run. The outputs read zero
until that handover and change once at it, 40 ps later with the model's delay. A
nonzero STEP_FS forces a +16 LSB bandwidth step at that time.

With GEAR_CLOSE set to 1 the wrapper runs the manual close on its own clock into lock
(CLOSE, four windows of frequency lock, and NULL, which a manual run passes at once),
where both domains count alike, and then writes CTRL = 0x27 again. The start from lock on
the same channel is the sequencer's own close for a new channel, which loads the gear
timer, and the modulator restarts from reset there as it does in the manual close. The
handover then comes 22.4 ps into the run with 446 counts left on the timer (an Icarus run
of the wrapper at N = 20.00390625), so ``gear`` is high and the pump code is
min(3 icp + 2, 15) for the first 446 reference cycles of the run.

The bits of all input ports form one ``d_cosim`` input vector, and those of all output
ports one output vector, most significant bit first.

.. list-table::
   :header-rows: 1

   * - Port
     - Bits, first node first
   * - ``pins[2:0]``
     - ``clk_ref``, ``div_clk``, ``early``
   * - ``taps[30:0]``
     - ``band[0..3]``, ``trim[0..2]``, ``icp[0..3]``, ``skew[0..4]``, ``preset_en``,
       ``cp_en``, ``ring_en``, ``ratio[0..3]``, ``dtc_code[0..7]``

The Verilator shim builds its bit masks as ``1 << i`` on an int, so no port may be wider
than 31 bits. A further output goes into a second output port of the wrapper, its nodes
appended to the deck's node list in the port order that ``vlnggen`` gives, and its names
as a second list in ``cosim::outputs``.

The three runs of the ``loop`` bench take their control bits from the wrapper through dac
bridges with 20 ps edges. ``clk_ref`` and ``div_clk`` reach the logic through adc bridges
with 30 ps of delay, and ``early`` with 10 ps. These are estimates of a small clock tree
and an input buffer, since the logic has no layout. In the ten-cycle run the logic drives
every control pin of ``fracn_analog``. In the settling and step runs it drives the pump
code, skew and preset pins and the PFD enable, and its ``ratio`` and ``dtc_code`` go to
the behavioural divider and the DTC. In the settling run it also drives ``gear``, which
switches ``rgear`` on transistors beside ``lpf``. The band, trim and ring enable go
nowhere there, since the ring is behavioural.

The logic's ``cp_en`` is high and ``preset_en`` low from the handover, so the bench ANDs
the pump enable with one of its own, and in the settling run ORs the preset with a hold
of its own until the release at 1 ns. The bench's enable holds the pump off through the
lock search of the ten-cycle run, and lets it in 1 ns before the first judged edge there
and at the release in the other two runs. The step run builds its image with STEP_FS at
1 ns after reference edge 58. The step crosses on the next two divider edges, so the
code moves just after edge 60 and first delays edge 61, as in the bench's definition of
the step.

With the whole logic in all three runs, the loop bench at typical (5a20c4f,
tt_0p70v_25c) gave a settling residual of 9.03 ps, a step mismatch of 4.08 %, and in the
ten-cycle run no wrong count, a worst change of 8.3 ps a cycle and +0.66 fC of pump
charge. The settling and step runs with the modulator alone gave 9.03 ps and 4.08 % on
c303644.

Modulator and DTC code
----------------------

The accumulator counts down by nfrac every ``div_clk`` cycle, and a borrow selects
nint + 1. With a_k the accumulator and c_k the borrow after edge k (a_0 = 0 in reset),
a_k = a_(k−1) − nfrac + 2^16·c_k, and N = nint + nfrac/2^16. The divider counts the
ratio set at edge k in the cycle from edge k + 1 to edge k + 2 (``spice/mmd.spice``). The
ring phase at feedback edge m then exceeds the ideal m·N by (a_(m−2) − 2·nfrac)/2^16
periods, so the feedback edge is late by the residue h = a_(m−2) plus a constant.
Delaying reference edge m by h/2^16 periods lines it up with feedback edge m. The delay
is never negative, and with nfrac = 0 it is zero, so the code rests at its bias of 16.

One DTC LSB is 4/g oscillator periods, so the delay in LSBs is g·h/2^18:
``dtc_code = 16 + (g × h) >> 18``. The bits below bit 18 are summed in an 18-bit
accumulator whose carry adds one code, so the error of each edge stays within ±1 LSB and
is first-order shaped.

Every output settles within one register clock-to-output delay after a rising edge of
``div_clk``, plus the adder of the bandwidth steps on ``dtc_code``. At edge k, ``ratio``
takes the borrow c_k and ``dtc_code`` the code of a_(k−1), the residue held before that
edge. The code set at edge k delays reference edge k + 1, which the PFD compares with
edge k + 1. In reset ``ratio`` is nint and the code is 16, so the first reference edge
after reset is off by nfrac/2^16 periods and every later one is aligned.

``ratio`` is clamped to 16 to 25, so the mean ratio differs from N outside that range.
``dtc_code`` saturates at 255 (gain up to 956 keeps it below); the lost delay is seen by
the PFD as phase error and the shaper runs on. A bandwidth step of −16 below code 16 gives
code 0. Enable low clears both accumulators at the next edge, which gives the integer-N
pair (nint, 16). nint and nfrac must hold still while the modulator is enabled; the
sequencer changes them only with it stopped.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1

   * - Signal
     - From, to
     - Scheme
   * - modulator enable, LMS run, bandwidth steps (+16 and −16 as two bits that never
       change together)
     - reference to divider
     - two-flop synchroniser each
   * - gain load
     - reference to divider
     - toggle through a two-flop synchroniser; the value is set with the toggle or before
       it and holds still until the next toggle
   * - LMS_MU
     - reference to divider
     - two-flop synchroniser; read only on the commit edge of a window, so a write that
       lands on that edge can mix old and new bits for one update
   * - NINT, NFRAC in use
     - reference to divider
     - quasi-static: changed only while the modulator is stopped
   * - divider edge count
     - divider to reference
     - 12-bit Gray count through a two-flop synchroniser
   * - gain read-back
     - divider to reference
     - toggle with a held value
   * - ``early``, LMS settled, gain at a limit
     - divider to reference
     - two-flop synchroniser each

Timing
------

Both domains are timed at 4.0 ns. The ``early`` input is captured on the falling edge
of ``div_clk``, so its constraint is the half cycle less the clock-to-output delay that
the ``sense_ff`` bench measures. The reference-domain divider and the LMS commit take one
step a cycle, so no path holds more than one multiplier: the DTC code (10 × 16 bits), the
LMS balance (25 × 26 bits) and the channel gain (10 × 21 bits).

During band search ``div_clk`` follows the trial band and can run faster than 250 MHz
(up to about 1.1 GHz at the fast corner, band 0 at the top of the window, if the divider
keeps counting). Only the edge counter and the ratio path must work then. The DTC code and
LMS are not used in that step, and any value the modulator's accumulators hold is a valid
state, so a violated cycle there costs only a phase step before the loop closes.

Physical design
---------------

``make flow`` (``scripts/flow.tcl``) takes ``fracn_logic`` through the stock OpenROAD
flow for the asap7 platform (``$FLOW_HOME``, by default ``/opt/orfs/flow``). The flow's
design configuration is ``flow/config.mk`` and its constraints ``flow/constraint.sdc``.
Every output goes under ``build/flow`` (the flow's ``WORK_HOME``). The layout step runs
the stock flow from an empty folder on two threads (``FLOW_CORES`` sets another count,
and the ``flow`` bench takes four), and make
runs it again only when the RTL, ``flow/config.mk``, ``flow/constraint.sdc`` or the
script is newer than the finished layout. Yosys's ABC writes its scratch files in a short
folder under ``/tmp`` for the length of the run. The timing step then runs the timing
script ``flow/timing.tcl`` through the flow's ``run`` target, every time. It loads
``6_final.odb`` with the final extracted parasitics and both corners' libraries, applies
the 5 % derate, and writes ``7_timing.rpt`` in the flow's report folder. The flow's
``make lvs`` is not run, since it fails as installed.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - front end
     - ``read_slang`` (``SYNTH_HDL_FRONTEND``)
     - the RTL is SystemVerilog
   * - synthesis corner
     - ``CORNER = WC``
     - Yosys and ABC map against the slow library
   * - timing corners
     - ``CORNERS = slow fast``, with the kit's ``WC_NLDM_LIB_FILES`` and
       ``BC_NLDM_LIB_FILES``
     - every repair step sees both
   * - repair margins
     - 200 ps for setup, 50 ps for hold (``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``)
     - the derate is applied by the timing script alone, so repair keeps room for it:
       5 % of the period, and about a tenth of the clock tree's latency (120 to 200 ps)
       for hold
   * - mapping
     - ``ABC_AREA = 1``, ``SYNTH_ARGS = -noabc``
     - see below
   * - floorplan
     - ``CORE_UTILIZATION = 40``, ``PLACE_DENSITY = 0.55``, 2 µm core margin
     - room for repair buffers and routing
   * - repair
     - ``SKIP_LAST_GASP = 1``
     - no extra repair passes

Yosys's own generic ABC pass, which the stock synthesis runs ahead of the technology
mapping, ran for more than 10 minutes on this logic without finishing, so it is left
out. The mapping ABC pass then uses the short area script. The slack at a 4.0 ns clock
is large, so the speed script is not needed.

Both clocks (``clk_ref`` and ``div_clk``) are 4.0 ns at their ports. The timing script
sets a derate of 5 % on every cell and wire delay of the final layout
(``set_timing_derate -early 0.95`` and ``-late 1.05``), and the flow's repair steps keep
the margins above for it. The first layouts (fdbe575 and 6041fbd below) carried the
derate in the constraints through every step instead. The APB inputs, the
static controls and the reference-domain outputs have 20 % of the period outside the
logic. ``ratio`` and ``dtc_code`` are taken by the divider and the DTC at the falling
``div_clk`` edge, so their output delay of 20 % of the period is counted from that edge.

The ``early`` input has an input delay of 73.8 ps against the rising ``div_clk`` edge.
This is the worst delay from the reference edge to ``early`` over trim codes −16, −1, 0
and 15 and both output edges, with 1 fF on ``early`` (``sense_early_delay_ps`` of the
``cp`` bench at ss_0p665v_125c on 75d0cea). In lock the reference and divider edges
coincide, and the capture is at the falling edge, 2 ns later. The clock-domain crossings
are all two-flop synchronisers, toggles with held values, a Gray count, or quasi-static
values. Every path between the two clocks is therefore held to one period of data path
without clock latency (``set_max_delay -ignore_clock_latency``), which keeps the Gray
count's bits within one destination cycle, and has no hold check.

The ``flow`` bench (``benches/flow.tcl``) runs ``make flow`` into ``build/flow`` and reads
its figures from the flow's reports. It says in a ``note:`` line whether the layout was
made in that run or taken from an earlier run with no input newer than it. A missing
report, section or figure fails the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - ``clock_period_ns``
     - the longer of the two clocks' periods in ``report_clock_properties``, with the
       time unit from ``report_units``
   * - ``setup_slack_slow_ns``, ``setup_slack_fast_ns``, ``hold_slack_slow_ns``,
       ``hold_slack_fast_ns``
     - worst slack of each corner alone, on the final layout with its extracted
       parasitics; a slack of a clock period or more fails as untimed
   * - ``derate_pct``
     - the arrival at the end of the worst setup path and the worst hold path launched
       by a rising ``clk_ref`` edge at a register, first as constrained, then after
       ``unset_timing_derate``. The smaller of the late and early ratios' distance from 1
       is read to 0.01 %, because OpenSTA adds delays in single precision.
   * - ``violations``
     - the violations listed in the detailed router's ``5_route_drc.rpt``, which must
       equal the last count in its log
   * - ``cells``, ``area_um2``, ``power_uw``
     - ``report_cell_usage`` without fill cells, ``report_design_area``, and
       ``report_power`` at the slow corner
   * - ``wall_s``, ``cpu_s``
     - the bench's own wall time and the CPU time of the flow's processes

The planted fault ``tests/faults/flow_no_derate.patch`` (a deliberate test bug) removes the
derate from the timing script, so its rerun in the sign-off's copy of the project runs
the timing step alone on the layout already made. With the derate still in the
constraints, the bench run by hand on a copy of 61e252c with the derate removed read
``derate_pct`` as 0 with every other row still met (setup slack 0.517 and 0.867 ns, hold
slack 0.0625 and 0.0251 ns, no violations).

The layout below is the routed logic of the ``make flow`` run on fdbe575, drawn by
``scripts/routed_logic.tcl`` (which takes the flow's output folder) with fill cells hidden.

.. image:: plots/routed_logic.png

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die, core
     - 72.9 µm × 72.9 µm, 4718 µm² of core
   * - standard-cell area
     - 1988 µm², 42 % of the core
   * - cells without fill
     - 19 109, of which 1042 registers, 10 352 gates, 5383 inverters, 1044 tie cells,
       764 tap cells, 393 repair buffers, 93 clock buffers and 38 clock inverters
   * - power at the slow corner
     - 3.78 mW, from OpenSTA's default input activity with no simulated activity
   * - setup slack, slow and fast
     - 0.482 ns, 0.852 ns
   * - hold slack, slow and fast
     - 0.0525 ns, 0.0207 ns
   * - derate read back
     - 5.00 %
   * - routing violations
     - 0
   * - wall and CPU time
     - 1813 s and 3285 s, of which the detailed router took 1218 s of wall time

These figures are from ``make flow``'s script run on fdbe575 at ``nice 5`` on two threads,
with the machine's other cores busy. The ``flow`` bench at tt_0p70v_25c on 6041fbd gave
the same slacks, derate, violations, cells, area and power, in 1778 s of wall time and
3208 s of CPU. The detailed router took 20 minutes in both runs, and the whole flow takes
about as long as the model benches in CI run 12 (1511 to 1680 s). Floorplans at 30 % and
55 % utilisation (place density 0.45 and 0.65, ``make flow`` on copies of 61e252c on two
threads) gave the same first routing pass: 14:04 and 13:41 of CPU with 2747 and 2953
violations after it, against 11:49 and 2825 at 40 %, so the floorplan is not what sets
the router's time.

Verification
------------

``make logic`` (``scripts/logic.tcl``) lints every module with Verilator ``-Wall`` and
synthesises ``fracn_logic`` with Yosys (``read_slang``, ``synth``, ``check -assert``). It
also builds the Icarus images and, on request, the Verilator libraries of the
``d_cosim`` wrappers.

The reset test (``benches/logic/reset.tcl``) runs the whole ``fracn_logic`` in Icarus:
reset asserted, released on a falling edge of ``clk_ref``, then 200 cycles of reads of
every address, with ``div_clk`` stopped for the first quarter and running after. Every
output bit is checked for X or Z at the middle of each phase, and ``reset_unknown`` is the
number of output bits ever seen unknown. ``tests/test_logic_reset.py`` applies
``tests/cases/reset_bug_skew.patch`` (a deliberate test bug: the skew register without
its reset) to a copy of the RTL and checks that the test then counts those bits.

The logic bench (``benches/logic/run.tcl``, bench ``logic``) runs the reset test and then
the cocotb cases of ``benches/logic/logic_cases.py`` under Icarus. Each case closes the
logic around the phase-domain plant (``model/plant.py``), one plant event at a time: the
plant's reference, divider and falling divider edges drive ``clk_ref`` and ``div_clk``,
``early`` is set with each divider edge, the logic's ``ratio`` and ``dtc_code`` go to the
plant at each falling divider edge, and the static controls after each falling edge of
``clk_ref``. While ``gear`` is high the plant's R is the parameter file's
``lpf.gear_r_scale`` times R1. The bench prints one line a case, ``cases``, ``failures``,
``reset_unknown`` and its CPU time (``cpu_s``). A case that fails stays in and counts in
``failures``. A case that needs many windows of a slow step is shortened by a register
setting, never skipped: the NFRAC = 16 case sets LMS_MU to 6, and the integer-channel
case holds LMS_MU at 14 for 1600 cycles, which would move an unfrozen gain as far as
102 400 cycles at the default.

The planted fault ``tests/faults/lms_no_highpass.patch`` (the regressor taken as
sign(h − ½), a deliberate test bug) must make the bench fail; with it, the LMS cases at
N = 20.00390625 and 23.99609375 drive the gain toward its limit (855 against 296 from a
+5 % start).

The parameter files of the cases are test inputs in ``tests/cases``:
``params_typical.json`` from ``make_params_typical.py``, and the corner, divider, DTC and
band variants from ``make_logic_params.py``. The slow and fast files are the parameter files
of the model bench's runs at ss_0p665v_125c and ff_0p735v_m40c on commit 1d3bdd7, cut to one
ISF and one noise entry; each file's ``run`` field names its run. The divider-stop case keeps
a synthetic fast corner (ring 1.3 times typical), because the measured fast corner's band 15
already runs at 5.8 GHz at the preset, above that case's 5 GHz stop. With these files the
bench passed all 22 cases, 151 472 reference cycles, in 183.8 s of CPU on a machine loaded
by other runs (logic bench on 5b63f09).

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - cold start at the six model channels, typical, slow (from the reset gain, DR-12)
       and fast files; at N = 20.5 (typical) as the first start of the two-start case
     - lock, no flags, band within one of the model's search, ``vc`` inside the window,
       gain within 3 % of one period, offset within 1.5 skew steps, bandwidth within 15 %
       of 4 MHz by the model
   * - cold start at N = 20.5, idle, cold start at 16.0625, typical (RV-1)
     - in close the gain held at 20.5 scaled by 20.5/16.0625; LMS from gear 5 for at least
       128 cycles; the gain in bandwidth calibration and after it within 2 % of one period;
       the other checks of a cold start
   * - divider that stops above 5 GHz (FL-7)
     - the search ends on a band that locks
   * - offset +6 ps at N = 16.0, −6 ps at N = 20.00390625, then 2 ps of drift (DR-1)
     - skew against the offset, offset within 1.5 steps, background null follows
   * - LMS from +5 % at N = 20.00390625, from −5 % with 2 ps offset at 23.99609375 (DR-2,
       R2-1), both started in the close step
     - gain within 2 % of one period
   * - cold start at NFRAC = 16 from +5 % gain, LMS_MU = 6, then 2 ps of offset drift
     - gain within 2 %, offset within 1.5 skew steps
   * - N = 20.0 with LMS_MU = 14 for 1600 cycles, as far as 102 400 cycles at 8, then
       20.00390625 (DR-3)
     - gain unchanged, no ``cal_fail``, then gain within 3 %
   * - 16 → 24 → 16 and a 1 % move (DR-5)
     - searches where expected, gain scaled by 16/24 and back by 24/16, band of the
       model's search
   * - 2 % steps from 16 to 24, then a forced relock (R2-3)
     - a search exactly when N is more than 2.5 % from the last search, ``vc`` inside the
       window, relock
   * - bandwidth steps toward an unnulled 30 ps offset (DR-6)
     - time-outs, ``cal_fail``, ``icp`` kept, locked
   * - DTC of 0.9 ps a code
     - gain at 956, ``cal_fail``, still locked
   * - tuning curves flat at 5 GHz, N = 24.0
     - two searches, ``search_fail``, pump off
   * - loss of lock and relock; fallback on and off; bad writes while busy and locked
     - as named
   * - relock with the lock point a quarter window below the preset, N = 20.5, ``icp`` 5
     - ``gear`` high for exactly 448 cycles in one run, the gear code 15 and the plant's R
       at the gear share in exactly those cycles, then the stored code; locked near the
       moved lock point
