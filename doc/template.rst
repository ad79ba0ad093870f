Slice Template
==============

All Vusa row cells are drawn on one slice template. The template follows
the abutment of the kit's sg13g2_stdcell library, so slices stand in the
same rows as kit cells and share rails with them across a flipped row. The
numbers below are held in the template source (tcl/template.tcl) and follow
Vusa Architecture, Section 2.

1. Site and Rows
----------------

A slice occupies whole sites of the kit's CoreSite. Its outline is given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Site
     - CoreSite, 0.48 x 3.78 um
   * - Slice height
     - 3.78 um (one row)
   * - Bit pitch in a column
     - 3.78 um, with every other bit flipped about x
   * - Slice width
     - n x 0.48 um for a slice of n sites
   * - Grid
     - 0.005 um

Flipping alternate bits lets two neighbouring rows share one rail.

2. Supplies and Wells
---------------------

The rails and bands below span the full width W of a slice. Coordinates are
in um from the lower left corner of the slice.

.. list-table::
   :header-rows: 1
   :widths: 20 20 25 35

   * - Shape
     - Layer
     - y
     - x
   * - VSS rail
     - Metal1
     - -0.22 to 0.22
     - 0 to W
   * - VDD rail
     - Metal1
     - 3.56 to 4.00
     - 0 to W
   * - NWell band
     - NWell
     - 1.75 to 4.17
     - -0.24 to W + 0.24
   * - pSD band
     - pSD
     - 1.76 to 3.60
     - -0.07 to W + 0.07

Magic paints the NWell band with the rest of the slice. Magic writes pSD
only around p diffusion, so the GDS step adds the full pSD band with a
KLayout script, and all checks read the GDS that this step writes. The same
script removes the nBuLay that Magic grows over an NWell holding an ntap,
because the kit's cells carry none.

3. Transistors
--------------

Transistors stay inside two gate bands, one for nMOS and one for pMOS. The
limits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - nMOS gate band
     - y = 0.48 to 1.44 um
   * - pMOS gate band
     - y = 2.06 to 3.30 um
   * - Largest finger
     - 0.96 um (nMOS), 1.24 um (pMOS)
   * - Fingers per transistor
     - at most 4, of equal width
   * - Smallest finger
     - 0.15 um
   * - Gate length
     - 0.13 um (sg13_lv devices)
   * - Activ side margin
     - at least 0.11 um inside both side edges

An nMOS channel stands as low in its band, and a pMOS channel as high, as
it can while a contact on its band's contact row (Section 6.2) still fits
inside it. A channel of 0.51 um or more therefore starts at the bottom of
the nMOS band or ends at the top of the pMOS band, as the NFET and PFET
gates of the kit's cells do. A finger under 0.30 um has no room for a
contact and is centred on the contact row. A transistor wider than one
finger is drawn as equal fingers, and the schematic carries the total
width of the parallel fingers.

No Activ of a slice lies under its rails. The kit's cells carry a ptap strip
under VSS and an ntap strip under VDD, and the gate bands keep the distances
of pSD.i, pSD.j and Act.b to those strips, both beside a kit cell in the
same row and across a shared rail in the flipped row.

4. Tracks and Pins
------------------

Slices keep to the routing tracks of the rows they sit in. The tracks and
their use are given below, with k an integer.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Metal2 tracks
     - vertical, at x = 0.48 k
   * - Metal1 and Metal3 tracks
     - horizontal, at y = 0.42 k
   * - Pins
     - Metal1, each covering one Metal2 track crossing (x = 0.48 k,
       y = 0.42 k)
   * - Carry track of a column
     - Metal2
   * - Operand tracks of a column
     - Metal3, at y = 0.42 k for k = 2 to 7 within a bit
   * - Metal3 and above
     - left free inside the slices

The carry and operand tracks are used by the column of a later build stage
(Vusa Architecture, Section 7), which runs its operands on Metal3 over the slices.
A slice therefore draws nothing above Metal2.

The LEF abstract is written by Magic and finished by
``scripts/lef_finish.py``. Each signal pin lists every Metal1, Metal2 and
GatPoly shape of its net, and the rest of the slice is obstruction. Magic
writes no cut layer, so the finishing step adds every Via1 of the layout,
to a pin's port where that pin's Metal1 and Metal2 both hold the cut and
to the obstruction otherwise. Without them the router once placed its own
Via1 0.05 um beside a slice's Via1 under a pin strap (V1.a and M2.c1). It
also drops Magic's NOWIREEXTENSIONATPIN statement, which LEF 5.6 and later
no longer have.

5. Taps
-------

Slices contain no well or substrate ties. The ties are supplied by the tap
cell vusa_tap_1 under the following policy:

* a vusa_tap_1 is placed at both ends of every row of slices, and
* taps stand at most 36 um apart.

This keeps every device within 18 um of a tie, against the 20 um that LU.a
and LU.b allow. In an OpenROAD block the policy is placed by ``cut_rows``
followed by ``tapcell -distance 18 -tapcell_master vusa_tap_1
-endcap_master vusa_tap_1``, because ``tapcell`` lays taps in a
checkerboard twice the distance apart and puts none at a row end without
an end-cap master. Because ``tapcell`` fixes the taps before placement, a row
slice can be at most 72 sites (34.56 um) wide, the free span between two
taps. The generator places the columns of a dict first and refuses a slice
that would be wider, with one line that gives the width reached and the
dict key whose transistors take the most columns. Nothing is drawn for a
refused dict.

The tap cell is described in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Width
     - 3 sites, 1.44 um
   * - ptap strip
     - y = -0.15 to 0.15 um, full width, under VSS
   * - ntap strip
     - y = 3.63 to 3.93 um, full width, under VDD
   * - Contacts
     - 0.16 um square, at x = 0.24, 0.72 and 1.20 um on both strips
   * - Pins
     - VDD and VSS rails only

The tap is the one cell with Activ under its rails. Its strips run the full
width like the kit's strips and merge with the strip of a kit neighbour. The
ntap is at least 1 um wide.

6. Drawing a Slice
------------------

A slice type lists its transistors as column groups. Common code then
places the columns, contacts their diffusions, routes the nets and adds the
pins inside the template.

6.1 Transistor Columns
~~~~~~~~~~~~~~~~~~~~~~

A column holds one gate net with an optional nMOS below and an optional
pMOS above it. Each transistor is given by the nets on its left and right
diffusion and by its total width. A transistor wider than one finger
becomes equal fingers in neighbouring columns, with source and drain
alternating, and the order search moves these columns as one unit
(Section 6.4 describes how they are contacted). The order of the columns
is chosen by the order search (Section 6.2), and the columns are placed
from left to right at one gate pitch, taken in turn from the list below
until the slice routes.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Gate pitches tried, in order
     - 0.51, 0.61, 0.71 and 0.82 um
   * - Gate pitch where two transistors share a contact
     - one pitch
   * - Gate pitch of two gates in series, no contact between
     - one pitch
   * - Gate pitch across a diffusion break
     - the least multiple of half a pitch that keeps Act.b beyond both
       contacts (1.02 um at 0.51 um)
   * - Contact centre to gate centre
     - half a pitch (0.255 um at 0.51 um)
   * - Poly below the nMOS band and above the pMOS band
     - 0.18 um (to y = 0.30 and 3.48 um)
   * - Slice width
     - last Activ end plus 0.11 um, rounded up to whole sites

The first entry is the kit's own pitch: sg13g2_nand2_1 places two gates
that share a contact 0.51 um apart, and sg13g2_nand4_1 its series gates.
Two neighbouring gates share a contact when the diffusion nets that face
each other agree on both the nMOS and the pMOS side. Otherwise a diffusion
break separates them. A node met by two series gates and nothing else gets
no contact.

At 0.51 um a contact half a pitch from a gate leaves no room for Activ
beside the gate (Gat.d), so a contact must lie inside the channel's own
Activ. A finger under 0.30 um cannot hold one, and its contact stands a
whole pitch from the gate on a dogbone of Activ. From 0.61 um on, a
dogbone of Activ 0.30 um wide may reach any contact row of the band.

Neighbouring gates of one net are joined by one poly bar along the pad row
and take one gate contact anywhere on that bar, as the kit's cells join
theirs. The extracted netlist keeps the bar, and its resistance is part of
the extraction.

A column can also hold an nMOS and a pMOS on different gate nets (a split
gate), such as a pass transistor with a restoring pMOS above it. Its poly
is cut between the bands, and each gate takes its contact on the row next
to the pad row on its own side (y = 1.26 um for the nMOS, 2.10 um for the
pMOS). The fingers of the column and of its neighbours must leave Cnt.e to
those contacts, which allows fingers of at most 0.56 um (n) and 0.98 um
(p). A split column of two or more fingers folds as mirrored pairs, and
its nMOS and pMOS must then have the same finger count. The order search
ranks an order that places a wider finger beside a split column behind
every order that does not (Section 6.2). Where every order of a slice
still does, the build stops before routing with the message that the
fingers are too wide for the pad rows, and the SR-CPL adder is then drawn
again with its restoring pMOS pair in columns of its own.

6.2 Column Order
~~~~~~~~~~~~~~~~

The order of the columns is not written by the slice type. A search scores
2000 orders from a fixed seed without routing them and keeps the best three.
An order is scored, most important first, by the count of split columns
that stand beside a finger too wide for their pads, by its width in
pitches (shared diffusion on both bands), by the most signal nets over one cut between
neighbouring columns, by those nets summed over all cuts, and by the count
of gate contacts, a run of gates of one net counting once. The order
written in the layout procedure is scored too, and joins the three where
it is not among them. At each pitch before the last of the list, the best
two orders that fit 72 sites are routed, best first. The last pitch has
nothing to fall back on, so every order that fits is routed there, in the
sequence of Section 6.6. The same dict always gives the same layout. The width that the score reads does not know the whole-pitch
contact of fingers under 0.30 um, so for the latch it reads two to four
pitches less than the placement.

6.3 Routing Lattice
~~~~~~~~~~~~~~~~~~~

Contacts and wires lie on a routing lattice whose columns stand half a
pitch apart, from x = 0.26 um, with the last at least as far inside the
right side. Gate and contact centres fall on lattice columns. Its eight
rows are listed below. The six inner rows lie on the block's Metal1 tracks
(y = 0.42 k), and the two outer rows stand 0.22 um from the rails, the
spacing that M1.e asks beside a wide rail.

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Row
     - y (um)
     - Use
   * - 0
     - 0.52
     - routing, nMOS contacts on a dogbone from 0.61 um, the outer strap of
       a folded nMOS
   * - 1
     - 0.84
     - nMOS contact row, VSS contacts
   * - 2
     - 1.26
     - routing, split-gate and gate contacts where the fingers leave room,
       nMOS contacts on a dogbone from 0.74 um, stubs to the inner strap of
       a folded nMOS
   * - 3
     - 1.68
     - gate contacts, always available
   * - 4
     - 2.10
     - routing, split-gate and gate contacts where the fingers leave room
   * - 5
     - 2.52
     - routing, pMOS contacts inside a finger of 0.93 um or more, or on a
       dogbone from 0.61 um, stubs to the inner strap of a folded pMOS
   * - 6
     - 2.94
     - pMOS contact row, VDD contacts
   * - 7
     - 3.26
     - routing, pMOS contacts on a dogbone from 0.61 um, the outer strap of
       a folded pMOS

A dogbone keeps nMOS Activ between y = 0.36 and 1.44 um and pMOS Activ
between 2.06 and 3.42 um, which holds pSD.d and Act.b to the tap strips of
a kit neighbour and NW.c to the well edge. Rows 2 and 4 take a gate
contact where the nMOS fingers of its column and of both neighbours end at
or below 1.04 um, or the pMOS fingers start at or above 2.32 um (Cnt.e).

6.4 Contacts
~~~~~~~~~~~~

Each source or drain region receives one diffusion contact, except the
node inside a series stack. The router chooses the row of a contact among
the rows that its region offers, and the row of each gate contact among
those of its column. Supply contacts are fixed on the contact rows (VSS on
0.84 um, VDD on 2.94 um) and strapped to their rail with 0.16 um of
Metal1. Contacts and gate contacts carry their Metal1 endcaps along y.

The fingers of a folded transistor alternate two nets, and their contacts
are fixed before routing at two heights 0.34 um apart, as in the kit's
sg13g2_inv_4, so that the fingers add columns but no net to the channel
between the bands. The heights are given below. The outer net is the
supply where the transistor has one, and otherwise the net at both ends
of the fingers. Its contacts sit at the outer height, a supply strapped
straight to its rail and a signal joined by a Metal1 strap that touches
the band's outer routing row, where the router reaches it. The contacts of
the inner net sit one contact and M1.b further in, joined by a strap of
their own, and the router reaches that strap through a Metal1 stub from
the next routing row, as wide as a contact's Metal1, on one contact of its
choice. Contacts at these heights carry their endcaps along x.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Band
     - Outer height (um)
     - Inner height (um)
     - Outer strap reached on
     - Stub from
   * - nMOS
     - 0.63
     - 0.97
     - row 0 (0.52 um)
     - row 2 (1.26 um)
   * - pMOS
     - 3.15
     - 2.81
     - row 7 (3.26 um)
     - row 5 (2.52 um)

Both heights fit inside a finger of 0.64 um or more. A transistor with a
narrower finger between its own fingers is left to the router, whose
contacts then stand on the band's contact row as for a single finger. A
region at the end of the fingers that a neighbour shares is left to the
router too where the neighbour's finger is too narrow for its height, or
where a folded neighbour has already fixed it.

6.5 Routing
~~~~~~~~~~~

The router uses Metal1 and Metal2 only, on the lattice, and leaves Metal3
and above free. It routes by negotiated congestion. In each pass every net
is routed again on its cheapest path, each net growing a tree from one
terminal towards whichever remaining terminal is cheapest to reach. A node
that another net holds costs more in each pass, by a factor that rises
1.6 times a pass, and a node still shared after a pass keeps a higher
price for good. Each pass starts one net further down the list. A slice
routes when no node is shared. A placement still sharing more than 30
nodes after 6 passes is given up, and one still sharing any after 40
passes is not routed. At the last pitch of the list every placement runs
100 passes and the price rises 1.12 times a pass. At that rate the width
test sets draw1, srcpl_draw2 and srcpl_largest route, which did not route
in 60 passes with the price rising 1.3 times a pass (tclsh runs of the
generator at commit 1a5cb33). Every slice's build stops after 20000 net
routings in all, over every pitch and order, and the slice is then a
routing failure. The width test sets that route took at most 18000
(srcpl_largest, ``make extremes`` with the last-pitch sequence of Section
6.6).

A lattice step along x costs 1.0 on Metal1 and 1.6 on Metal2, and a step
along y costs 1.2 on Metal1 and 1.0 on Metal2. A via costs 1.0. Metal1 on
a node where another net can place a contact costs more. A via on a
contact or gate contact takes a Metal1 landing of 0.29 x 0.32 um, which
meets M1.d on its own. Which uses of neighbouring nodes conflict is worked
out from the boxes of each use and the spacing rules.

Each pin is a Metal1 box on a lattice node of rows 1 to 6, reaching in x
to the Metal2 track crossing nearest that node, so that it covers the
crossing by 0.145 um on both sides. Pins stand at least 0.3 um inside the
side edges. Slice Metal2 stays between y = 0.375 and 3.405 um, at least
0.105 um inside the top and bottom edges, so that no Metal2 lies over a
rail, where the row flipped about that rail would lay its copy.

The build log gives, for each slice, its width in sites, its transistor
count, the pitch reached, its Metal2 area, the orders scored, the net
routings and the placements that did not route.

6.6 Parts
~~~~~~~~~

A slice can be built from parts placed side by side, such as the two halves
of the full adder. Neighbouring parts stand three pitches apart from gate
to gate, which leaves three empty lattice columns between their outer
contacts, and these form the gap between them. The router keeps each net of
a part within that part. A net used by two neighbouring parts crosses the
gap on a Metal1 row of its own, pin nets first, and each pin is a Metal1
box on the crossing wire over the track crossing nearest the middle of the
gap. The order of the crossing rows is taken from a fixed list of five
orders. At a pitch before the last of the list, each placement is routed
with the first two orders in turn. At the last pitch, the best placement
is routed with the first two orders, then the written order, where it is
not the best placement, with each of the five, then the best placement
with the other three, and then every other placement with each order in
turn. The written order keeps each block of the circuit together, where
the narrower orders of the search crowd the channel between the bands.
The width test sets draw2, review2, draw4 and largest route with it, in
72, 70, 72 and 70 sites at 0.82 um, after their best placements (66 to
68 sites) did not route with the first two orders of crossing rows
(tclsh builds of the sets). draw4 and largest need the fifth order of
crossing rows.

6.7 Area and Spacing Fills
~~~~~~~~~~~~~~~~~~~~~~~~~~

After routing, two vias of one net in neighbouring rows of one column are
joined into one via area, which Magic writes as a legal cut array (V1.b).
Gaps between two shapes of the same net that are narrower than the layer's
spacing are filled, and pieces under the minimum area are grown by a strip
that keeps the spacing to other nets and half the spacing to both sides of
the slice. A gap or piece that cannot be closed makes the lattice nodes
there dearer, and the slice is routed again, at most four times in all.
The rule values that the drawing code uses
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Contact
     - 0.16 um, Activ enclosure 0.07 um
   * - Metal1 width and spacing
     - 0.16 um, 0.18 um
   * - Metal1 minimum area
     - 0.09 um2
   * - Via1
     - 0.20 um, Metal1 and Metal2 endcap 0.045 um
   * - Metal2 width and spacing
     - 0.20 um, 0.21 um
   * - Metal2 minimum area
     - 0.144 um2

6.8 Refusals and Routing Failures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The build places every candidate order at every pitch before it routes
any. A slice whose best placement at the first pitch of the list is wider
than 72 sites is refused there, before any routing, with a message that
gives its sites, its width and the dict key whose transistors take the
most columns, for example ``slice would be 74 sites (35.52 um), over the
72 sites between two taps; reduce w_andor``. Nothing is drawn. A slice
that places within 72 sites and is not routed at any pitch of the list,
or within its net routings, is a routing failure, reported as ``not
routed`` with the last reason of the router, and never as a refusal. A
slice whose every order puts wide fingers beside a split column stops
before routing with the message that the fingers are too wide for the pad
rows.

6.9 Widest Widths
~~~~~~~~~~~~~~~~~

Validation accepts widths up to four fingers, but a slice must fit 72
sites and route, so the widest widths differ by slice type. Each adder
type's widths are searched by ``tests/cases/extremes/widest.tcl``, which
raises all six widths of the library dict together in steps of 0.005 um.
Both types were searched again for the last-pitch sequence of Section
6.6, under which the old cliffs (step 93 of both) route. The SR-CPL
adder was searched with the generator of commit 705e822, whose written
order took only the first order of crossing rows within 12000 net
routings, and its widest set and cliff were drawn again by ``make
extremes`` and ``make refusals`` with the generator that gives the
written order all five within 20000. The DPL adder was searched with the
latter. The search first finds by placement
alone the first step that the build refuses, then bisects between the
library dict, which draws, and that step. The results are given below.
Bisection assumes that no step past one that fails draws again, which the
search does not check.

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 22 22

   * - Slice type
     - Step
     - w_xor and w_andor {n p} (um)
     - w_mux {n p} (um)
     - Result
   * - DPL adder
     - 108
     - {0.960 1.140}
     - {1.040 1.240}
     - widest drawn, 60 sites at 0.82 um
   * - DPL adder
     - 109
     - {0.970 1.145}
     - {1.050 1.245}
     - routing cliff, over 72 sites at 0.82 um and not routed at 0.71 um
   * - DPL adder
     - 388
     - {2.360 2.540}
     - {2.440 2.640}
     - refused, 74 sites at 0.51 um
   * - SR-CPL adder
     - 108
     - {0.960 1.140}
     - {1.040 1.240}
     - widest drawn, 55 sites at 0.82 um
   * - SR-CPL adder
     - 109
     - {0.970 1.145}
     - {1.050 1.245}
     - routing cliff, over 72 sites at 0.82 um and not routed at 0.71 um
   * - SR-CPL adder
     - 388
     - {2.360 2.540}
     - {2.440 2.640}
     - refused, 78 sites at 0.51 um

Every row is a case of CI. The widest sets are width test sets, drawn and
checked like every other, the cliffs must fail as routing failures, and
the refused steps must be refused before routing (``make refusals``). The
steps between a cliff and the refused step place within 72 sites at the
first pitch. Both searches tried steps 121, 145 and 194 of them, and none
of these routed. The mirror adder and the latch have no width keys, and their widest dicts are
those of drive 4: 37 sites at 0.82 um and 18 sites at 0.51 um.
