Control logic
=============

``fracn_logic`` is synthesisable SystemVerilog in two 250 MHz domains. The reference
domain holds the registers, the sequencer, band search, bandwidth calibration and lock
detection. The divider domain holds the modulator, the DTC code path, the offset loop and
LMS. Only the modulator and the DTC code path (``rtl/fracn_dsm.sv``) are built so far.
The other parts are listed in ``signoff/pending`` and are specified here so that the
rules below are met when they are written.

Modulator and DTC code
----------------------

The first-order modulator selects ``nint`` or ``nint + 1`` each divider cycle. The DTC
delays each reference edge by the modulator residue ``h``:
``dtc_code = 16 + (g × h) >> 18``, with the bits below bit 18 carried by a first-order
noise shaper. ``g`` is the DTC gain in quarter LSBs per oscillator period. The pair
(ratio, code) set at ``div_clk`` edge k belongs to the divider cycle that edge k + 1
ends and to the reference edge that the PFD compares with it. With ``nfrac = 0`` the
code rests at 16.

Rules for the parts still to be written
---------------------------------------

Sense flop timing
   ``sense_ff`` is clocked by the delayed reference edge, which coincides with the
   ``div_clk`` edge in lock, so ``early`` changes one flop delay after ``div_clk`` and
   later still when the flop is near metastability. The divider domain must not take
   ``early`` on that same edge. It is captured half a cycle later (on the falling edge
   of ``div_clk``) and paired with the residue ``h`` of the edge that it judged. This
   latency is fixed in the RTL, and the flow constrains the ``early`` input with the
   delay measured on ``sense_ff``.

Balanced LMS updates
   A constant phase offset at ``early`` must not move ``g``. The regressor
   ``sign(h − lowpass(h))`` keeps one sign for most of the fractional period on a slow
   residue ramp (about 230 of 256 cycles at N = 23.99609375), so plain sign-sign LMS
   turns 1 ps of offset into about 13 ps of gain error. LMS therefore applies equal
   numbers of updates with each regressor sign over every accumulation window, so that
   a constant offset cancels. The logic bench runs the spur cases with 2 ps of offset
   drift after the offset null, and with NFRAC = 16.

Band search on channel moves
   A new channel is compared with the N of the last band search, never with the
   previous channel, so a run of small steps cannot carry ``vc`` out of the control
   window without a search. The logic bench steps N from 16 to 24 in 2 % steps, then
   relocks.
