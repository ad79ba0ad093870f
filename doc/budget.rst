Build Budget
============

The budget of the build is kept in core-minutes, the CPU time summed over
all processes, so that it holds on machines with any number of cores. The
whole of CI must stay within 100 core-minutes, and within 60 minutes on a
machine of two cores.

1. Shares
---------

Each stage's share follows from its measured cost of one item times the
count of items that the library will hold after stage 7 (Vusa
Architecture, Section 10). The committed table ``doc/budget.csv`` gives,
for each stage, the cost of one item, the run that measured it, where its
items are counted and its share. ``make budget`` multiplies each cost by
the count of items committed now and fails where a stage passes its share
without a row of ``signoff/pending`` that states the figure, or where such
a row stands under a stage within its share. The table as committed gives
the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 14 10 18

   * - Stage
     - Cost per item (core-min)
     - Items
     - Figure (core-min)
     - Share
     - Measured by
   * - Unit tests
     - 0.89
     - 1
     - 0.9
     - 2
     - ``make unit`` at 5a4b143
   * - Layout, schematic, LEF, Verilog and datasheet of every cell
     - 0.25
     - 5
     - 1.2
     - 4
     - ``make views`` at a3fd803
   * - Width test sets, refusal cases and routing cliffs
     - 1.429
     - 21
     - 30.0
     - 14
     - two-core CI at 5a4b143
   * - ``signoff extract`` of every cell
     - 0.01
     - 5
     - 0.1
     - 2
     - ``signoff extract`` at a3fd803
   * - Characterisation, two corners
     - 3.55
     - 5
     - 17.8
     - 45
     - two-core CI at b915279
   * - Routed blocks
     - 3.35
     - 4
     - 13.4
     - 13
     - two-core CI at 5a4b143
   * - Column tests
     - 0
     - 0
     - 0.0
     - 4
     - no column yet
   * - Sign-off run with its faults and benches
     - 8.11
     - 1
     - 8.1
     - 16
     - two-core CI at 5a4b143
   * - Total
     -
     -
     - 71.5
     - 100
     -

Two stages pass their shares and stand as pending rows. The width test
dicts (``plan:budget:test_dicts``) spend 4.4 core-minutes in draw3, the
one set that runs until its 20000 net routings are spent (Slice Template,
Section 6.5), and 6.4 in draw4 and largest, which route only after most
of them. The routed blocks (``plan:budget:block``) took 13.4
core-minutes, against 19.2 in the two-core run at commit ebfb263, 15.3 in
the one at 705e822, 19.5 in the one at 68e0829 and 12.9 in the one at
d2729ff. The cause of the spread was not looked into. The total is within
100.

2. Measured Stages
------------------

The figures of this section come from the whole CI run on a fresh clone of
commit 5a4b143, pinned to two cores (``taskset -c 0,1``) with the machine
otherwise idle, where ``make`` prints the user and system time of each
width test set, each group's sign-off run, each refusal case, each block,
the characteriser, the shuttle checks and the sign-off run. The unit
tests took 0.89 core-minutes in a separate run of ``make unit`` at commit
5a4b143, and the views 1.24 in one of ``make views`` at commit a3fd803.
The characterisation, which now also searches each latch setup and hold
from the operating point with CLK high, comes from the same kind of run
on commit b915279.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Stage
     - Core-minutes
     - Items
   * - Width test sets, builds
     - 25.7
     - 17 sets
   * - Width test sets, sign-off runs
     - 3.3
     - 3 groups
   * - Refusal cases and routing cliffs
     - 1.0
     - 4 cases
   * - Characterisation (178 ngspice runs, run at b915279)
     - 17.73
     - 5 cells
   * - Routed blocks (demo 3.5, dense 3.5, probe18 3.4, probe36 3.0)
     - 13.4
     - 4 blocks
   * - Kit fill, density and antenna decks
     - 0.18
     - 1 block
   * - Sign-off run with its 8 faults
     - 8.11
     - 1 run

2.1 Width Test Sets
~~~~~~~~~~~~~~~~~~~

Each width test set is drawn by its own Magic build under its test name
(``vusa_t_SET``), and the sets of one group, the DPL adders, the SR-CPL
adders and the others, are then judged together by one sign-off run of
drc, lvs and abutment beside the tap and the kit's cells. The three runs
took 1.67 (DPL, 7 sets drawn), 1.09 (SR-CPL, 5 sets) and 0.57
core-minutes (others, 3 sets), where a run of each set on its own had
cost 0.42 to 0.60 in the CI run at commit 1afcd23. The builds and cases
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 14 18 42

   * - Set or case
     - Group
     - Build (core-min)
     - Result
   * - dpl_widest
     - dpl
     - 1.91
     - drawn, 60 sites at 0.82 um
   * - draw1
     - dpl
     - 1.18
     - drawn, 58 sites at 0.82 um
   * - draw2
     - dpl
     - 1.95
     - drawn, 72 sites at 0.82 um
   * - draw3
     - dpl
     - 4.38
     - not routed, a listed miss
   * - draw4
     - dpl
     - 3.59
     - drawn, 72 sites at 0.82 um
   * - largest
     - dpl
     - 2.83
     - drawn, 70 sites at 0.82 um
   * - review1
     - dpl
     - 0.51
     - not routed, a listed miss
   * - review2
     - dpl
     - 1.41
     - drawn, 70 sites at 0.82 um
   * - smallest
     - dpl
     - 0.36
     - drawn, 48 sites at 0.82 um
   * - srcpl_draw1
     - srcpl
     - 1.31
     - drawn, 49 sites at 0.82 um
   * - srcpl_draw2
     - srcpl
     - 1.21
     - drawn, 65 sites at 0.82 um
   * - srcpl_largest
     - srcpl
     - 2.74
     - drawn, 70 sites at 0.82 um
   * - srcpl_smallest
     - srcpl
     - 0.47
     - drawn, 43 sites at 0.82 um
   * - srcpl_widest
     - srcpl
     - 1.18
     - drawn, 55 sites at 0.82 um
   * - latch_dynamic
     - other
     - 0.03
     - drawn, 8 sites at 0.51 um
   * - latch_largest
     - other
     - 0.03
     - drawn, 18 sites at 0.51 um
   * - mirror_largest
     - other
     - 0.57
     - drawn, 37 sites at 0.82 um
   * - dpl_past_widest
     - refusal
     - 0.02
     - refused before routing
   * - srcpl_past_widest
     - refusal
     - 0.02
     - refused before routing
   * - dpl_cliff
     - cliff
     - 0.70
     - not routed
   * - srcpl_cliff
     - cliff
     - 0.27
     - not routed

A set that routes at 0.82 um costs 0.4 to 3.6 core-minutes to build,
because the adders are first placed and given up at the three narrower
pitches, and the widest sets then try several placements and orders of
gap rows. draw3, which does not route, costs 4.4. review1 and the two
cliffs, which are placed in over 72 sites at 0.82 um, are given up after
the narrower pitches. The refusal cases cost almost nothing, because they
are refused before any routing.

3. Whole CI Run
---------------

``bash .ci/run`` on a fresh clone of main with an empty HOME gave the
figures below, each ending with SIGNOFF OPEN. The core-minutes are user
plus system time of the whole run.

.. list-table::
   :header-rows: 1
   :widths: 16 34 16 16 18

   * - Commit
     - Cores
     - Wall (s)
     - Wall (min)
     - Core-minutes
   * - 45fa9ad
     - 2 (``taskset -c 0,1``)
     - 1,008
     - 16.8
     - 32.5
   * - aea5ed4
     - 8
     - 779
     - 13.0
     - 72.0
   * - aea5ed4
     - 2 (``taskset -c 0,1``)
     - 2,010
     - 33.5
     - 65.3
   * - d2729ff
     - 2 (``taskset -c 0,1``)
     - 1,780
     - 29.7
     - 58.4
   * - 1afcd23
     - 6 (``taskset -c 2-7``)
     - 1,030
     - 17.2
     - 65.9
   * - 8c4c337
     - 2 (``taskset -c 0,1``), other work on the rest
     - 3,253
     - 54.2
     - 106.5
   * - 68e0829
     - 2 (``taskset -c 0,1``), machine otherwise idle
     - 2,816
     - 46.9
     - 92.0
   * - 705e822
     - 2 (``taskset -c 0,1``), no other build or search
     - 2,364
     - 39.4
     - 77.1
   * - ebfb263
     - 2 (``taskset -c 0,1``), machine otherwise idle
     - 2,775
     - 46.3
     - 90.7
   * - 5a4b143
     - 2 (``taskset -c 0,1``), machine otherwise idle
     - 2,214
     - 36.9
     - 72.6
   * - b915279
     - 2 (``taskset -c 0,1``), short single-core runs on one other core
     - 2,058
     - 34.3
     - 67.2

The run at ebfb263 holds every stage of stage 4c with the last-pitch
sequence of routing attempts and 20000 net routings a slice, and ends in
46.3 minutes, inside the 60 minutes that CI allows on a machine of two
cores. Against the run at 705e822 (39.4 minutes), its width test sets
took 3.7 core-minutes more, and its characterisation, blocks and sign-off
run 9.9 more with the same cells; the cause of the second was not looked
into.
The run at 5a4b143 characterises every arc from a switched state and
every latch trial from a latch clocked once (Characterisation, Sections 2
and 3), and ends in 36.9 minutes. Every stage but the characterisation
took a fifth to a third less than at ebfb263, and the characterisation
about the same. Run side by side, each pinned to two cores of its own,
``make lib`` took 13.07 core-minutes at 7f738ec and 19.80 at 5a4b143, so
the change costs about half as much again in characterisation. The
shorter stages suggest that the machine ran faster in that run, and the
cause was not looked into.
The run at b915279 adds the latch's eight constraint runs from the
operating point with CLK high and ends in 34.3 minutes. Its
characterisation took 17.73 core-minutes in 178 runs, against 17.63 in
170 at 5a4b143, while the runs of an eight-core ``make lib`` summed to
19.03 after the change and 17.75 before it. The spread between runs is
larger than the cost of the eight runs, and its cause was not looked
into. Its blocks took 11.2 core-minutes and its width test sets 27.3, both
less than at 5a4b143.
The run at 8c4c337, whose sets still had 16000 net routings each, took
54.2 minutes while a widest-width search and a second build ran on the
other six cores. Other work ran on the remaining cores during the earlier
two-core runs too.
