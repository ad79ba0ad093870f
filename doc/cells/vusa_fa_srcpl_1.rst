Buffered SR-CPL Full Adder (vusa_fa_srcpl_1)
============================================

vusa_fa_srcpl_1 is a one-bit full adder slice with buffered outputs of drive
1. It has the alternative logic structure of New High-Performance Full
Adders Using an Alternative Logic Structure, Section 3, like
vusa_fa_dpl_1, but its XOR and XNOR are built in swing-restored
complementary pass-transistor logic (SR-CPL). The slice contains 38 sg13_lv
transistors and is drawn on the Vusa slice template at a gate pitch of
0.82 um, 48 sites (23.04 um) wide.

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

Each half makes its own complements of all three inputs, as in
vusa_fa_dpl_1, so only A, B and CI run across the slice. The adder whose
carry half took A_N and B_N from the sum half (34 transistors) placed in
27 sites at 0.51 um and in 43 at 0.82 um, but routed at no pitch of the
list in the runs of 2026-12-21 with the generator of commit 980b557. That
adder stands as the pending row plan:stage4b:srcpl_shared_complements, and
the present one has 38 transistors where one shared set would give 32.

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
     - XM13
   * - X
     - nMOS
     - B_N
     - A
     - XM14
   * - XN
     - nMOS
     - B
     - A
     - XM15
   * - XN
     - nMOS
     - B_N
     - A_N
     - XM16
   * - X
     - pMOS
     - XN
     - VDD
     - XM17
   * - XN
     - pMOS
     - X
     - VDD
     - XM18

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

The total transistor width is 22.92 um (9.84 um nMOS and 13.08 um pMOS).
A plain ngspice run of the committed schematic of commit 91318e4 at the
slow corner (ss, 1.08 V, 125 C, 5 fF on each output, 2 ns a vector) gave
every one of the eight input vectors the right S and CO at full swing.

3. Devices
----------

The table below lists the 38 transistors in schematic order. Each nMOS is
an sg13_lv_nmos with its body on VSS and each pMOS is an sg13_lv_pmos with
its body on VDD, all with L = 0.13 um and one finger.

====== ==== ===== ===== ====== ====== ============================
Device Type Drain Gate  Source W (um) Block
====== ==== ===== ===== ====== ====== ============================
XM1    nMOS A_N   A     VSS    0.50   Sum-half input complements
XM2    pMOS A_N   A     VDD    0.74   Sum-half input complements
XM3    nMOS B_N   B     VSS    0.50   Sum-half input complements
XM4    pMOS B_N   B     VDD    0.74   Sum-half input complements
XM5    nMOS CI_N  CI    VSS    0.50   Sum-half input complements
XM6    pMOS CI_N  CI    VDD    0.74   Sum-half input complements
XM7    nMOS A_N2  A     VSS    0.50   Carry-half input complements
XM8    pMOS A_N2  A     VDD    0.74   Carry-half input complements
XM9    nMOS B_N2  B     VSS    0.50   Carry-half input complements
XM10   pMOS B_N2  B     VDD    0.74   Carry-half input complements
XM11   nMOS CI_N2 CI    VSS    0.50   Carry-half input complements
XM12   pMOS CI_N2 CI    VDD    0.74   Carry-half input complements
XM13   nMOS X     B     A_N    0.42   XOR/XNOR passes
XM14   nMOS X     B_N   A      0.42   XOR/XNOR passes
XM15   nMOS XN    B     A      0.42   XOR/XNOR passes
XM16   nMOS XN    B_N   A_N    0.42   XOR/XNOR passes
XM17   pMOS X     XN    VDD    0.60   XOR/XNOR restoring pair
XM18   pMOS XN    X     VDD    0.60   XOR/XNOR restoring pair
XM19   nMOS SN    CI    X      0.50   Sum multiplexer
XM20   pMOS SN    CI_N  X      0.70   Sum multiplexer
XM21   nMOS SN    CI_N  XN     0.50   Sum multiplexer
XM22   pMOS SN    CI    XN     0.70   Sum multiplexer
XM23   nMOS ND    A     B_N2   0.42   NAND/NOR
XM24   pMOS ND    A     A_N2   0.60   NAND/NOR
XM25   nMOS ND    B     A_N2   0.42   NAND/NOR
XM26   pMOS ND    B     B_N2   0.60   NAND/NOR
XM27   nMOS NR    A     A_N2   0.42   NAND/NOR
XM28   pMOS NR    A     B_N2   0.60   NAND/NOR
XM29   nMOS NR    B     B_N2   0.42   NAND/NOR
XM30   pMOS NR    B     A_N2   0.60   NAND/NOR
XM31   nMOS CON   CI    NR     0.50   Carry multiplexer
XM32   pMOS CON   CI_N2 NR     0.70   Carry multiplexer
XM33   nMOS CON   CI_N2 ND     0.50   Carry multiplexer
XM34   pMOS CON   CI    ND     0.70   Carry multiplexer
XM35   nMOS S     SN    VSS    0.74   Sum output inverter
XM36   pMOS S     SN    VDD    1.12   Sum output inverter
XM37   nMOS CO    CON   VSS    0.74   Carry output inverter
XM38   pMOS CO    CON   VDD    1.12   Carry output inverter
====== ==== ===== ===== ====== ====== ============================

4. Layout
---------

4.1 Floorplan
~~~~~~~~~~~~~

The slice is drawn in two parts at a gate pitch of 0.82 um, the last of
the list (Slice Template, Section 6.1), in the order that the order search
scores best (Slice Template, Section 6.2). The sum half holds columns 1 to
10 and the carry half columns 11 to 20. The columns are listed below with
the diffusion nets on either side of each gate.

====== =========== ========= ================ ================ ==========
Column Gate x (um) Gate      nMOS left, right pMOS left, right Devices
====== =========== ========= ================ ================ ==========
1      0.67        SN        S, VSS           S, VDD           XM35, XM36
2      1.49        CI        VSS, CI_N        VDD, CI_N        XM5, XM6
3      3.13        CI_N      XN, SN           X, SN            XM21, XM20
4      3.95        CI        SN, X            SN, XN           XM19, XM22
5      4.77        B_N / X   X, A             XN, VDD          XM14, XM18
6      5.59        B / XN    A, XN            VDD, X           XM15, XM17
7      6.41        B_N       XN, A_N          none             XM16
8      8.05        B         X, A_N           none             XM13
9      8.87        A         A_N, VSS         A_N, VDD         XM1, XM2
10     9.69        B         VSS, B_N         VDD, B_N         XM3, XM4
11     12.15       A         A_N2, VSS        A_N2, VDD        XM7, XM8
12     12.97       B         VSS, B_N2        VDD, B_N2        XM9, XM10
13     14.61       B         B_N2, NR         A_N2, NR         XM29, XM30
14     15.43       A         NR, A_N2         NR, B_N2         XM27, XM28
15     16.25       B         A_N2, ND         B_N2, ND         XM25, XM26
16     17.07       A         ND, B_N2         ND, A_N2         XM23, XM24
17     18.71       CI_N2     ND, CON          NR, CON          XM33, XM32
18     19.53       CI        CON, NR          CON, ND          XM31, XM34
19     21.17       CI        CI_N2, VSS       CI_N2, VDD       XM11, XM12
20     21.99       CON       VSS, CO          VDD, CO          XM37, XM38
====== =========== ========= ================ ================ ==========

Neighbouring columns share a contact in thirteen places and stand one
pitch apart there. In the five other places a diffusion break in at least
one band holds them two pitches (1.64 um) apart. The B gates of columns 12
and 13 and the CI gates of columns 18 and 19 each share one poly bar and
one gate contact. The build drew 14.692 um2 of Metal2 (build log of
``make views`` at commit d829768).

Columns 5 and 6 have split gates. Their poly is cut between the bands, the
nMOS gate (B_N or B) takes its contact on the row at y = 1.26 um and the
pMOS gate (X or XN) on the row at y = 2.10 um. This needs fingers of at
most 0.56 um nMOS and 0.98 um pMOS in the column and in both its
neighbours, and an order that places wider fingers there is passed over.
With wider w_xor the generator puts the restoring pair and the passes in
columns of their own.

The gap between the halves is formed by the lattice columns at x = 10.51,
10.92 and 11.33 um, where A, B and CI cross on Metal1 rows of their own
(y = 2.10, 2.52 and 1.26 um) and their pins cover the Metal2 track at
x = 11.04 um on those rows.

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
     - 23.04
     - 48
     - 87.09
   * - vusa_fa_dpl_1
     - 23.04
     - 48
     - 87.09
   * - Shipped gates
     - 12.00
     - 25
     - 45.36

The areas of the slices are their cell areas in the committed Liberty
(views/lib/vusa_typ_1p20V_25C.lib), which each cell's datasheet gives in
its Section 3. The slice is 1.9 times the area of the shipped-gate adder
and misses its area goal of 28 sites (50.81 um2), which stands as the
pending row vusa:goals:vusa_fa_srcpl_1.area_um2. It is drawn at 0.82 um,
the last pitch of the list, because its best placements of 30, 36 and 42
sites at 0.51, 0.61 and 0.71 um did not route (``make views`` at commit
d829768).

5. Timing and Power
-------------------

Timing, capacitance, leakage and internal energy at both corners are in
the library's Liberty files, and a one-page summary at a stated operating
point is in the datasheet of vusa_fa_srcpl_1. The bench figures of the study follow
in a later build stage (Vusa Architecture, Section 11).
