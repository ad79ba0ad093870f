Characterisation
================

The library's Liberty files are written by the Tcl characteriser under
``char/`` from ngspice runs on the netlists that ``signoff extract`` gives,
so the tables describe the very netlists that the sign-off simulates again.
Each run is a plain ngspice deck in a folder of its own under
``build/char/CORNER/CELL/PASS/RUN``, run once with one thread, and make
spreads the runs over its job slots. ``make lib`` runs the extraction, both
passes and the Liberty writer, and its last line gives the count of runs
and their core-minutes.

1. Conditions
-------------

The corners are read from the locked limits of the specification. The
device models are the kit's ``cornerMOSlv.lib`` at the corner's process
section, with the simulator options that the sign-off's own decks use
(gear integration, reltol 1e-3). Mismatch is off.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 20

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
   * - typ_1p20V_25C
     - tt
     - 1.20
     - 25
   * - slow_1p08V_125C
     - ss
     - 1.08
     - 125

Delays are taken between the half-supply crossings of input and output,
and slews between 20 % and 80 % of the supply. An input is a straight ramp
whose full swing takes the index transition divided by 0.6. The index
grids are the kit's 7 x 7 grid (0.0186 to 2.5074 ns, 0.001 to 0.3 pF) for
delays, slews and energy, and its 4 x 4 grid (0.0186 to 2.5074 ns on both
pins) for setup and hold.

2. Combinational Arcs
---------------------

Each input pin is toggled, rising then falling, with the other inputs held
in one side state, and every output that follows the pin in that state is
measured with the point's load. The pin starts high and falls once before
the measured edges, so that each measured edge starts from a state reached
by switching, with the charge that switching leaves on inner nodes between
devices that are off. An output that does not end each edge within 10 % of
its rail stops the characterisation.

The arcs are taken in two passes. The first runs every side state of every
pin at two points, the fastest input into the least load and the slowest
input into the largest load. At each of these points and for each output,
sense and edge, the slowest and the fastest state are kept, and the second
pass runs the whole grid for each kept state, one ngspice session per
state and corner.

Each output and pin then gets a default timing group without a ``when``,
whose every entry is that of the slowest kept state at that point, with the
slew of the same state. Its sense is non-unate where the states have both
senses. Every kept state also gets a timing group of its own with its
``when`` and ``sdf_cond``, so that the short paths are there for hold
analysis. In the adders every state is slowest or fastest at some point.

3. Latch
--------

The latch's D-to-QN arc is characterised as a combinational arc with CLK
held high. The CLK-to-QN arc is that of the opening edge: D moves while CLK
is low, and QN rises on one rising edge of CLK and falls on the next.

Setup and hold of D against the falling edge of CLK, and the least high
pulse of CLK that stores new data, are found by bisection, 14 steps over a
fixed range (-2 to 3 ns for setup and hold, 0.005 to 3 ns for the pulse),
with QN at 0.001 pF. A clocked trial starts with CLK high and D at the old
level at the operating point, and CLK then stays low for 5 ns with the old
level held before the edges of the trial. A transparent trial starts from
the operating point with CLK high, which is where a long CLK-high phase
ends. A trial passes where QN holds the level that the trial asks for at
its end, at least 5 ns after its last edge. A point whose search range
does not hold the boundary stops the characterisation. Each setup and hold
is the greater of the boundaries of a clocked and a transparent trial,
written 5 ps plus 3 % of its size beyond it. The pulse width is found in
clocked trials only, and is the greater of the two levels stored.

The clock history matters because of the keeper's middle nodes. While CLK
is low, the keeper device next to X conducts and takes the middle node of
its stack to the level of X. While CLK stays high, that node leaks back to
its level at the operating point. When CLK falls, the node shares its
charge with X just as X must take the new level, so a clocked latch needs
the longer setup, and a latch held transparent for long the longer hold.
The setup_load bench of the sign-off checks that a clocked latch stores
each level at the stated setup time of the four corner points of the grid,
with QN at 0.001 and 0.3 pF. The hold_transparent bench checks that a
latch clocked once and then held transparent for 1 ms keeps the old level
with D moving at the stated hold time of the same points, with QN at
0.001 pF.

4. Capacitance, Leakage and Energy
----------------------------------

The figures below are measured as the sign-off defines them.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measurement
   * - Input capacitance
     - Charge drawn from the input source over a rising and a falling edge,
       divided by the supply, averaged over the probe runs of the pin (the
       latch's CLK from runs that leave QN alone).
   * - Leakage
     - Power that all sources deliver at the operating point of each input
       state. The latch's states are solved with nodesets on its storage
       node, because the nodes between devices that are off take
       microseconds to settle in a transient.
   * - Internal energy
     - Supply energy over the edge, less the leakage over the same time and
       less C VDD\ :sup:`2` of each output load that the edge charges,
       shared equally among the outputs that switch. The table of an output
       and pin is the mean of its kept states. Input moves of the latch
       that leave QN alone give its input pins' own energy.

The cell leakage is the mean of the state figures. Every output has the
largest load of the grid as its max_capacitance, and each cell's
footprint is its own name, so that no repair swaps one cell for another.
