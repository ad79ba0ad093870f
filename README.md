# Vusa

Vusa is a library of full-custom datapath bit slices for the IHP SG13G2
process (sg13_lv devices, 1.2 V). Every slice is described by a small Tcl
dict in `cells/NAME.tcl`. Tcl procedures run in Magic paint its layout from
that dict, a separate Tcl procedure writes its schematic from the same dict,
and the LEF and Verilog views are derived from those. The centre of the
library is the full adder of "New High-Performance Full Adders Using an
Alternative Logic Structure" (its Sections 3 and 4), in which the carry input
selects through one multiplexer between XOR and XNOR of the operands and
through a second between AND and OR.

## Cells

The cells built so far are listed below. The full plan of the library, with
the cells still to come, is kept as open rows in `signoff/pending`.

| Cell                 | Function                                                            | Width    | Gate pitch |
|----------------------|---------------------------------------------------------------------|----------|------------|
| `vusa_tap_1`         | ntap under VDD, ptap under VSS, rails only                          | 3 sites  |            |
| `vusa_fa_dpl_1`      | full adder, DPL XOR/XNOR, pass-transistor NAND/NOR, buffered        | 48 sites | 0.82 um    |
| `vusa_fa_srcpl_1`    | full adder, SR-CPL XOR/XNOR, pass-transistor NAND/NOR, buffered     | 43 sites | 0.82 um    |
| `vusa_fa_mirror_1`   | static 28-transistor mirror full adder, buffered                    | 18 sites | 0.51 um    |
| `vusa_latch_c2mos_1` | C2MOS latch, QN = !D while CLK is high, clocked keeper, QN buffered | 15 sites | 0.51 um    |

The generator places each slice's transistor columns in an order that it
searches for itself, at the least gate pitch of the list 0.51, 0.61, 0.71
and 0.82 um at which its router finishes, 0.51 um being the kit's own. A
transistor wider than one finger is folded into adjacent fingers whose
contacts are strapped inside their own band. The alternative-structure
adders route only at 0.82 um so far, so both stand over their area goals
in `signoff/pending`. A dict whose slice would be wider than 72 sites at
the first pitch is refused before any routing, with the width and the key
to reduce; one that places within 72 sites and does not route is reported
as not routed.

Slices sit in the rows of the kit's CoreSite (0.48 x 3.78 um) and abut the
kit's own cells. They carry no well ties, so every row of slices needs a
`vusa_tap_1` at both ends and at most 36 um between taps. A slice is
therefore at most 72 sites wide, and the generator refuses a dict whose
slice would be wider. The template is described in the document Slice
Template, and each slice in a design note of its own under `doc/cells/`.

## Use

Two commands serve a new user, run from the top of the repository:

    make          # build every view and run the sign-off
    make test     # unit tests, budget, width test dicts and refusals, blocks, shuttle checks, sign-off
    make lib      # extraction and characterisation alone
    make block    # the demo block through OpenROAD-flow-scripts, with its checks
    make blocks   # the demo block and the three test blocks, each judged
    make shuttle  # kit fill, density and antenna decks on the demo block
    make block-kit  # the demo RTL with the platform's own adder mapping
    make budget   # each CI stage's measured cost per item times its items, against its share

Views land as follows. Built files go to `build/` and are never committed.
The committed views under `views/` are copies that the sign-off holds equal
to a fresh build; `make commit-views` refreshes them after a change.

| View      | Built                           | Committed                 |
|-----------|---------------------------------|---------------------------|
| Layout    | `build/gds/NAME.gds`            | no                        |
| LEF       | `build/lef/NAME.lef`            | `views/lef/NAME.lef`      |
| Schematic | `build/spice/NAME.spice`        | `views/spice/NAME.spice`  |
| Extracted | `build/extracted/NAME.spice`   | no                        |
| Liberty   | `build/lib/vusa_CORNER.lib`     | `views/lib/vusa_CORNER.lib` |
| Verilog   | `build/verilog/NAME.v`          | `views/verilog/NAME.v`    |
| Datasheet | `build/datasheets/NAME.rst`     | `doc/datasheets/NAME.rst` |

The Liberty files hold every cell at the two corners of the specification,
`typ_1p20V_25C` (tt, 1.20 V, 25 C) and `slow_1p08V_125C` (ss, 1.08 V, 125
C). The characteriser under `char/` (described in
the document Characterisation) writes ngspice decks around the netlists that
`signoff extract` gives, runs each deck once in a folder of its own under
`build/char/` (make spreads the runs over the job slots, one ngspice thread
each), and writes the tables from what the runs print. Its last line gives
the count of runs and their core-minutes.

The Verilog models take their specify delays and timing checks from the
committed typical Liberty (`views/lib/vusa_typ_1p20V_25C.lib`), and the
datasheets are written from each cell's dict and both committed Liberty
files, so both are rebuilt whenever a Liberty file changes. The sign-off
holds the committed Liberty within 1 % of the one just characterised.

## Blocks

`blocks/demo` is an OpenROAD-flow-scripts design on the machine's
ihp-sg13g2 platform (`$FLOW_HOME`) that places every row cell. Its
behavioural 8-bit adder lands on `vusa_fa_mirror_1` slices through the
adder map `blocks/demo/adder_map.v`, and `vusa_tap_1` is placed by
`tapcell`. Each block runs in its own folder under `build/block/`, whose
flow log is kept there. Beside the demo block, CI routes the same design
with its slices packed side by side (`tests/cases/block-dense`) and the
block probe of `tests/fixtures/block-probe` at both tap distances, and
signoff's `routed` item judges all four. `make shuttle` runs the kit's
filler, density and antenna decks on the demo block. The block, its flow
settings and its figures beside the kit-gate variant are described in the
Demo Block datasheet.

## Tools

The build needs Magic 8.3, KLayout with its Python module (`$PYTHON_EXE`),
ngspice, Icarus Verilog, OpenSTA (`sta`), Yosys, OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`), GNU time, Tcl 8.6 and GNU make,
with the IHP SG13G2 kit in `$PDK_ROOT`. Sign-off is the machine's `signoff` command, configured by
`signoff/vusa.toml` and `signoff/extremes.toml`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is an open row of `signoff/pending`, each with its reason.
`signoff/vusa.limits.toml` holds the specification's limits and is a locked
copy that is never edited here.
