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
     - ``early`` is high when ``div`` rose before ``ref``; ``s4..s0`` two's complement skew, 0.5 ps a step
   * - ``lpf``
     - ``vc c1top vss``
     - C2 from ``vc``, R from ``vc`` to ``c1top``, C1 from ``c1top``
   * - ``preset``
     - ``en vc c1top vdd vss``
     - drives both filter nodes to mid-window while ``en`` is high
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
     - the whole analog macro
