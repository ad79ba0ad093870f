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

The run at aea5ed4 holds the four routed blocks and the shuttle checks,
and stays inside the 60 minutes that CI allows on a 2-core machine. Other
work ran on the remaining cores of the machine during the two-core runs.
The eight-core run costs more core-minutes than the two-core run of the
same commit; the cause was not looked into.
