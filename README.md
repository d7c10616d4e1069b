# iliring-fracn-synth

iliring-fracn-synth is a fractional-N clock synthesizer IP for the transmit clock of a
serial-link PHY. It makes a 4.0 to 6.0 GHz half-rate clock from a 250 MHz reference on
ASAP7 at 0.7 V. A three-stage inverter ring runs on a rail regulated from the loop-filter
voltage; a first-order modulator dithers the divider, and a reference DTC delays each
reference edge by the modulator residue so that the phase detector sees almost none of
the quantization error. The ring's noise is to be computed from its impulse sensitivity
function, and a per-band rise/fall symmetry trim drives the ISF's DC coefficient c0
toward zero.

It is a pre-layout design on the predictive ASAP7 models. Nothing is drawn: every block
is judged as a schematic with an estimated wire load on every local net.

## Block diagram

```
                dtc_code[7:0]                         band[3:0] trim[2:0]
                     |                                       |
ref_in -> refbuf -+-> dtc --ref_d--> pfd --up/dn--> cp --> vc --> vreg --vdd_ring--> ring --> clkrestore x2
                  |          |        ^              ^     |                                   |          |
                  |          +-> sense_ff (early)    |    lpf, preset                       outbuf    mmd (4 x tspc23,
               clk_ref          skew ^    |         icp[3:0]                                 |       retime_ff)
                  |                  |    v                                                clk_out        |
                  +---------> fracn_logic: modulator, DTC code path  <----------- div_clk ---------------+
                                    (sequencer, calibrations and registers not built yet)
cgm_bias -> cp, vreg
```

Leaf cells are xschem schematics in `xschem/cells` (ports in `doc/cells.rst`); the levels
above them (`mmd`, `vco`) are SPICE in `spice/`. The modulator and the DTC code path are
SystemVerilog in `rtl/`, and act in the transistor runs through ngspice's `d_cosim`.

## Results

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on the machine, which judges
every figure against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the list in
`signoff/pending`. The other tools are ngspice 45 with XSPICE and OSDI, xschem, Icarus
Verilog, Verilator, Yosys, Tcl 8.6 and Python 3 with the packages pinned in
`requirements.txt`.

## Use

```
make test       # netlists, logic images and the unit tests
make signoff    # every check of signoff/fracn.toml
```

`make sim BENCH=osc CORNER=ss_0p665v_125c` runs one bench at one corner, and
`make lock-full` runs the whole loop on transistors (see `doc/datasheet.rst`).

## Documents

- `doc/datasheet.rst`: operation, figures and the runs that made them
- `doc/cells.rst`: leaf cells and ports
- `doc/logic.rst`, `doc/model.rst`: the logic and the model, with rules for the parts not built yet
- `doc/design_review.rst`: the review cases and what covers each
- `doc/failures.rst`: design failures met, with cause and fix
