Build Budget
============

The budget of the build is kept in core-minutes, the CPU time summed over
all processes, so that it holds on machines with any number of cores. The
budget of each stage is set in Vusa Architecture, Section 10, and the
whole of CI must stay within 100 core-minutes.

1. Measured Stages
------------------

Each stage below was timed with ``/usr/bin/time`` around its make target
(``make -j6``, pinned to six of the eight cores) in a fresh clone of the
repository at commit 45fa9ad, on 2026-12-20, one stage after the other.
The core-minutes are user plus system time.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 14 16

   * - Stage
     - Make target
     - Wall (s)
     - Core-minutes
     - Budget
   * - Unit tests (Tcl and Python)
     - ``make unit``
     - 27.3
     - 0.46
     - 2
   * - Layout, schematic, LEF, Verilog and datasheets of every cell
     - ``make views``
     - 19.7
     - 0.81
     - 4
   * - Width test dicts, drc, lvs and abutment
     - ``make extremes``
     - 175.0
     - 11.8
     - 8
   * - Extraction and characterisation, two corners
     - ``make lib``
     - 132.6
     - 12.8
     - 37
   * - Sign-off run with its faults
     - ``make signoff``
     - 68.4
     - 4.75
     - 34

The five stages sum to 30.6 core-minutes. The budget of extraction (2)
and of characterisation (35) are given together, because one make target
runs both.

The routed blocks and the shuttle checks came later and are timed inside
the whole CI run pinned to two cores of Section 2 (commit aea5ed4), where
each block prints the user and system time of its flow run. Each flow runs
with two threads.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 14 16

   * - Stage
     - Make target
     - Wall (s)
     - Core-minutes
     - Budget
   * - Demo block
     - ``make block``
     - 323
     - 5.4
     - 10 (all blocks)
   * - Dense test block
     - ``make blocks``
     - 318
     - 5.2
     -
   * - Block probe, taps every 18 um
     - ``make blocks``
     - 282
     - 4.4
     -
   * - Block probe, taps every 36 um
     - ``make blocks``
     - 457
     - 9.3
     -
   * - Kit fill, density and antenna decks
     - ``make shuttle``
     - 20
     - 0.17
     -

The four blocks take 24.3 core-minutes against the routed block's share of
10, and stand as the row ``plan:budget:block``. Pin access, which global
and detailed routing each run once, takes most of a block's time. Run
alone on one thread on the placed demo block, pin access took 118 s with
the library's LEFs, 97 s with the Via1 rectangles left out and 169 s with
the pins' GatPoly moved into the obstructions, so it follows the many
Metal1 shapes of each pin rather than the cuts. The probe with taps every
36 um costs most. In the same run its detailed router needed six passes
over stubborn tiles (the probe with taps every 18 um needed none) to clear
a short and a spacing violation on Metal3 between VDD and the output pins
``co`` and ``s[5]`` at x = 106.6 um, near the die edge.

The characteriser made 170 ngspice runs in that stage, 82 in the probe
pass and 88 in the grid pass, and summed them to 12.65 core-minutes. That
is well under half of the characterisation's share of 35, which leaves
room for the cells still to come. The three adders account for most of
it: every pin has two side states of each sense, so the slowest and the
fastest state of each sense together are all of them, and every state
runs the full 7 x 7 grid. The latch's setup, hold and pulse width
searches run 14 bisection steps at each of their 16 or 8 points. In whole
CI runs the same 170 runs summed to 12.91 core-minutes pinned to two cores
(commit 45fa9ad) and to 17.03 core-minutes on all eight cores (commit
118da07), so the figure was higher when every core of the machine ran.

The width test dicts still take 1.5 times their share in this run. The
same stage was measured at 39.4 core-minutes at commit 6280863, with the
same fifteen sets; the cause of the difference was not looked into.

1.1 Width Test Dicts
~~~~~~~~~~~~~~~~~~~~

Each width test set is drawn by its own Magic build and then judged by a
sign-off run of its own, and ``make extremes`` prints the core-minutes of
both apart. The figures below come from the whole CI run on a fresh clone
at commit 1afcd23 (2026-12-21, pinned to cores 2 to 7 while the two-core
run of Section 2 took cores 0 and 1). A set that is not drawn has no
sign-off run. The two refusal cases of ``make refusals`` are drawn the
same way and must be refused.

.. list-table::
   :header-rows: 1
   :widths: 26 16 18 18 22

   * - Set
     - Kind
     - Build (core-min)
     - Sign-off (core-min)
     - Result
   * - smallest
     - width set
     - 0.37
     - 0.59
     - passed
   * - draw1
     - width set
     - 2.29
     - -
     - listed miss
   * - draw2
     - width set
     - 3.27
     - -
     - listed miss
   * - draw3
     - width set
     - 3.49
     - -
     - listed miss
   * - draw4
     - width set
     - 3.99
     - -
     - listed miss
   * - review1
     - width set
     - 0.57
     - -
     - listed miss
   * - review2
     - width set
     - 3.27
     - -
     - listed miss
   * - largest
     - width set
     - 3.20
     - -
     - listed miss
   * - dpl_widest
     - width set
     - 0.53
     - 0.52
     - passed
   * - srcpl_smallest
     - width set
     - 0.51
     - 0.60
     - passed
   * - srcpl_draw1
     - width set
     - 0.43
     - 0.56
     - passed
   * - srcpl_draw2
     - width set
     - 0.01
     - -
     - listed miss
   * - srcpl_largest
     - width set
     - 2.26
     - -
     - listed miss
   * - srcpl_widest
     - width set
     - 0.45
     - 0.58
     - passed
   * - mirror_largest
     - width set
     - 0.35
     - 0.54
     - passed
   * - latch_largest
     - width set
     - 0.03
     - 0.45
     - passed
   * - latch_dynamic
     - width set
     - 0.02
     - 0.42
     - passed
   * - dpl_past_widest
     - refusal
     - 1.72
     - -
     - refused
   * - srcpl_past_widest
     - refusal
     - 2.15
     - -
     - refused

The eighteen sets and two refusal cases took 33.2 core-minutes against
their share of 8: 25.0 in the builds, 4.3 in the sign-off runs and 3.9 in
the refusals. The eight sets that are not routed within 72 sites take
22.3 of the 25.0, because each tries every pitch of the list, and the
last pitch runs 60 passes of each of two orders and five orders of gap
rows before it gives up. A set that routes takes half a core-minute to
build. The test dicts stand over their share as the row
``plan:budget:test_dicts``.

1.2 Blocks at Stage 4b
~~~~~~~~~~~~~~~~~~~~~~

In the same run at commit 1afcd23, with the redrawn cells, the four CI
blocks took 3.0 (demo), 3.0 (probe with taps every 18 um), 3.0 (dense) and
3.2 core-minutes (probe with taps every 36 um), 12.2 in all against the
routed block's share of 10, half the 24.3 of commit aea5ed4 on two
cores. The mirror adder, nine of the demo's slices, is now 18 sites wide
against 27; which part of the flow got faster was not looked into. The
blocks stand over their share as the row ``plan:budget:block``. The
characteriser made its 170 runs in 11.31 core-minutes, and the shuttle
checks took 0.13.

2. Whole CI Run
---------------

``bash .ci/run`` on a fresh clone of main with an empty HOME gave the
figures below, each ending with SIGNOFF OPEN. The core-minutes are user
plus system time of the whole run.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 18 18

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

The run at aea5ed4 holds the four routed blocks and the shuttle checks,
and stays inside the 60 minutes that CI allows on a 2-core machine. Other
work ran on the remaining cores of the machine during the two-core runs.
The eight-core run costs more core-minutes than the two-core run of the
same commit; the cause was not looked into.

The runs of stage 4b (2026-12-21) hold the redrawn cells. The two-core
run at d2729ff ended in 29.7 minutes, inside the 60 that CI allows on a
2-core machine, while the six-core run of the next commits and two
widest-width searches ran on the other cores. Commit 1afcd23 added the two
widest test sets and the two refusal cases, about 6 core-minutes by the
figures of Section 1.1, which the two-core run does not hold. Its
characteriser took 12.04 core-minutes and its four blocks 12.9 (demo 3.5,
dense 3.6, probe18 2.8, probe36 3.0).
