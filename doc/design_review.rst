Design Review
=============

This document is the project's table of the findings of Design Review of the
Vusa Plan on Vusa Architecture. Where two findings describe the same fault
they are merged into one row. Each row gives the failing case, the fix that
the architecture takes and the test or run that covers it. Where the part is
not built yet, the row names the build stage (Vusa Architecture, Section 11)
that brings its cover. Severity H stops CI or the product, and severity M
breaks a requirement.

1. Findings
-----------

The findings are listed below. Where a row names a test or run, that test
or run exists and is part of CI; a row that names a stage is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 5 30 32 28

   * - ID
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - R1
     - H
     - An nMOS gate below y = 0.48 um comes too close to the ptap pSD strip
       of a kit cell in the flipped row (pSD.j), and a pMOS gate above
       y = 3.30 um ends too close to the edge of the pSD band (pSD.i).
     - The template limits nMOS gates to y = 0.48 to 1.44 um and pMOS gates
       to y = 2.06 to 3.30 um, which makes one finger at most 0.96 um (n) and
       1.24 um (p). Activ is kept at least 0.11 um inside both side edges
       (Vusa Architecture, Sections 2 and 3).
     - ``signoff/extremes.toml``, which runs drc, lvs and abutment beside
       kit cells on the slices drawn from the test dicts of
       ``tests/cases/extremes``, among them the smallest legal widths of
       both alternative-structure adders and the largest that fit a row at
       drive 4 of every slice type. The largest legal
       widths at drive 4 give a slice of 135 sites, which the generator
       refuses (C5).
   * - R2
     - H
     - A fault copy either keeps the unpatched GDS and passes, or runs a full
       make that stops with an error on the broken cell and costs about
       26 minutes.
     - A fault's build remakes only the patched cell's GDS (and its schematic
       for a design fault), and its ``fails`` names that cell's item (the
       plan, Section 9).
     - The faults check on every landing. Its two stage 1 faults
       (``carry_select_layout`` and ``xnor_cut_layout``) each rebuild only
       the GDS of the patched cell and name that cell's lvs item, and the
       core-minutes are recorded per stage (Vusa Architecture, Section 10). The
       design faults (``carry_select_design`` and ``xnor_cut_design``) rebuild
       the patched cell's GDS and schematic and name its logic item.
   * - R3
     - H
     - Because the stock ihp-sg13g2 PDN has no macro grid and ``tapcell``
       cuts rows at macros, the column's Metal1 rails stay unconnected and
       the routed block fails LVS.
     - The column carries Metal4 VDD and VSS straps over its tap slices,
       joined to every row's rails, as its LEF supply pins. blocks/demo has
       its own PDN script with a macro grid (Vusa Architecture, Sections 6 and 7).
     - Stage 7.
   * - R4
     - H
     - In the library's Liberty the column's arcs would need about 479,000
       side states (256 for CI to CO alone), far beyond any budget.
     - The column is left out of the Liberty. OpenSTA ``write_timing_model``
       writes a timing view for the flow only, and signoff does not judge it
       (Vusa Architecture, Section 6).
     - Stage 7.
   * - R5
     - H
     - Flipping bit 1 about its shared rail lays its CO pin on the CO pin of
       bit 0, so full-height carry tracks short CO0 to CO1 and CI1 to CI2,
       and shortened ones leave the carry open.
     - The tiler draws each carry hop from CO of bit i to CI of bit i + 1 on
       Metal2, with a Metal3 jog within 0.42 um of the row boundary (the
       plan, Section 7).
     - Stage 7.
   * - R6
     - H
     - Timing-driven placement runs ``remove_buffers``, which deletes
       ``vusa_cbuf_1`` (CO = CI), and repair may swap one adder for another
       of the same function.
     - Every Vusa instance is set dont_touch, every Vusa cell is in
       DONT_USE_CELLS, and every cell has a distinct cell_footprint in the
       Liberty (Vusa Architecture, Section 6).
     - Each cell's Liberty carries its own name as its cell_footprint. The
       dont_touch and DONT_USE_CELLS settings come with the routed block in
       stage 4, and ``vusa_cbuf_1`` itself in stage 6.
   * - R7
     - M
     - QN follows D while CLK is high, but without a D-to-QN arc the liberty
       check fails and the Verilog specify block lacks the path.
     - The latch gets a negative-unate combinational D-to-QN arc, taken with
       CLK held high, and a matching specify path (Vusa Architecture, Section 5).
     - signoff liberty and arcs on vusa_latch_c2mos_1 at both corners, which
       judge the D-to-QN arc and the ``(D => QN)`` path of its Verilog.
   * - R8
     - M
     - Datasheets built from sign-off figures depend on a run that comes
       after the build, which leaves a clean clone without their input and a
       committed copy stale.
     - Datasheets are made from the dict and the Liberty only. The bench
       figures go to the study, which is written from the run's report.json
       and compared by CI with the committed copy within 1 % (Vusa
       Architecture, Section 4).
     - The datasheets under ``doc/datasheets`` are written from the dict and
       the committed Liberty, and signoff rebuilt holds them equal to a fresh
       build. The study comparison comes in stage 5.
   * - R9
     - H
     - Every side state of every arc on the full 7 x 7 grid comes to about
       18,000 transients for the cells of stages 1 to 6, which is about
       1.9 hours on 2 cores.
     - Each arc is characterised in two passes. The first probes every side
       state at two grid points, and the second runs the full grid for the
       slowest state of each sense. One ngspice session runs one state at one
       corner, and the run list is counted and timed before a cell is added
       (Vusa Architecture, Sections 5 and 10).
     - ``make lib`` prints the count of ngspice runs and their core-minutes,
       and the build budget records them.
   * - R10
     - M
     - A bare C2MOS storage node at 125 C drifts by 10 % of VDD in about
       0.9 us and loses a stored 0 under a stopped or slow clock, far beyond
       the few nanoseconds for which the logic check holds a vector.
     - The library's latch is static, with a clocked keeper. The dynamic form
       (``keeper = 0``) carries a longest clock-low time taken from a
       retention bench at both corners (Vusa Architecture, Section 1).
     - The retention testbench and its spec rows latch_hold_high and
       latch_hold_low, which hold CLK low for 10 us on the extracted
       vusa_latch_c2mos_1 at both corners. The keeper = 0 latch has no
       stated clock-low time yet (``plan:case:dynamic_latch_clock_low``).
   * - R11
     - M
     - Names built from cell, style and drive give a ``buffered = 0`` or
       ``inputs = dual`` dict the name of the buffered cell, and cannot
       produce ``vusa_tap_1`` or ``vusa_rca8``.
     - A cell's name is the name of its dict file, and validation checks that
       the name agrees with the dict (Vusa Architecture, Section 1).
     - The dict validation tests in ``tests/test_params.tcl``.
   * - R12
     - H
     - Fault copies run on one core and repeat logic on every cell, the
       column included, so six design faults overrun the sign-off share on
       2 cores, and 14 row cells exceed the 500-junction abutment cap.
     - Every fault names only the patched cell's item, the budget is kept in
       core-minutes sized for 2 cores, and junctions past the cap are listed
       in ``signoff/pending`` (Vusa Architecture, Sections 9 and 10).
     - The faults check on every landing, with its core-minutes recorded per
       stage, the design faults included. The junction cap comes with the
       cells of stage 6.
   * - R13
     - M
     - Trials from an operating point with CLK high stated a falling-D
       setup that a clocked latch does not meet.
     - Trials start after one clock cycle, arcs after one pin toggle.
     - Spec rows of setup_load and walked_state.
   * - R14
     - M
     - Clocked trials stated a hold that a latch held transparent for
       milliseconds does not meet.
     - Setup and hold are each the greater of a clocked and a transparent
       trial.
     - Spec rows of hold_transparent.

2. Cases from the second review
-------------------------------

The three cases below concern what Liberty can describe. They are not in the
review's list of findings. S2 stands as the open row
``plan:case:unbuffered_inputs`` of the pending list until the unbuffered
adders exist.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The latch's setup time and minimum pulse width change with the load on
       QN, which Liberty setup tables do not model.
     - A buffer is placed between the storage node and QN, with the keeper
       fed from the storage node, or the search is run at the largest QN
       load.
     - QN is buffered from the storage node. The setup_load bench of the
       sign-off stores each level over the opposite one in a latch clocked
       once, with D moving at the Liberty setup time of the four corner
       points of the grid and QN at 0.3 pF, at both corners (spec rows
       latch_setup_load_low and latch_setup_load_high).
   * - S2
     - In an unbuffered adder an input pin conducts through the pass network
       to an output, which makes the input load depend on the output load,
       and Liberty cannot express that.
     - Unbuffered row cells drive their pass network from inverters inside
       the slice, so no input pin has a conducting path to an output.
     - Stage 5.
   * - S3
     - Liberty holds only the slowest side state of each sense, so hold
       analysis works with a delay that is too long.
     - The fastest side state of each sense is characterised as well and
       written as an arc with its own ``when``.
     - The characteriser writes every state that is slowest or fastest at a
       probe point as an arc with its own ``when``, beside the default arc,
       and signoff arcs simulates each such arc in its own state.

3. Review of the Placement Change
---------------------------------

Stage 1b moved the generator to the kit's gate pitch, a generated column
order and one set of input complements (Vusa Architecture, Section 2.1).
Its runs of 2026-12-20, made outside the product code, placed the DPL
adder with one shared set of complements in 24 to 26 sites, but no order
of 17,495 had fewer than eight signal nets across its densest cut, and the
adder did not route at the kit's pitch or at any pitch up to 1.275 um. A
wider pitch does not lower the channel density, so width does not buy
routability for that netlist. Stage 4b settled the plan: each half of an
alternative-structure adder makes its own complements where the shared set
does not route, slices route in GatPoly, Metal1 and Metal2, and a slice
type that does not route at the kit's pitch is drawn at the least pitch of
a fixed list (Slice Template, Section 6).

The widths that each netlist reaches at each pitch of the list, placed with
its best order, are given below from the build of 2026-12-21 (commit
2b7185f and the build log of ``make views``). A width in brackets was
placed but did not route within the router's passes, or was not routed
because a smaller pitch had routed.

.. list-table::
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - Slice (transistors)
     - Goal (sites)
     - 0.51 um
     - 0.61 um
     - 0.71 um
     - 0.82 um
   * - vusa_fa_mirror_1 (28)
     - 20
     - 18
     - (21)
     - (24)
     - (27)
   * - vusa_latch_c2mos_1 (14)
     - 14
     - 15
     - (13)
     - (15)
     - (17)
   * - vusa_fa_dpl_1 (40)
     - 28
     - (30)
     - (36)
     - (42)
     - 48
   * - vusa_fa_srcpl_1 (34)
     - 28
     - (27)
     - (32)
     - (37)
     - 43

The build stops at the first pitch that routes, so the bracketed widths
after it were placed but not routed. The latch places in 13 sites at
0.61 um, where its 0.15 um keeper fingers may take their contacts half a
pitch from the gate, but did not route there in a tclsh run of the
generator with 0.61 um as its only pitch (60 passes, 2026-12-21). Both
alternative-structure adders keep the netlists of the plan: the DPL adder
has a set of complements in each half (40 transistors), and the SR-CPL
adder's halves share A_N and B_N (34 transistors).

.. list-table::
   :header-rows: 1
   :widths: 5 5 30 32 28

   * - ID
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - C1
     - H
     - Series gates at 0.31 um leave no room for a 0.30 um poly contact pad
       between their neighbours (Gat.b), or the pads of two gates touch.
     - Series gates stand 0.51 um apart. At that pitch a gate contact on
       its own gate keeps 0.21 um of GatPoly to its neighbour's contact and
       0.295 um to its neighbour's gate, so no contact has to move
       sideways.
     - Closed. The layout tests measure 0.51 um between gates that share a
       contact and between series gates, 1.02 um across a break, and draw
       a three-gate series stack that Magic's rules pass. The mirror adder
       and the latch are drawn at 0.51 um and pass sign-off drc, lvs and
       abutment.
   * - C2
     - H
     - The stage 1 layout fault patches name the carry half's own CI
       inverter, so they no longer apply once the complements are shared.
     - Each half keeps its own complements, and a layout fault changes
       only net names in a column list, never the order, which the
       generator chooses.
     - Closed. The four layout and design faults apply to the column lists
       of both alternative-structure adders and are caught by their lvs
       and logic items in the faults check.
   * - C3
     - H
     - The extreme test dicts had no line in the budget, and scoring orders
       by routing each would cost minutes per order.
     - A budget line for test dicts (8 core-minutes), and orders scored
       without routing.
     - The order search scores 2000 orders without routing and routes the
       best two. The test dicts stand over their share
       (``plan:budget:test_dicts``), with their routing and their
       sign-off runs timed apart in the build budget document.
   * - C4
     - M
     - Via1 rows 0.385 um apart fail V1.b, and width sets drawn at random
       fail it in drc and abutment.
     - Routing rows on the block's Metal1 tracks, 0.42 um apart, and a
       fixed list of width dicts drawn once with a stated seed, judged by
       drc, lvs and abutment in CI.
     - Closed. Six rows lie on the tracks and two outer rows stand 0.32 um
       from them, and the conflict table that keeps V1.b is tested row by
       row. The width dicts are in ``tests/cases/extremes``, those that
       fail listed with their reasons.
   * - C5
     - M
     - A row slice wider than the 34.56 um between two taps has no legal
       site.
     - The generator refuses a slice over 72 sites, naming the width
       reached and the key to reduce, and draws nothing.
     - Layout tests just inside and just past 72 sites, and the refusal of
       the drive 4 dict at the largest legal widths
       (``tests/cases/dicts/too_wide``).

4. Findings of the Third Review
-------------------------------

The third review concerned the budget and the placement plan of stage 4b.
Its rows D1 and D3 are covered from stage 4 on, and D2, D4 and D5 from
stage 4b on.

.. list-table::
   :header-rows: 1
   :widths: 5 5 30 32 28

   * - ID
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - D1
     - H
     - The width test dicts took 39.4 core-minutes against their share of
       8, so the budget summed to 131 core-minutes, at least 66 minutes on
       two cores. A whole CI run on eight cores sped up by 3.9, not the 6.7
       that the budget assumed.
     - The whole CI is also timed pinned to two cores at every stage. The
       test dicts keep every check and every set, and the router of stage
       4b, with its fixed pass count, was to bring their cost to their
       share.
     - The two-core run of the build budget document (its Section 2): 29.7
       minutes and 58.4 core-minutes at commit d2729ff. The test dicts,
       each set's build timed apart from its sign-off run, took 33.2
       core-minutes at commit 1afcd23, most of it in the eight sets that
       the router does not finish, and stand over their share as
       ``plan:budget:test_dicts``. Row E1 carries the finding on.
       The blocks took 19.2 core-minutes in the two-core run at commit
       ebfb263 (15.3 at 705e822, 19.5 at 68e0829), over their share of
       13, and stand as ``plan:budget:block``.
   * - D3
     - H
     - ``tapcell`` lays taps in a checkerboard and none at row ends without
       an end-cap master, so with ``-distance 36`` a slice at a row end
       can be 36 um from a tie, against the 20 um of LU.a and LU.b, and the
       kit's fill cells hide it.
     - ``tapcell -distance 18 -tapcell_master vusa_tap_1 -endcap_master
       vusa_tap_1``, which gives a tap every 36 um in every row and one at
       each end.
     - signoff ``routed`` drc (the kit deck's LU.a and LU.b) on the demo
       block and on the test block ``dense``, whose slices abut with no
       fill beside them. The dense block run once with the weaker command
       failed LU.a at four places (Demo Block, Section 6).
   * - D2
     - H
     - A Metal2 row over a rail lays a 0.20 um wire half outside the slice,
       where the row flipped about that rail lays its copy and shorts two
       nets of different bits.
     - Slice Metal2 stays at least 0.105 um inside the top and bottom
       edges. The outer routing rows stand at y = 0.52 and 3.26 um, so
       Metal2 lies between y = 0.375 and 3.405 um.
     - The layout tests check every Metal2 shape of the mirror adder and
       the latch against both edges, and signoff abutment judges every
       slice beside itself and kit cells in both flips.
   * - D4
     - M
     - Each area goal stands whatever the pitch, and the release waits on
       an empty pending list, so a goal out of reach holds the release
       back for good.
     - No goal is lowered. The width that each netlist reaches at each
       pitch is reported (Section 3), and a goal still out of reach
       changes the design at the review that follows.
     - The goals check, the widths by pitch of Section 3 and the goal rows
       of the pending list: the DPL adder 48 sites and the SR-CPL adder 43
       sites at 0.82 um against 28, and the latch 15 sites at 0.51 um
       against 14. The mirror adder meets its goal at 18 sites.
   * - D5
     - M
     - Validation allows widths up to four fingers, but a DPL adder at the
       largest widths is wider than 72 sites at any pitch it routes at.
     - Each slice type's largest test dict is the largest it draws within
       72 sites, found once and committed, with a refusal case one grid
       step wider.
     - The width test dicts of the alternative-structure adders and their
       refusal cases (Slice Template, Section 6.9),
       drawn, checked and refused in CI.

5. Findings of the Fourth Review
--------------------------------

The fourth review concerned folded devices, routing by windows, the
refusals and the budget of stage 4c. Its rows E1 to E4 are covered from
stage 4c on.

.. list-table::
   :header-rows: 1
   :widths: 5 5 30 32 28

   * - ID
     - Sev
     - Failing case
     - Fix
     - Covered by
   * - E1
     - H
     - Every width set that routes costs at least 0.89 core-minutes for an
       adder, so with the sets still to come the shares sum past 100, and
       the test-dict row of the pending list would hold back every
       release.
     - The shares follow measured cost per item times the count of items.
       The width sets are judged together, one sign-off run a group of
       sets (DPL adders, SR-CPL adders, the others), and a set's build
       stops after a fixed count of net routings (20000 since the written
       order takes every order of gap rows at the last pitch).
     - ``make budget`` (``scripts/budget.py`` on the budget table, with
       its tests), which fails where a share is passed without a pending
       row that gives the figure. The test dicts come to 38.8
       core-minutes against 14 (two-core CI at commit ebfb263) and stand
       as ``plan:budget:test_dicts``, 6.1 of it in the two DPL sets that
       do not route. The three group sign-off runs took 4.8 core-minutes
       for fifteen sets.
   * - E2
     - M
     - The two refusal cases past the widest sets placed within 72 sites
       and were routing failures, and ``make refusals`` passed them
       because its pattern matched the routing-failure message too.
     - The build places every order before it routes any and refuses a
       slice whose best placement at the first pitch is over 72 sites. The
       refusal case of each type is the first step of the widest search
       that is refused, and the step past the widest set that draws is a
       routing cliff of its own.
     - ``make refusals``, which requires the 72-site message and no
       routing line in the log of each refusal case and the
       routing-failure message for each cliff, with the tests of those
       rules and the layout tests that the refusal cases never reach the
       router.
   * - E3
     - M
     - A folded pass transistor between two signal nets needs two straps,
       and at 0.51 um a second strap on row 0.52 comes within 0.11 um of
       contacts on row 0.84 (M1.b).
     - The fingers of a folded transistor take fixed contacts at two
       heights off the routing rows, the outer net strapped to its routing
       row and the inner net reached by a routed stub. The heights stand
       0.38 um apart because the straps run side by side for more than
       1 um, where M1.e asks 0.22 um. A transistor with a finger under
       0.68 um is left to the router.
     - The layout tests of folded inverters, a NAND with folded pMOS,
       folded pass devices and a split-gate pair, each drawn and passed by
       Magic's rules, and the check of M1.e on a three-finger pass device
       at 0.82 um, which Magic's rules leave out. draw2 and draw4 run in
       CI. Both route at 0.82 um in 72 sites with the written order, once
       the last pitch routes the written order with every order of gap
       rows. The SR-CPL sets with folded devices route.
   * - E4
     - M
     - srcpl_draw2 stopped in placement at every pitch, because the order
       search did not know the pad limit beside a split column.
     - The order score counts the split columns beside fingers too wide
       for their pads ahead of every other item, and the SR-CPL adder is
       drawn again with the restoring pair in columns of its own where
       every order still clashes.
     - The order tests of the clash count on either side, and srcpl_draw2,
       which is drawn in 65 sites at 0.82 um and passes drc, lvs and
       abutment in the SR-CPL group of ``make extremes``.
