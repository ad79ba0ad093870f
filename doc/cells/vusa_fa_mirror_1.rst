Static Mirror Full Adder (vusa_fa_mirror_1)
============================================

vusa_fa_mirror_1 is a one-bit full adder slice built as the conventional
static 28-transistor mirror adder, with buffered outputs of drive 1. It is
the reference adder of the library, against which the alternative-structure
adders are compared. The slice contains 28 sg13_lv transistors and is drawn
on the Vusa slice template at the kit's gate pitch of 0.51 um, 18 sites
(8.64 um) wide.

1. Pins
-------

The slice has single-rail pins only. They are listed below with the Metal2
track crossing that each signal pin covers in the generated LEF.

.. list-table::
   :header-rows: 1
   :widths: 10 15 40 35

   * - Pin
     - Direction
     - Description
     - Track crossing x, y (um)
   * - A
     - input
     - operand
     - 0.96, 1.26
   * - B
     - input
     - operand
     - 6.72, 1.26
   * - CI
     - input
     - carry input
     - 6.24, 2.10
   * - S
     - output
     - sum
     - 8.16, 0.84
   * - CO
     - output
     - carry output
     - 0.48, 2.52
   * - VDD
     - power
     - Metal1 rail, y = 3.56 to 4.00 um
     -
   * - VSS
     - ground
     - Metal1 rail, y = -0.22 to 0.22 um
     -

The track crossings are those of the committed LEF, built by ``make views``
at commit 2b7185f.

2. Function
-----------

The outputs are the sum and carry of the three inputs, as given below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Output
     - Function
   * - S
     - A xor B xor CI
   * - CO
     - majority of A, B and CI, AB + CI(A + B)

The internal nodes carry the functions below. The names are those of the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Node
     - Function or place
     - Stage
   * - CON
     - not CO
     - carry
   * - SN
     - not S
     - sum
   * - N1, P1
     - between the series A and B devices
     - carry
   * - N2, P2
     - common node of the parallel A and B devices
     - carry
   * - N3, N4, P3, P4
     - inside the three-high A-B-CI stack
     - sum
   * - N5, P5
     - common node of the parallel A, B and CI devices
     - sum

3. Circuit
----------

3.1 Structure
~~~~~~~~~~~~~

The adder has two complex gates and two output inverters. The carry stage
drives ``CON = not (AB + CI(A + B))``. The sum stage takes CON as a fourth
input and drives ``SN = not (ABCI + CON(A + B + CI))``, which is low
exactly when the sum is high. The static inverters then drive
``CO = not CON`` and ``S = not SN``.

Both functions are self-dual, so each pull-up network has the same
topology as its pull-down network, with pMOS in place of nMOS and VDD in
place of VSS. This is the mirror of the adder's name. Each stage is made of
the branches below.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Stage
     - Branch
     - Devices (nMOS, pMOS)
   * - Carry
     - A and B in series
     - XM1 to XM4
   * - Carry
     - CI in series with A parallel to B
     - XM5 to XM10
   * - Sum
     - A, B and CI in series
     - XM11 to XM16
   * - Sum
     - CON in series with A, B and CI in parallel
     - XM17 to XM24

In both stages the CI device is placed next to the output node, so that a
late carry input switches the gate with its inner nodes already charged.

3.2 Transistor Widths
~~~~~~~~~~~~~~~~~~~~~

The mirror adder has no XOR, AND/OR or multiplexer block, so its dict
carries no width keys, and a dict that gives one is refused. The widths
are fixed in the layout and schematic generators and are listed below.
Every transistor has a length of 0.13 um and fits in one finger.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Devices
     - nMOS W (um)
     - pMOS W (um)
   * - Carry stage, stacks of two
     - 0.56
     - 0.84
   * - Sum stage, CON branch, stacks of two
     - 0.56
     - 0.84
   * - Sum stage, A-B-CI branch, stacks of three
     - 0.58
     - 1.00
   * - Output inverters, times the drive
     - 0.74
     - 1.12

A stack of two at 0.56/0.84 um drives about as strongly as an inverter of
0.28/0.42 um, and in the stacks of two the pMOS are 1.5 times the nMOS, as
in the kit's inverters. The three-high branch conducts only for the input
vectors 000 and 111 and is not on the path from CI through CON to S, so it
is kept at 0.58/1.00 um. The fingers of the stacks of two end at y = 1.04 um
(nMOS) and start at 2.46 um (pMOS), so a gate among them may take its
contact on the rows beside the pad row (Slice Template, Section 6.3). The
fingers of the three-high branch and of the output inverters reach past
those rows, and the gates among and beside them take their contacts on the
pad row only.

The total transistor width is 21.06 um (8.26 um nMOS and 12.80 um pMOS).

3.3 Check at the Slow Corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic was simulated with all eight input vectors at the slow corner
(mos_ss, 1.08 V, 125 C), each vector held for 1 ns, with input edges of
50 ps and 5 fF on each output. S and CO are correct for every vector, and
every output settles within 10 uV of its rail. This is the result of
``ngspice -b ../../../tests/cases/benches/fa_mirror_vectors.spice``, run on
2026-12-20 in build/h/sim with the kit's .spiceinit, on the schematic
written by the build. The same bench run on the committed schematic at
commit 91318e4 gives the same result. The delays of the slice are the
characterised ones of Section 6.

4. Devices
----------

The table below lists the 28 transistors in schematic order. Each nMOS is
an sg13_lv_nmos with its body on VSS and each pMOS is an sg13_lv_pmos with
its body on VDD, all with L = 0.13 um and one finger.

====== ==== ===== ===== ====== ====== ==============================
Device Type Drain Gate  Source W (um) Role
====== ==== ===== ===== ====== ====== ==============================
XM1    nMOS CON   B     N1     0.56   Carry, series A and B
XM2    pMOS CON   B     P1     0.84   Carry, series A and B
XM3    nMOS N1    A     VSS    0.56   Carry, series A and B
XM4    pMOS P1    A     VDD    0.84   Carry, series A and B
XM5    nMOS CON   CI    N2     0.56   Carry, CI branch
XM6    pMOS CON   CI    P2     0.84   Carry, CI branch
XM7    nMOS N2    A     VSS    0.56   Carry, CI branch
XM8    pMOS P2    A     VDD    0.84   Carry, CI branch
XM9    nMOS N2    B     VSS    0.56   Carry, CI branch
XM10   pMOS P2    B     VDD    0.84   Carry, CI branch
XM11   nMOS SN    CI    N4     0.58   Sum, series A, B and CI
XM12   pMOS SN    CI    P4     1.00   Sum, series A, B and CI
XM13   nMOS N4    B     N3     0.58   Sum, series A, B and CI
XM14   pMOS P4    B     P3     1.00   Sum, series A, B and CI
XM15   nMOS N3    A     VSS    0.58   Sum, series A, B and CI
XM16   pMOS P3    A     VDD    1.00   Sum, series A, B and CI
XM17   nMOS SN    CON   N5     0.56   Sum, CON branch
XM18   pMOS SN    CON   P5     0.84   Sum, CON branch
XM19   nMOS N5    A     VSS    0.56   Sum, CON branch
XM20   pMOS P5    A     VDD    0.84   Sum, CON branch
XM21   nMOS N5    B     VSS    0.56   Sum, CON branch
XM22   pMOS P5    B     VDD    0.84   Sum, CON branch
XM23   nMOS N5    CI    VSS    0.56   Sum, CON branch
XM24   pMOS P5    CI    VDD    0.84   Sum, CON branch
XM25   nMOS S     SN    VSS    0.74   Sum output inverter
XM26   pMOS S     SN    VDD    1.12   Sum output inverter
XM27   nMOS CO    CON   VSS    0.74   Carry output inverter
XM28   pMOS CO    CON   VDD    1.12   Carry output inverter
====== ==== ===== ===== ====== ====== ==============================

5. Layout
---------

5.1 Floorplan
~~~~~~~~~~~~~

The slice is drawn as one part of 14 columns at a gate pitch of 0.51 um, in
the order that the order search scores best (Slice Template, Section 6.2).
The pull-up follows the same gate order as the pull-down, so every column
holds one nMOS and one pMOS on one gate net. The columns are listed below
with the diffusion nets on either side of each gate.

====== =========== ===== ================ ================ ==========
Column Gate x (um) Gate  nMOS left, right pMOS left, right Devices
====== =========== ===== ================ ================ ==========
1      0.515       CON   CO, VSS          CO, VDD          XM27, XM28
2      1.025       A     VSS, N2          VDD, P2          XM7, XM8
3      1.535       B     N2, VSS          P2, VDD          XM9, XM10
4      2.555       CI    N2, CON          P2, CON          XM5, XM6
5      3.065       B     CON, N1          CON, P1          XM1, XM2
6      3.575       A     N1, VSS          P1, VDD          XM3, XM4
7      4.085       A     VSS, N5          VDD, P5          XM19, XM20
8      4.595       B     N5, VSS          P5, VDD          XM21, XM22
9      5.105       CI    VSS, N5          VDD, P5          XM23, XM24
10     5.615       CON   N5, SN           P5, SN           XM17, XM18
11     6.125       CI    SN, N4           SN, P4           XM11, XM12
12     6.635       B     N4, N3           P4, P3           XM13, XM14
13     7.145       A     N3, VSS          P3, VDD          XM15, XM16
14     7.655       SN    VSS, S           VDD, S           XM25, XM26
====== =========== ===== ================ ================ ==========

The CO inverter and the parallel A and B devices of the carry stage form a
short trail on the left, from CO to VSS. After a diffusion break, a second
trail runs from N2 through the rest of the carry stage, the sum stage and
the S inverter to S. Neighbouring columns share their diffusion in twelve
places and stand one pitch apart there. The single diffusion break lies
between columns 3 and 4, where VSS meets N2, and holds their gates 1.02 um
apart. Because the pull-down
has four nodes of odd degree (N2, VSS, CO and S), no single trail covers
it, and one break is the least possible.

5.2 Contacts and Routing
~~~~~~~~~~~~~~~~~~~~~~~~

The shared diffusion of N1 and P1 (columns 5 and 6), N4 and P4 (columns 11
and 12) and N3 and P3 (columns 12 and 13) joins two gates of a series stack
and nothing else, so it carries no contact. Every other diffusion region is
contacted. The A gates of columns 6 and 7 are joined by one poly bar and
take one gate contact. The supply contacts are strapped to the rails, and
the signal nets are routed on Metal1 and Metal2. The build drew 5.501 um2
of Metal2 (build log of ``make views`` at commit 2b7185f).

5.3 Area
~~~~~~~~

The slice is compared below with the buffered DPL adder of the library and
with an adder built from shipped gates of the kit (two sg13g2_xor2_1, one
sg13g2_a22oi_1 and one sg13g2_inv_1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 15 25

   * - Adder
     - Width (um)
     - Sites
     - Area (um2)
   * - vusa_fa_mirror_1
     - 8.64
     - 18
     - 32.66
   * - vusa_fa_dpl_1
     - 23.04
     - 48
     - 87.09
   * - Shipped gates
     - 12.00
     - 25
     - 45.36

The areas of the slices are the cell areas of the committed Liberty
at the typical corner, which each cell's datasheet gives in
its Section 3. The shipped-gate area is the sum of the kit cells' LEF
sizes. The mirror adder is 0.72 times the area of the shipped-gate adder.
At the kit's gate pitch of 0.51 um it meets its area goal of 20 sites
(36.29 um2) with two sites to spare, and its goal row
vusa:goals:vusa_fa_mirror_1.area_um2 is no longer pending.

6. Timing and Power
-------------------

Timing, capacitance, leakage and internal energy at both corners are in
the library's Liberty files, and a one-page summary at a stated operating
point is in the datasheet of vusa_fa_mirror_1. The bench figures of the study follow
in a later build stage (Vusa Architecture, Section 11).
