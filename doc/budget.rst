Build Budget
============

The budget of the build is kept in core-minutes, the CPU time summed over
all processes, so that it holds on machines with any number of cores. The
budget of each stage is set in Vusa Architecture, Section 10, and the
whole of CI must stay within 100 core-minutes.

1. Measured Stages
------------------

Each stage below was timed with ``/usr/bin/time`` around its make target in a
fresh clone of the repository on an 8-core machine, on 2026-12-20, one stage
after the other. The core-minutes are user plus system time.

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
     - 28.3
     - 0.47
     - 2
   * - Layout, schematic, LEF and Verilog of every cell
     - ``make views``
     - 23.8
     - 0.40
     - 4
   * - Extreme-width test dicts, drc, lvs and abutment
     - ``make extremes``
     - 218.2
     - 4.16
     - (not in the table)
   * - Sign-off run with its faults
     - ``make signoff``
     - 35.8
     - 1.61
     - 42

The stages of characterisation, the routed block and the column are not
built yet, so they have no figure. Most of the unit-test time is the layout
test, which draws the full adder once in plain Tcl.

Most of the extreme-width stage is the test dict at the largest legal widths
and drive 4 (``vusa_fa_dpl_4``), a 64.8 um slice whose routing alone takes
about 2.3 minutes on one core.

2. Whole CI Run
---------------

``bash .ci/run`` on a fresh clone with an empty HOME, on 2026-12-20, took
303 s of wall time and 6.6 core-minutes (384 s user, 9 s system). No run
was made on a 2-core machine. The core-minutes put such a run at 3.3 minutes
or more, and the single-threaded routing of ``vusa_fa_dpl_4`` alone at about
2.3 minutes, far inside the 60 minutes that CI allows.
