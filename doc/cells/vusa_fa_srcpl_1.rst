Buffered SR-CPL Full Adder (vusa_fa_srcpl_1)
============================================

vusa_fa_srcpl_1 is a one-bit full adder slice with buffered outputs of drive
1. It has the alternative logic structure of New High-Performance Full
Adders Using an Alternative Logic Structure, Section 3, like
vusa_fa_dpl_1, but its XOR and XNOR are built in swing-restored
complementary pass-transistor logic (SR-CPL). The slice contains 34 sg13_lv
transistors and is drawn on the Vusa slice template at a gate pitch of
0.82 um, 43 sites (20.64 um) wide.

1. Pins
-------

The slice has the pins of vusa_fa_dpl_1, listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Pin
     - Direction
     - Description
   * - A, B
     - input
     - operands
   * - CI
     - input
     - carry input
   * - S
     - output
     - sum, A xor B xor CI
   * - CO
     - output
     - carry output, AB + CI(A + B)
   * - VDD, VSS
     - power, ground
     - Metal1 rails of the template

2. Circuit
----------

2.1 Structure
~~~~~~~~~~~~~

The sum multiplexer, the NAND/NOR block, the carry multiplexer and the
output inverters are those of vusa_fa_dpl_1, and the layout generator
builds them from the same column lists. Only the XOR/XNOR block differs.
The internal nodes keep their names, so ``SN = CI ? X : XN``,
``CON = CI ? NR : ND``, ``S = not SN`` and ``CO = not CON``.

The halves share the complements A_N and B_N, which the sum half makes.
The carry half makes its own CI_N2. A slice with a single CI_N for both
halves did not route with the stage 1 router (run of the generator in
tclsh on 2026-12-20), so the adder has 34 transistors where one shared set
would give 32. The kit-pitch generator has not been run on that netlist.

2.2 XOR and XNOR in SR-CPL
~~~~~~~~~~~~~~~~~~~~~~~~~~

Four nMOS pass transistors select between A and A_N under B and B_N. An
nMOS passes a high level only up to about one threshold below VDD, so a
cross-coupled pair of pMOS pulls the higher of X and XN to VDD and keeps
the other off. The devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 16 20

   * - Output
     - Type
     - Gate
     - Source
     - Device
   * - X
     - nMOS
     - B
     - A_N
     - XM9
   * - X
     - nMOS
     - B_N
     - A
     - XM10
   * - XN
     - nMOS
     - B
     - A
     - XM11
   * - XN
     - nMOS
     - B_N
     - A_N
     - XM12
   * - X
     - pMOS
     - XN
     - VDD
     - XM13
   * - XN
     - pMOS
     - X
     - VDD
     - XM14

2.3 Transistor Widths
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
   * - XOR/XNOR passes and restoring pair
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

The total transistor width is 20.44 um (8.84 um nMOS and 11.60 um pMOS).
A plain ngspice run of the schematic at the slow corner (ss, 1.08 V,
125 C, 5 fF on each output, 2 ns a vector, 2026-12-20) gave every one of
the eight input vectors the right S and CO at full swing.

3. Devices
----------

The table below lists the 34 transistors in schematic order. Each nMOS is
an sg13_lv_nmos with its body on VSS and each pMOS is an sg13_lv_pmos with
its body on VDD, all with L = 0.13 um and one finger.

====== ==== ===== ===== ====== ====== ============================
Device Type Drain Gate  Source W (um) Block
====== ==== ===== ===== ====== ====== ============================
XM1    nMOS A_N   A     VSS    0.50   Input complements
XM2    pMOS A_N   A     VDD    0.74   Input complements
XM3    nMOS B_N   B     VSS    0.50   Input complements
XM4    pMOS B_N   B     VDD    0.74   Input complements
XM5    nMOS CI_N  CI    VSS    0.50   Sum-half carry complement
XM6    pMOS CI_N  CI    VDD    0.74   Sum-half carry complement
XM7    nMOS CI_N2 CI    VSS    0.50   Carry-half carry complement
XM8    pMOS CI_N2 CI    VDD    0.74   Carry-half carry complement
XM9    nMOS X     B     A_N    0.42   XOR/XNOR passes
XM10   nMOS X     B_N   A      0.42   XOR/XNOR passes
XM11   nMOS XN    B     A      0.42   XOR/XNOR passes
XM12   nMOS XN    B_N   A_N    0.42   XOR/XNOR passes
XM13   pMOS X     XN    VDD    0.60   XOR/XNOR restoring pair
XM14   pMOS XN    X     VDD    0.60   XOR/XNOR restoring pair
XM15   nMOS SN    CI    X      0.50   Sum multiplexer
XM16   pMOS SN    CI_N  X      0.70   Sum multiplexer
XM17   nMOS SN    CI_N  XN     0.50   Sum multiplexer
XM18   pMOS SN    CI    XN     0.70   Sum multiplexer
XM19   nMOS ND    A     B_N    0.42   NAND/NOR
XM20   pMOS ND    A     A_N    0.60   NAND/NOR
XM21   nMOS ND    B     A_N    0.42   NAND/NOR
XM22   pMOS ND    B     B_N    0.60   NAND/NOR
XM23   nMOS NR    A     A_N    0.42   NAND/NOR
XM24   pMOS NR    A     B_N    0.60   NAND/NOR
XM25   nMOS NR    B     B_N    0.42   NAND/NOR
XM26   pMOS NR    B     A_N    0.60   NAND/NOR
XM27   nMOS CON   CI    NR     0.50   Carry multiplexer
XM28   pMOS CON   CI_N2 NR     0.70   Carry multiplexer
XM29   nMOS CON   CI_N2 ND     0.50   Carry multiplexer
XM30   pMOS CON   CI    ND     0.70   Carry multiplexer
XM31   nMOS S     SN    VSS    0.74   Sum output inverter
XM32   pMOS S     SN    VDD    1.12   Sum output inverter
XM33   nMOS CO    CON   VSS    0.74   Carry output inverter
XM34   pMOS CO    CON   VDD    1.12   Carry output inverter
====== ==== ===== ===== ====== ====== ============================

4. Layout
---------

4.1 Floorplan
~~~~~~~~~~~~~

The slice is drawn in two parts at a gate pitch of 0.82 um, the last of
the list (Slice Template, Section 6.1), in the order that the order search
scores best (Slice Template, Section 6.2). The sum half holds columns 1 to
10 and the carry half columns 11 to 18. The columns are listed below with
the diffusion nets on either side of each gate.

====== =========== ========= ================ ================ ==========
Column Gate x (um) Gate      nMOS left, right pMOS left, right Devices
====== =========== ========= ================ ================ ==========
1      0.67        SN        S, VSS           S, VDD           XM31, XM32
2      1.49        CI        VSS, CI_N        VDD, CI_N        XM5, XM6
3      3.13        CI        X, SN            XN, SN           XM15, XM18
4      3.95        CI_N      SN, XN           SN, X            XM17, XM16
5      4.77        B / XN    XN, A            X, VDD           XM11, XM13
6      5.59        B_N / X   A, X             VDD, XN          XM10, XM14
7      6.41        B         X, A_N           none             XM9
8      8.05        B_N       XN, A_N          none             XM12
9      8.87        A         A_N, VSS         A_N, VDD         XM1, XM2
10     9.69        B         VSS, B_N         VDD, B_N         XM3, XM4
11     12.15       B         B_N, NR          A_N, NR          XM25, XM26
12     12.97       A         NR, A_N          NR, B_N          XM23, XM24
13     13.79       B         A_N, ND          B_N, ND          XM21, XM22
14     14.61       A         ND, B_N          ND, A_N          XM19, XM20
15     16.25       CI_N2     ND, CON          NR, CON          XM29, XM28
16     17.07       CI        CON, NR          CON, ND          XM27, XM30
17     18.71       CI        CI_N2, VSS       CI_N2, VDD       XM7, XM8
18     19.53       CON       VSS, CO          VDD, CO          XM33, XM34
====== =========== ========= ================ ================ ==========

Neighbouring columns share a contact in twelve places and stand one pitch
apart there. In the four other places a diffusion break in at least one
band holds them two pitches (1.64 um) apart. The CI gates of columns 2 and
3 and those of columns 16 and 17 each share one poly bar and one gate
contact. The build drew 12.820 um2 of Metal2 (build log of ``make views``
at commit a3fd803).

Columns 5 and 6 have split gates. Their poly is cut between the bands, the
nMOS gate (B or B_N) takes its contact on the row at y = 1.26 um and the
pMOS gate (XN or X) on the row at y = 2.10 um. This needs fingers of at
most 0.56 um nMOS and 0.98 um pMOS in the column and in both its
neighbours. The order search ranks an order that places wider fingers
there behind every order that does not, and where no order of a dict
leaves room, the generator draws it again with the restoring pair in
columns of its own. With wider w_xor it puts the restoring pair and the
passes in columns of their own from the start, and w_xor fingers of two
on each side fold as mirrored pairs of split columns.

The gap between the halves is formed by the lattice columns at x = 10.51,
10.92 and 11.33 um. A, B, CI, A_N and B_N cross it on Metal1 rows of
their own, and the pins of A, B and CI cover the Metal2 track at
x = 11.04 um on their rows.

4.2 Area
~~~~~~~~

The slice is compared below with vusa_fa_dpl_1 and with an adder built
from shipped gates of the kit (two sg13g2_xor2_1, one sg13g2_a22oi_1 and
one sg13g2_inv_1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 15 25

   * - Adder
     - Width (um)
     - Sites
     - Area (um2)
   * - vusa_fa_srcpl_1
     - 20.64
     - 43
     - 78.02
   * - vusa_fa_dpl_1
     - 23.04
     - 48
     - 87.09
   * - Shipped gates
     - 12.00
     - 25
     - 45.36

The areas of the slices are their cell areas in the committed Liberty,
which each cell's datasheet gives in its Section 3. The slice is 1.72 times
the area of the shipped-gate adder and misses its area goal of 28 sites
(50.81 um2), which stands as the pending row
vusa:goals:vusa_fa_srcpl_1.area_um2. It is drawn at 0.82 um, the last
pitch of the list, because its best placements of 27, 32 and 37 sites at
0.51, 0.61 and 0.71 um did not route (``make views`` at commit a3fd803).

The widest widths that the generator draws when all six widths of the
dict rise together are w_xor and w_andor {0.880 1.060} um and w_mux
{0.960 1.160} um, 44 sites at 0.82 um. One grid step wider the slice is
not routed within its net routings, and it is refused for its width only
at w_xor and w_andor {2.360 2.540} um, where it would be 78 sites at
0.51 um (Slice Template, Section 6.9).

5. Timing and Power
-------------------

Timing, capacitance, leakage and internal energy at both corners are in
the library's Liberty files, and a one-page summary at a stated operating
point is in the datasheet of vusa_fa_srcpl_1. The bench figures of the study follow
in a later build stage (Vusa Architecture, Section 11).
