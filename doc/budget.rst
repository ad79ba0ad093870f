Build Budget
============

The budget of the build is kept in core-minutes, the CPU time summed over
all processes, so that it holds on machines with any number of cores. The
budget of each stage is set in Vusa Architecture, Section 10, and the
whole of CI must stay within 100 core-minutes.

1. Measured Stages
------------------

Each stage below was timed with ``/usr/bin/time`` around its make target
(``make -j8``) in a fresh clone of the repository at commit 6280863 on an
8-core machine, on 2026-12-20, one stage after the other. The core-minutes
are user plus system time.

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
     - 72.3
     - 1.19
     - 2
   * - Layout, schematic, LEF and Verilog of every cell
     - ``make views``
     - 65.6
     - 2.58
     - 4
   * - Width test dicts, drc, lvs and abutment
     - ``make extremes``
     - 524.3
     - 39.4
     - 8
   * - Sign-off run with its faults
     - ``make signoff``
     - 124.3
     - 7.56
     - 34

The four stages sum to 50.7 core-minutes. The stages of characterisation,
the routed block and the column are not built yet, so they have no figure.
Most of the unit-test time is the layout test, which draws the DPL adder
once in plain Tcl.

The width test dicts take 4.9 times their share. Fifteen sets are drawn
(seven of the DPL adder, four of the SR-CPL adder, one of the mirror adder
and two of the latch, and the refused set review1), and each is judged by
a sign-off run of its own. Those runs (drc, lvs and abutment) take about
100 core-seconds each, about 23 core-minutes in all, which is three times
the share alone. Most of the rest is routing, above all of the DPL set at
the largest widths that fit at drive 4 and of the third drawn DPL set. The
refused set review1 costs only its placement.

2. Whole CI Run
---------------

``bash .ci/run`` on a fresh clone of main at commit 4adbead with an empty
HOME, on 2026-12-20, took 744 s of wall time and 47.1 core-minutes (2,753 s
user, 74 s system). Four single-thread routing runs of other work loaded
the machine during about four minutes of it. No run was made on a 2-core
machine. At two cores the same work would take about 24 minutes, inside
the 60 minutes that CI allows, and the width test dicts are about four
fifths of it.
