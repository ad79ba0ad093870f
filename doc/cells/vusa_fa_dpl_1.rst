Buffered DPL Full Adder (vusa_fa_dpl_1)
=======================================

vusa_fa_dpl_1 is a one-bit full adder slice with buffered outputs of drive 1.
It follows the alternative logic structure of New High-Performance Full
Adders Using an Alternative Logic Structure, Section 3, with its XOR and
XNOR in double pass-transistor logic (DPL) as in Section 4 of that paper.
The slice contains 40 sg13_lv transistors and is drawn on the Vusa slice
template at a gate pitch of 0.82 um, 48 sites (23.04 um) wide.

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
     - 11.04, 1.26
   * - B
     - input
     - operand
     - 11.04, 2.10
   * - CI
     - input
     - carry input
     - 11.04, 1.68
   * - S
     - output
     - sum
     - 0.48, 1.26
   * - CO
     - output
     - carry output
     - 22.08, 1.26
   * - VDD
     - power
     - Metal1 rail, y = 3.56 to 4.00 um
     -
   * - VSS
     - ground
     - Metal1 rail, y = -0.22 to 0.22 um
     -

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

The internal nodes of the circuit carry the functions below. The names are
those of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Node
     - Function
     - Half
   * - A_N, B_N, CI_N
     - not A, not B, not CI
     - sum
   * - A_N2, B_N2, CI_N2
     - not A, not B, not CI
     - carry
   * - X
     - A xor B
     - sum
   * - XN
     - A xnor B
     - sum
   * - SN
     - X when CI = 1, XN when CI = 0 (not S)
     - sum
   * - ND
     - A nand B
     - carry
   * - NR
     - A nor B
     - carry
   * - CON
     - NR when CI = 1, ND when CI = 0 (not CO)
     - carry

3. Circuit
----------

3.1 Structure
~~~~~~~~~~~~~

The sum equals A xor B when CI is low and A xnor B when CI is high, and the
carry equals A and B when CI is low and A or B when CI is high. In the
paper's structure the carry input therefore selects, through one
multiplexer, between XOR and XNOR of A and B for the sum, and through a
second multiplexer between AND and OR of A and B for the carry. No
internally generated signal drives a select input, and CI reaches only
transistor gates.

With output buffers, as the paper proposes in Section 3, the multiplexers
take XNOR and XOR in place of XOR and XNOR, and NAND and NOR in place of AND
and OR, and each multiplexer drives an output inverter. This gives

* ``SN = CI ? X : XN`` and ``S = not SN``, and
* ``CON = CI ? NR : ND`` and ``CO = not CON``.

The slice is built as two halves. The sum half holds the XOR/XNOR block, the
sum multiplexer and the S inverter, and the carry half holds the NAND/NOR
block, the carry multiplexer and the CO inverter. Each half makes its own
complements of the inputs, so only A, B and CI run across the slice.

The figures of the paper's circuits are missing from the copy the project
holds, so the circuit follows the text of the paper, Sections 3 and 4.

3.2 Input Complements
~~~~~~~~~~~~~~~~~~~~~

Six static inverters make the complements. The sum half has A_N, B_N and
CI_N (XM1 to XM6), and the carry half has A_N2, B_N2 and CI_N2 (XM19 to
XM24).

3.3 XOR and XNOR in DPL
~~~~~~~~~~~~~~~~~~~~~~~

Each of X and XN is driven by two branch pairs. A pair is one nMOS and one
pMOS that pass different signals under different gate signals. The four
pairs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 16 24

   * - Output
     - nMOS gate
     - nMOS source
     - pMOS gate
     - pMOS source
     - Devices
   * - X
     - A_N
     - B
     - B
     - A
     - XM7, XM8
   * - X
     - A
     - B_N
     - B_N
     - A_N
     - XM9, XM10
   * - XN
     - B
     - A
     - A
     - B_N
     - XM11, XM12
   * - XN
     - B_N
     - A_N
     - A_N
     - B
     - XM13, XM14

For each input combination, one nMOS and one pMOS of each output conduct. One
of the two passes its level without a threshold loss (an nMOS passing a low
or a pMOS passing a high), which gives X and XN a full swing.

3.4 NAND and NOR
~~~~~~~~~~~~~~~~

The NAND/NOR block is built from pass transistors whose sources are the
carry-half complements A_N2 and B_N2. The block has no connection to VDD or
VSS, like the powerless and groundless configuration of the paper,
Section 4. Its four pairs share the gate signal within a pair, as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 16 24

   * - Output
     - nMOS gate
     - nMOS source
     - pMOS gate
     - pMOS source
     - Devices
   * - ND
     - A
     - B_N2
     - A
     - A_N2
     - XM25, XM26
   * - ND
     - B
     - A_N2
     - B
     - B_N2
     - XM27, XM28
   * - NR
     - A
     - A_N2
     - A
     - B_N2
     - XM29, XM30
   * - NR
     - B
     - B_N2
     - B
     - A_N2
     - XM31, XM32

As in the XOR/XNOR block, each output level reaches ND and NR through at
least one device without a threshold loss.

3.5 Multiplexers and Output Inverters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both multiplexers are built from transmission gates, an nMOS and a pMOS in
parallel with complementary gate signals. Each takes the complement of CI
made in its half. Their inputs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 20 26 26

   * - Multiplexer
     - Output
     - Complement
     - Input for CI high
     - Input for CI low
   * - Sum
     - SN
     - CI_N
     - X (XM15, XM16)
     - XN (XM17, XM18)
   * - Carry
     - CON
     - CI_N2
     - NR (XM33, XM34)
     - ND (XM35, XM36)

The static inverters XM37 and XM38 drive S from SN, and XM39 and XM40 drive
CO from CON.

3.6 Transistor Widths
~~~~~~~~~~~~~~~~~~~~~

The widths of the dict file and of the schematic writer are listed below.
All transistors have a length of 0.13 um and fit in one finger.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Block
     - Set by
     - nMOS W (um)
     - pMOS W (um)
   * - XOR/XNOR
     - dict key w_xor
     - 0.42
     - 0.60
   * - NAND/NOR
     - dict key w_andor
     - 0.42
     - 0.60
   * - Multiplexers
     - dict key w_mux
     - 0.50
     - 0.70
   * - Input complement inverters
     - schematic writer
     - 0.50
     - 0.74
   * - Output inverters
     - schematic writer, times the drive
     - 0.74
     - 1.12

The total transistor width is 24.12 um (9.84 um nMOS and 14.28 um pMOS).

4. Devices
----------

The table below lists the 40 transistors in schematic order. Each
nMOS is an sg13_lv_nmos with its body on VSS and each pMOS is an
sg13_lv_pmos with its body on VDD, all with L = 0.13 um and one finger.

====== ==== ===== ===== ====== ====== ============================
Device Type Drain Gate  Source W (um) Block
====== ==== ===== ===== ====== ====== ============================
XM1    nMOS A_N   A     VSS    0.50   Sum-half input complements
XM2    pMOS A_N   A     VDD    0.74   Sum-half input complements
XM3    nMOS B_N   B     VSS    0.50   Sum-half input complements
XM4    pMOS B_N   B     VDD    0.74   Sum-half input complements
XM5    nMOS CI_N  CI    VSS    0.50   Sum-half input complements
XM6    pMOS CI_N  CI    VDD    0.74   Sum-half input complements
XM7    nMOS X     A_N   B      0.42   XOR/XNOR (DPL)
XM8    pMOS X     B     A      0.60   XOR/XNOR (DPL)
XM9    nMOS X     A     B_N    0.42   XOR/XNOR (DPL)
XM10   pMOS X     B_N   A_N    0.60   XOR/XNOR (DPL)
XM11   nMOS XN    B     A      0.42   XOR/XNOR (DPL)
XM12   pMOS XN    A     B_N    0.60   XOR/XNOR (DPL)
XM13   nMOS XN    B_N   A_N    0.42   XOR/XNOR (DPL)
XM14   pMOS XN    A_N   B      0.60   XOR/XNOR (DPL)
XM15   nMOS SN    CI    X      0.50   Sum multiplexer
XM16   pMOS SN    CI_N  X      0.70   Sum multiplexer
XM17   nMOS SN    CI_N  XN     0.50   Sum multiplexer
XM18   pMOS SN    CI    XN     0.70   Sum multiplexer
XM19   nMOS A_N2  A     VSS    0.50   Carry-half input complements
XM20   pMOS A_N2  A     VDD    0.74   Carry-half input complements
XM21   nMOS B_N2  B     VSS    0.50   Carry-half input complements
XM22   pMOS B_N2  B     VDD    0.74   Carry-half input complements
XM23   nMOS CI_N2 CI    VSS    0.50   Carry-half input complements
XM24   pMOS CI_N2 CI    VDD    0.74   Carry-half input complements
XM25   nMOS ND    A     B_N2   0.42   NAND/NOR
XM26   pMOS ND    A     A_N2   0.60   NAND/NOR
XM27   nMOS ND    B     A_N2   0.42   NAND/NOR
XM28   pMOS ND    B     B_N2   0.60   NAND/NOR
XM29   nMOS NR    A     A_N2   0.42   NAND/NOR
XM30   pMOS NR    A     B_N2   0.60   NAND/NOR
XM31   nMOS NR    B     B_N2   0.42   NAND/NOR
XM32   pMOS NR    B     A_N2   0.60   NAND/NOR
XM33   nMOS CON   CI    NR     0.50   Carry multiplexer
XM34   pMOS CON   CI_N2 NR     0.70   Carry multiplexer
XM35   nMOS CON   CI_N2 ND     0.50   Carry multiplexer
XM36   pMOS CON   CI    ND     0.70   Carry multiplexer
XM37   nMOS S     SN    VSS    0.74   Sum output inverter
XM38   pMOS S     SN    VDD    1.12   Sum output inverter
XM39   nMOS CO    CON   VSS    0.74   Carry output inverter
XM40   pMOS CO    CON   VDD    1.12   Carry output inverter
====== ==== ===== ===== ====== ====== ============================

5. Layout
---------

5.1 Floorplan
~~~~~~~~~~~~~

The slice is drawn as two parts at a gate pitch of 0.82 um, the last of
the list (Slice Template, Section 6.1), in the order that the order search
scores best (Slice Template, Section 6.2). The sum half holds columns 1 to
10 on the left and the carry half holds columns 11 to 20 on the right, one
column group each. No transistor needs a second finger, and each group is
a single column. The columns are listed below with the diffusion nets on
either side of each gate.

====== =========== ===== ================ ================ ==========
Column Gate x (um) Gate  nMOS left, right pMOS left, right Devices
====== =========== ===== ================ ================ ==========
1      0.67        SN    S, VSS           S, VDD           XM37, XM38
2      1.49        CI    VSS, CI_N        VDD, CI_N        XM5, XM6
3      3.13        CI    X, SN            XN, SN           XM15, XM18
4      3.95        CI_N  SN, XN           SN, X            XM17, XM16
5      4.77        B_N   XN, A_N          X, A_N           XM13, XM10
6      5.59        A     A_N, VSS         A_N, VDD         XM1, XM2
7      6.41        B     VSS, B_N         VDD, B_N         XM3, XM4
8      7.23        A     B_N, X           B_N, XN          XM9, XM12
9      8.05        A_N   X, B             XN, B            XM7, XM14
10     9.69        B     XN, A            X, A             XM11, XM8
11     12.15       B     B_N2, VSS        B_N2, VDD        XM21, XM22
12     12.97       A     VSS, A_N2        VDD, A_N2        XM19, XM20
13     14.61       A     B_N2, ND         A_N2, ND         XM25, XM26
14     15.43       B     ND, A_N2         ND, B_N2         XM27, XM28
15     16.25       A     A_N2, NR         B_N2, NR         XM29, XM30
16     17.07       B     NR, B_N2         NR, A_N2         XM31, XM32
17     18.71       CI_N2 ND, CON          NR, CON          XM35, XM34
18     19.53       CI    CON, NR          CON, ND          XM33, XM36
19     21.17       CI    CI_N2, VSS       CI_N2, VDD       XM23, XM24
20     21.99       CON   VSS, CO          VDD, CO          XM39, XM40
====== =========== ===== ================ ================ ==========

Neighbouring columns share a contact in thirteen places and stand one
pitch apart there. In the five other places a diffusion break in at least
one band holds them two pitches (1.64 um) apart. The CI gates of columns 2
and 3 and of columns 18 and 19, and the A gates of columns 12 and 13, each
share one poly bar and one gate contact. The supply contacts of the
inverters are strapped to the rails, and all other nets are routed on
Metal1 and Metal2. The build drew 15.188 um2 of Metal2 (build log of
``make views`` at commit a3fd803).

5.2 Gap and Crossing Nets
~~~~~~~~~~~~~~~~~~~~~~~~~

The gap between the halves is formed by the lattice columns at x = 10.51,
10.92 and 11.33 um, and the gates on either side of it stand three pitches
(2.46 um) apart. The halves share three nets, and each crosses the gap on a
lattice row of its own, which lies on a Metal1 track. Each pin is a Metal1
box on its crossing wire that covers the track crossing on the Metal2
track at x = 11.04 um with room for a via, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Net
     - Crossing row and pin track crossing y (um)
   * - A
     - 1.26
   * - B
     - 2.10
   * - CI
     - 1.68

The S pin lies in the sum half near the left edge, and the CO pin lies in
the carry half near the right edge.

5.3 Area
~~~~~~~~

The slice is compared below with an adder built from shipped gates of the
kit (two sg13g2_xor2_1, one sg13g2_a22oi_1 and one sg13g2_inv_1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 15 25

   * - Adder
     - Width (um)
     - Sites
     - Area (um2)
   * - vusa_fa_dpl_1
     - 23.04
     - 48
     - 87.09
   * - Shipped gates
     - 12.00
     - 25
     - 45.36

The area of vusa_fa_dpl_1 is its cell area in the committed Liberty
at the typical corner, which its datasheet gives in Section 3.
The shipped-gate area is the sum of the kit cells' LEF sizes.

The slice is 1.9 times the area of the shipped-gate adder and misses its
area goal of 28 sites (50.81 um2), which stands as the pending row
vusa:goals:vusa_fa_dpl_1.area_um2. It is drawn at 0.82 um, the last pitch
of the list, because its best placements of 30, 36 and 42 sites at 0.51,
0.61 and 0.71 um did not route (``make views`` at commit a3fd803).

The widest widths that the generator draws when all six widths of the
dict rise together are w_xor and w_andor {0.880 1.060} um and w_mux
{0.960 1.160} um, 48 sites at 0.82 um. One grid step wider the slice is
not routed within its net routings, and it is refused for its width only
at w_xor and w_andor {2.360 2.540} um, where it would be 74 sites at
0.51 um (Slice Template, Section 6.9).

6. Timing and Power
-------------------

Timing, capacitance, leakage and internal energy at both corners are in
the library's Liberty files, and a one-page summary at a stated operating
point is in the datasheet of vusa_fa_dpl_1. The bench figures of the study follow
in a later build stage (Vusa Architecture, Section 11).
