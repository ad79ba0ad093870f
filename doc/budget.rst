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

The five stages sum to 30.6 core-minutes. The stages of the routed block
and the column are not built yet, so they have no figure. The budget of
extraction (2) and of characterisation (35) are given together, because
one make target runs both.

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

``bash .ci/run`` on a fresh clone of main at commit 45fa9ad with an empty
HOME, pinned to two cores (``taskset -c 0,1``), on 2026-12-20, took
1,008 s of wall time (16.8 minutes) and 32.5 core-minutes (1,915 s user,
32 s system). It ended with SIGNOFF OPEN, inside the 60 minutes that CI
allows on a 2-core machine. Other work ran on the remaining six cores of
the machine during it.
