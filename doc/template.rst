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

An nMOS channel starts at the bottom of its band and a pMOS channel ends at
the top of its band, as the NFET and PFET gates of the kit's cells do. A
transistor wider than one finger is drawn as equal fingers, and the
schematic carries the total width of the parallel fingers.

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
alternating. Columns are placed from left to right with the spacings below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - First gate centre
     - x = 0.67 um (Activ margin plus 0.56 um)
   * - Gate centre to end of its Activ
     - 0.56 um
   * - Gate pitch where two transistors share a contact
     - 0.82 um
   * - Gate pitch across a diffusion break
     - 1.64 um (Act.b needs 1.33 um)
   * - Poly below the nMOS band and above the pMOS band
     - 0.18 um (to y = 0.30 and 3.48 um)
   * - Slice width
     - last Activ end plus 0.11 um, rounded up to whole sites

Two neighbouring gates share a contact when the diffusion nets that face
each other agree on both the nMOS and the pMOS side. Otherwise a diffusion
break separates them.

A column can also hold an nMOS and a pMOS on different gate nets (a split
gate), such as a pass transistor with a restoring pMOS above it. Its poly
is cut between the bands, and each gate takes its contact on the outer pad
row next to its own band (y = 1.29 um for the nMOS, 2.06 um for the pMOS).
Both transistors must fit in one finger within the limits of those rows
(Section 6.2), and the generator refuses a split column that does not.

6.2 Routing Lattice
~~~~~~~~~~~~~~~~~~~

Contacts and wires lie on a routing lattice of 0.41 um in x and 0.385 um in
y. Its first column is at x = 0.26 um and its last stands at least 0.26 um
inside the right side, and gate centres and contact centres fall on
lattice columns. Its eight rows start at y = 0.52 um and are used as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Row
     - y (um)
     - Use
   * - 0
     - 0.52
     - nMOS contacts, VSS contacts
   * - 1
     - 0.905
     - nMOS contacts
   * - 2
     - 1.29
     - nMOS contacts, gate contacts where the nMOS finger is at most
       0.59 um
   * - 3
     - 1.675
     - gate contacts, always available
   * - 4
     - 2.06
     - routing, gate contacts where the pMOS finger is at most 1.02 um
   * - 5
     - 2.445
     - pMOS contacts
   * - 6
     - 2.83
     - pMOS contacts
   * - 7
     - 3.215
     - pMOS contacts, VDD contacts

The finger limits on rows 2 and 4 keep the gate contact clear of the Activ
beside it (Cnt.e).

6.3 Contacts
~~~~~~~~~~~~

Each source or drain region receives one diffusion contact, except a node
that no other terminal of the slice shares, such as the node between two
gates of a series stack. Its diffusion alone joins it, and a contact would
only take rows that other nets need. The router chooses the row of a
contact among the three rows of the band, and a dogbone of Activ,
0.30 um wide, reaches from the channel to the contact. Supply contacts are
fixed on the outer rows (VSS on 0.52 um, VDD on 3.215 um) and strapped to
their rail with 0.16 um of Metal1. The router also chooses the row of each
gate contact among the rows that its column offers (Section 6.2).

6.4 Routing
~~~~~~~~~~~

The router uses Metal1 and Metal2 only, on the lattice, and leaves Metal3 and
above free. It works by rip-up and reroute with negotiated congestion. Nets
with the most terminals are routed first. Each net grows a tree from one
terminal towards whichever remaining terminal is cheapest to reach. A net
may take a node that conflicts with another net, but that net is then torn
up and queued again, and the node costs more on each later pass until no
conflict remains. The build stops with an error naming the nets still in
conflict after 80 reroutes per net on average.

A lattice step along x costs 1.0 on Metal1 and 1.6 on Metal2, and a step
along y costs 1.2 on Metal1 and 1.0 on Metal2, which makes Metal1 run mostly
horizontal and Metal2 mostly vertical. A via costs 1.0. Metal1 on a node
where another net can place a contact costs more, to avoid shutting that
contact out of its rows, and no via lands on a terminal.

Each pin is a Metal1 via landing (0.29 x 0.21 um) on a lattice node of rows
1 to 6 that lies within 0.05 um in x and 0.04 um in y of a Metal2 track
crossing and at least 0.3 um inside the side edges.

6.5 Parts
~~~~~~~~~

A slice can be built from parts placed side by side, such as the two halves
of the full adder. Neighbouring parts stand 2.46 um apart from gate to
gate, which leaves three empty lattice columns between their outer
contacts, and these form the gap between them. The router keeps each net of
a part within that part. A net used by two neighbouring parts crosses the
gap on a Metal1 row of its own. Pin nets take the rows 1.29, 1.675 and
2.06 um first, which lie within 0.04 um of a Metal1 track, and each pin is
a Metal1 box on the crossing wire over the track crossing nearest the middle
of the gap, large enough for a via. A pin box reaches up to 0.145 um past
its row towards the track, which is too near a join of another net on the
neighbouring row (M1.b), so such an assignment is refused. The order of the
crossing rows is taken from a fixed list of orders, the next being tried
when the router does not finish or a pin comes too near a join, because a
crowded slice can route with one order and not with another. At most eight
nets can cross one gap.

6.6 Area and Spacing Fills
~~~~~~~~~~~~~~~~~~~~~~~~~~

A piece of Metal1 under the minimum area that cannot grow makes its lattice
nodes dearer, and the slice is routed again, up to five more times. After
routing, two vias of one net in neighbouring rows of one column are joined
into one via area, which Magic writes as a legal cut array (V1.b). Gaps
between two shapes of the same net that are narrower than the layer's
spacing are filled, and pieces under the minimum area are grown by a strip
that keeps the spacing to other nets and half the spacing to both sides of
the slice. A piece that cannot be grown
stops the build with an error. The rule values that the drawing code uses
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
