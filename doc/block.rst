Demo Block
==========

vusa_demo is a small pipelined datapath that places every row cell of the
library in an OpenROAD-flow-scripts run on the ihp-sg13g2 platform of the
machine. It is the block that signoff's ``routed`` item judges, and with
the same RTL mapped onto kit gates it gives the comparison of Section 5.

1. Design
---------

All inputs are registered in kit flip-flops on the rising clock edge. A
behavioural 9-bit sum ``a + b + ci`` of the registered operands goes to
output registers. Beside it, three explicit slices form a 3-bit ripple
adder of their own operands (``vusa_fa_dpl_1`` on bit 0,
``vusa_fa_srcpl_1`` on bit 1 and ``vusa_fa_mirror_1`` on bit 2), and each
of its sums is held by a ``vusa_latch_c2mos_1`` while the clock is low,
as the adder outputs of the pipelined multiplier in "New High-Performance
Full Adders Using an Alternative Logic Structure" (Section 6) are latched
by C2MOS inverting latches. The latch outputs (QN, so inverted sums) and
the carry out are registered again. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 10 10 65

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - clock of every register and latch
   * - ``a``, ``b``, ``ci``
     - in
     - 8, 8, 1
     - operands and carry of the behavioural adder
   * - ``p``, ``q``, ``pc``
     - in
     - 3, 3, 1
     - operands and carry of the explicit slices
   * - ``s``, ``co``
     - out
     - 8, 1
     - registered sum and carry of the behavioural adder
   * - ``t_n``, ``tc``
     - out
     - 3, 1
     - registered latch outputs (inverted sums) and carry of the slices

The behavioural adder reaches the slices through synthesis alone. Yosys
runs ``extract_fa`` and then the techmap ``blocks/demo/adder_map.v``
(ADDER_MAP_FILE), which places one ``vusa_fa_mirror_1`` for each full
adder whose three inputs are all signals. A bit with a constant input,
such as a half adder, stays as gates, because a slice with CI tied low is
correct but larger than the kit's gates. The mirror slice is 18 sites
wide, where the kit's sg13g2_xor2_1 and sg13g2_and2_1 take 13 sites
together. The platform's default carry mapping is a Kogge-Stone prefix
network, in which ``extract_fa`` finds only four of the eight full adders,
so the demo block maps carry lookahead units as a ripple chain
(``blocks/demo/lcu_ripple.v``, passed through SYNTH_OPERATIONS_ARGS). The
adder map and its tests are described in ``tests/test_adder_map.tcl``:
Icarus compares the mapped 4- and 8-bit adders, a subtractor and two
adders of uneven width with their RTL over every input.

2. Floorplan, Rows and Taps
---------------------------

The core is sized from a utilization of 40 % with a margin of 17.5 um
for the supply ring. In the run of Section 5 the die is 111.8 um square,
with 19 rows of 159 CoreSite sites (0.48 x 3.78 um).

The slices carry no well ties, so ``vusa_tap_1`` is placed by the flow's
TAPCELL_TCL (``blocks/demo/tapcell.tcl``):

.. code-block:: tcl

   cut_rows
   tapcell -distance 18 -tapcell_master vusa_tap_1 -endcap_master vusa_tap_1

``tapcell`` lays its taps in a checkerboard, twice the distance apart
inside a row, so every row gets a tap every 36 um and one at each end.
The run of Section 5 placed 42 taps and 38 end caps. The kit's fill
cells carry ties of their own, so a block with fill beside every slice
would pass LU.a and LU.b whatever the tap command; the test block
``dense`` of Section 6 abuts the slices and checks the tap command
itself.

3. Cells
--------

The cells of the routed demo block, counted in its final netlist, are
listed below. ``make block`` checks each Vusa count against the RTL's
(``blocks/demo/cells.txt``).

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Cell
     - Count
     - Origin
   * - ``vusa_fa_mirror_1``
     - 9
     - eight from the adder map, one explicit
   * - ``vusa_fa_dpl_1``
     - 1
     - explicit
   * - ``vusa_fa_srcpl_1``
     - 1
     - explicit
   * - ``vusa_latch_c2mos_1``
     - 3
     - explicit
   * - ``vusa_tap_1``
     - 80
     - ``tapcell``
   * - ``sg13g2_dfrbpq_1``
     - 37
     - registers
   * - ``sg13g2_tiehi``
     - 37
     - flip-flop reset ties
   * - ``sg13g2_buf_1``, ``sg13g2_buf_4``
     - 42, 9
     - timing repair and clock tree

4. Flow Settings
----------------

The settings that matter for the library are below. Everything else is
the platform's default.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Setting
     - Value and reason
   * - ADDITIONAL_LEFS, ADDITIONAL_GDS
     - the built views of every Vusa cell (``build/lef``, ``build/gds``)
   * - ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS
     - the characterised Liberty at both corners (``build/lib``)
   * - DONT_USE_CELLS
     - every Vusa cell, so that no repair inserts one
   * - PRE_FLOORPLAN_TCL
     - sets dont_touch on every Vusa instance before the floorplan's
       timing repair
   * - PRE_PDN_TCL, PRE_FINAL_REPORT_TCL
     - lift dont_touch from the Vusa instances, because ``global_connect``
       skips dont_touch instances and would leave their VDD and VSS pins
       off the supply nets; nothing is resized in these steps
   * - POST_PDN_TCL, POST_CTS_TCL
     - set dont_touch again
   * - PRE_CTS_TCL
     - lifts dont_touch from the latches only, since CTS must move their
       CLK pins onto clock buffers and may not disconnect a pin of a
       dont_touch instance; each Vusa cell has its own footprint and is
       in DONT_USE_CELLS, so repair cannot swap one meanwhile
   * - ADDER_MAP_FILE, SYNTH_OPERATIONS_ARGS
     - the adder map and the ripple carry map of Section 1
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 % and 0.65
   * - NUM_CORES, OR_SEED
     - 2 threads for every step and detailed-routing seed 7, so that the
       result does not follow the machine
   * - Clock
     - 5.0 ns, 1.0 ns input and output delay

The flow's steps run one at a time (``make -j1`` inside the flow),
because its floorplan SDC has no rule of its own and a parallel make asks
for it too early. Each block runs in ``build/block/NAME/work``, and its
flow log stays in ``build/block/NAME/flow.log``.

5. Results
----------

The figures below come from ``make block`` and ``make block-kit`` on the
cells and sources of commit bf30211, on 2026-12-22, with the mirror adder
18 sites, the SR-CPL adder 43 and the latch 15 sites wide. The kit-gate
block is the same RTL with the platform's own synthesis (no adder map and
the default Kogge-Stone carry map), so its explicit slices and latches
stay. Area and instance count are the flow's standard-cell figures, taps
included and fill excluded. Power is the flow's final report at the
typical corner with its default activity. Slack is from OpenSTA
(``scripts/block_timing.tcl``) on the final netlist and the flow's own
parasitics, with the kit's and the library's Liberty of each corner. The
latch inputs borrow time and so always show zero slack, so the worst
slack of the flip-flop inputs and the outputs is given as well. This
comparison is not a CI gate.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Demo
     - Kit-gate
     - Unit
   * - Die (square)
     - 111.8
     - 120.0
     - um
   * - Standard-cell area
     - 3492.7
     - 4084.2
     - um2
   * - Standard-cell instances
     - 219
     - 299
     -
   * - Synthesised 8-bit adder
     - 261.3 (8 slices)
     - 787.4 (76 gates)
     - um2
   * - Worst setup slack, slow corner
     - 0.000
     - 0.000
     - ns
   * - Worst setup slack of flip-flops and outputs, slow corner
     - 2.211
     - 2.989
     - ns
   * - Worst setup slack of flip-flops and outputs, typical corner
     - 3.259
     - 3.549
     - ns
   * - Worst hold slack, slow corner
     - 0.224
     - 0.223
     - ns
   * - Total power (flow report, typical)
     - 0.603
     - 0.622
     - mW

The kit-gate adder figure (76 gates, 787.4 um2) was counted on the run of
commit aea5ed4 and not counted again; the kit's gates and the synthesis
script have not changed since. The adder on slices takes a third of the
area of the kit's prefix adder, and the demo block is 14.5 % smaller in
standard-cell area. The slice ripple chain is 0.78 ns slower at the slow
corner. Each mirror slice buffers both outputs, so every bit adds two gate
delays to the carry path, while the kit's prefix network resolves all
eight carries in a few levels.

At commit aea5ed4, with the mirror adder 27 sites, the SR-CPL adder 43
and the latch 17 sites wide, the same runs gave a demo block of 114.3 um
square and 3730.4 um2 with a slow-corner slack of 1.782 ns and 0.650 mW,
against 120.4 um, 4169.5 um2, 2.906 ns and 0.665 mW for the kit-gate
block.

The slack figures were compared once, on the run of commit aea5ed4, with
the flow's own report: the flow's final report at the typical corner gives
a worst slack of 0.00 ns on the same latch input (``hold[2].latch``, from
``p_reg[0]``). The 3.008 ns at the typical corner sums by hand from the
path that OpenSTA reports for ``s[7]``: a 5.000 ns period plus 0.220 ns of
capture clock latency, less 0.117 ns of setup, less an arrival of 2.096 ns
(0.217 ns of launch clock latency, 0.187 ns from clock to Q, seven carry
hops of 0.198 to 0.205 ns and 0.278 ns to the last sum) gives 3.007 ns,
within rounding. The script's own tests move the period by 1 ns and check
that setup slack moves by exactly 1 ns while hold slack stays.

6. Test Blocks
--------------

CI routes three more blocks, each judged by signoff's ``routed`` item on
its own (``signoff run signoff/vusa.toml --only routed -D block=NAME``).

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Block
     - Content
     - Guards
   * - ``dense``
     - the demo block with its 14 slices abutted in rows from the middle
       of the core, fixed before placement
       (``tests/cases/block-dense``)
     - the tap command, because no fill cell stands beside a slice
   * - ``probe18``
     - the block probe of ``tests/fixtures/block-probe`` (a mixed 8-bit
       ripple, latches and flip-flops, stand-in Liberty) with taps every
       18 um and end caps
     - pin access of every slice
   * - ``probe36``
     - the same probe with ``tapcell -distance 36`` and no end caps
     - pin access, with the placement where an earlier LEF let the router
       overlap a slice's Via1

The Via1 cuts of each slice are in its LEF, as pin geometry where a pin's
Metal1 and Metal2 both hold the cut and as obstruction otherwise
(``scripts/lef_finish.py``), and ``make test`` checks that every Via1 of
each slice's GDS lies under a Via1 rectangle of its LEF. With the LEFs
of this stage both probe blocks route with no violation. Each block's
logs are also searched for LEF and database warnings, and each Vusa
count is checked against its RTL.

The dense block was also run once with the tap command of the early
trials (``tapcell -distance 36 -tapcell_master vusa_tap_1``, no end caps)
on the cells of commit aea5ed4. It placed 22 taps, and routed drc failed
LU.a at four places near the left end of the packed rows (x = 20.5 to 23.6 um,
where the core starts at 17.76 um and no end cap stands), so the dense
block does catch a tap command that leaves slices too far from a tie.

7. Shuttle Checks
-----------------

``make shuttle`` runs the kit's own filler on a copy of the demo block's
GDS (metal, Activ and GatPoly fill), then the kit's density and antenna
rule decks, and prints the count of every rule. The kit's fill macros
fill only inside a seal ring, so the script draws a temporary EdgeSeal
frame around the block and removes it before the decks run.

In the ``make shuttle`` run on the demo block of Section 5 (commit
a03bf2a), all 31 antenna rules and 32 of the 37 density rules give zero.
The global minimum metal densities of Metal1 to Metal5 are missed even
after the kit's fill, as listed below. Each stands as a ``plan:shuttle:``
row of the pending list, which ``make shuttle`` reads as its list of
allowed violations.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Rule
     - Count
     - Density
     - Minimum
   * - M1.j
     - 1
     - 32.9 %
     - 35 %
   * - M2.j
     - 1
     - 22.3 %
     - 35 %
   * - M3.j
     - 1
     - 21.1 %
     - 35 %
   * - M4.j
     - 1
     - 30.7 %
     - 35 %
   * - M5.j
     - 1
     - 31.8 %
     - 35 %
