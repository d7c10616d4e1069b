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

Figures from the schematic (transistors), with the run that made each. "CI run 2" is
`bash .ci/run` on commit de66c60 (wall time 36 minutes; CI run 1 on dd17a52 gave the
same figures); "sim" is `make sim BENCH=osc CORNER=tt_0p70v_25c` on the cells of this
release, before the oscillator decks got their `rshunt`, `chgtol` and `reltol` options.
Each run's own table is `build/signoff/fracn/spec/table.md`.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| range_low | ≤ 4.0 GHz | 0.39 / 0.99 GHz | tt, −40 / 125 °C | CI run 2 / sim |
| range_low | ≤ 4.0 GHz | 0.39 / 0.54 GHz | ss, −40 / 125 °C | CI run 2 |
| range_low | ≤ 4.0 GHz | 0.31 / 1.68 GHz | ff, −40 / 125 °C | CI run 2 |
| range_high | ≥ 6.0 GHz | 11.8 / 9.42 GHz | tt, −40 / 125 °C | CI run 2 / sim |
| range_high | ≥ 6.0 GHz | 8.01 / 6.27 GHz | ss, −40 / 125 °C | CI run 2 |
| range_high | ≥ 6.0 GHz | 17.1 / 13.8 GHz | ff, −40 / 125 °C | CI run 2 |
| band_overlap | ≥ 20 % | 98.7 % or more | every corner and end | CI run 2, sim |
| power | ≤ 30 mW | 2.43 mW at 6.0 GHz | tt | CI run 2 |
| lock_typical | 1 | 1 | tt | CI run 2 (settling and ten-cycle runs) |
| lock_residual | ≤ 25 ps | 2.39 ps | tt | CI run 2 (settling run); slow and fast pending |
| lock_corners | 1 | no figure (settling run stopped) | ss, ff | CI run 2; pending |
| model rows, mismatch, logic, flow | | not built yet | | pending |

Closed loop at typical (CI run 2): settling run from preset codes with the reference
104.7 ps early, locked with a mean frequency error of 2.7 ppm and 2.39 ps peak phase error
about its mean over the last 64 reference cycles, every cycle counting 20 or 21 ring
edges; ten cycles all on transistors at N = 20.5 with every ring count right, the first
judged error 20.2 ps early, 13.6 ps of drift and +0.52 fC of pump charge.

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
