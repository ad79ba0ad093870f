C2MOS Latch with Clocked Keeper (vusa_latch_c2mos_1)
=====================================================

vusa_latch_c2mos_1 is an inverting level-sensitive latch. QN follows the
complement of D while CLK is high and holds its level while CLK is low. The
input is a C2MOS stage as in New High-Performance Full Adders Using an
Alternative Logic Structure, and a clocked C2MOS keeper makes the latch
static. An internal inverter makes the complement of the clock, so the cell
has one clock pin. The slice contains 14 sg13_lv transistors and is drawn on
the Vusa slice template at the kit's gate pitch of 0.51 um, 15 sites
(7.20 um) wide.

1. Pins
-------

The pins are listed below with the Metal2 track crossing that each signal
pin covers in the generated LEF.

.. list-table::
   :header-rows: 1
   :widths: 10 15 40 35

   * - Pin
     - Direction
     - Description
     - Track crossing x, y (um)
   * - D
     - input
     - data
     - 0.96, 1.26
   * - CLK
     - input
     - clock, transparent while high
     - 2.40, 1.68
   * - QN
     - output
     - complement of the stored data
     - 6.72, 1.26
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

The function is given in the table below, where QN\ :sub:`0` is the level
stored at the last falling edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - CLK
     - D
     - QN
   * - 1
     - 0
     - 1
   * - 1
     - 1
     - 0
   * - 0
     - any
     - QN\ :sub:`0`

The Verilog model written by the view generator is a level-sensitive latch
with this function.

3. Circuit
----------

3.1 Structure
~~~~~~~~~~~~~

The latch stores its level on the internal node X. The C2MOS input stage
drives X with the complement of D through two stacks of two transistors.
The pMOS stack runs from VDD through a device gated by D and a device gated
by CLKN to X, and the nMOS stack runs from X through a device gated by CLK
and a device gated by D to VSS. The clocked devices stand next to X.

The storage inverter makes Y, the complement of X. The keeper is a second
C2MOS stage fed from Y, with the clock phases swapped, so it drives X with
its own level while CLK is low and is cut off while CLK is high. The output
inverter drives QN from Y, so QN carries the level of X.

The keeper never drives against the input stage. While the clock inverter
switches, CLK and CLKN are briefly both high after a rising edge and both
low after a falling edge. Only pull-down paths are enabled in the first
case and only pull-up paths in the second, so the two stages can pull X in
the same direction only. Hold time covers the remaining case of D moving
at the falling edge.

3.2 QN Load
~~~~~~~~~~~

QN is buffered from the storage node. A load on QN is driven by the output
inverter and never sits on X, so setup time and minimum pulse width do not
depend on it. This is the project's answer to a heavy QN load. Against a
latch that stores on QN and feeds its keeper from QN through an inverter,
it costs the output inverter, two transistors and one inverter delay from
D to QN.

3.3 Transistor Widths
~~~~~~~~~~~~~~~~~~~~~

The widths are fixed in the layout and schematic generators and are listed
below. All transistors have a length of 0.13 um and fit in one finger. The
width of a stack device is the width of each of its two transistors.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Block
     - nMOS W (um)
     - pMOS W (um)
     - Load driven
   * - Clock inverter
     - 0.42
     - 0.64
     - CLKN, two gates
   * - Input stage, per stack device
     - 0.64
     - 0.96
     - X
   * - Storage inverter
     - 0.42
     - 0.64
     - Y, four gates
   * - Keeper, per stack device
     - 0.15
     - 0.15
     - X
   * - Output inverter
     - 0.74 times the drive
     - 1.12 times the drive
     - QN

The keeper is drawn at the least width of the template, because it only
has to hold X against leakage and never fights the input stage in normal
operation. The input stage is sized so that it overwrites X even against
the keeper held fully on, which covers a badly skewed clock. With both
keeper clock devices held conducting and Y at its old level, the input
stage moves X to the levels below, far past the storage inverter's
switching threshold.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner
     - Threshold of the storage inverter (V)
     - X written high against the keeper (V)
     - X written low against the keeper (V)
   * - tt, 1.20 V, 25 C
     - 0.607
     - 0.980
     - 0.056
   * - ss, 1.08 V, 125 C
     - 0.549
     - 0.912
     - 0.042

These figures come from DC operating points run with ``ngspice -b`` on the
schematic devices on 2026-12-20, one deck per corner with the kit's
cornerMOSlv models. The output inverter has the widths of the kit's
sg13g2_inv_1, like the output inverters of the adders.

The total transistor width is 7.78 um (3.16 um nMOS and 4.62 um pMOS).

4. Devices
----------

The table below lists the 14 transistors in schematic order. Each nMOS is
an sg13_lv_nmos with its body on VSS and each pMOS is an sg13_lv_pmos with
its body on VDD. DP and DN are the middle nodes of the input stacks, and
KP and KN those of the keeper stacks.

====== ==== ===== ===== ====== ====== ============================
Device Type Drain Gate  Source W (um) Role
====== ==== ===== ===== ====== ====== ============================
XM1    nMOS CLKN  CLK   VSS    0.42   Clock inverter
XM2    pMOS CLKN  CLK   VDD    0.64   Clock inverter
XM3    pMOS DP    D     VDD    0.96   Input stage, data
XM4    pMOS X     CLKN  DP     0.96   Input stage, clock
XM5    nMOS X     CLK   DN     0.64   Input stage, clock
XM6    nMOS DN    D     VSS    0.64   Input stage, data
XM7    nMOS Y     X     VSS    0.42   Storage inverter
XM8    pMOS Y     X     VDD    0.64   Storage inverter
XM9    pMOS KP    Y     VDD    0.15   Keeper, data
XM10   pMOS X     CLK   KP     0.15   Keeper, clock
XM11   nMOS X     CLKN  KN     0.15   Keeper, clock
XM12   nMOS KN    Y     VSS    0.15   Keeper, data
XM13   nMOS QN    Y     VSS    0.74   Output inverter
XM14   pMOS QN    Y     VDD    1.12   Output inverter
====== ==== ===== ===== ====== ====== ============================

5. Layout
---------

5.1 Floorplan
~~~~~~~~~~~~~

The slice is one part of eight columns at a gate pitch of 0.51 um, in the
order that the order search scores best (Slice Template, Section 6.2). The
columns are listed below with the diffusion nets on either side of each
gate. A dash marks a band that the column leaves empty.

====== =========== ===== ================ ================ ==========
Column Gate x (um) Gate  nMOS left, right pMOS left, right Devices
====== =========== ===== ================ ================ ==========
1      0.515       X     Y, VSS           Y, VDD           XM7, XM8
2      1.025       D     VSS, DN          VDD, DP          XM6, XM3
3      1.535       CLKN  \-               DP, X            XM4
4      2.555       CLK   VSS, CLKN        X, KP            XM1, XM10
5      3.830       CLK   DN, X            CLKN, VDD        XM5, XM2
6      4.850       CLKN  X, KN            \-               XM11
7      5.360       Y     KN, VSS          KP, VDD          XM12, XM9
8      6.380       Y     VSS, QN          VDD, QN          XM13, XM14
====== =========== ===== ================ ================ ==========

The two stacks cannot share diffusion in the same column order on both
bands, because D sits next to the CLK device in the nMOS stack and next to
the CLKN device in the pMOS stack. The clock devices are therefore paired
crosswise, the input stage's CLK nMOS with the clock inverter's pMOS and
the keeper's CLK pMOS with the clock inverter's nMOS, and each CLKN device
takes a column of its own. The series nodes DP (columns 2 and 3) and KN
(columns 6 and 7) carry no contact, and DN and KP, whose devices stand
apart, are joined by routing. The CLK gates of columns 4 and 5 share one
poly bar and one gate contact, and so do the Y gates of columns 7 and 8.

Neighbouring gates stand one pitch apart where they share a contact or a
series node. At this pitch a 0.15 um keeper finger takes its contact a
whole pitch from its gate (Slice Template, Section 6.1), so columns 3 and
4, 5 and 6, and 7 and 8 stand two pitches apart although they share a
contact. Columns 4 and 5 are separated by a diffusion break in both bands
and stand 1.275 um apart. Signal nets are routed on Metal1 and Metal2, and
the build drew 2.979 um2 of Metal2 (build log of ``make views`` at commit
2b7185f).

5.2 Area
~~~~~~~~

The slice is 15 sites (7.20 um) wide and 27.216 um2 in area at the kit's
gate pitch of 0.51 um. The area is the cell area of the committed Liberty
at the typical corner, which the datasheet of
vusa_latch_c2mos_1 gives in its Section 3. The kit's sg13g2_dlhq_1 latch is
17 sites (30.84 um2) wide, so the slice is two sites narrower. It misses
its area goal of 14 sites (25.41 um2) by one site, which stands as the
pending row vusa:goals:vusa_latch_c2mos_1.area_um2. The keeper fingers set
the width. Each takes its contact a whole pitch from its gate, which in
this order adds 1.785 um, three and a half pitches, to the row. At 0.61 um a dogbone contact may stand half a pitch from its gate,
and there the latch placed in 13 sites but did not route (``make views``
at commit 2b7185f).

6. Retention
------------

The retention testbench stores each level with CLK high and then holds CLK
low for 10 us, with D moved to the other level 2 ns into the hold. It
reports the lowest QN level over the hold of a stored 1 and the highest
over the hold of a stored 0, in percent of VDD. The specification asks for
at least 90 % and at most 10 %. The sign-off judges the extracted layout at
both corners in the spec rows latch_hold_high and latch_hold_low. The last
figures read, from the run ``signoff run signoff/vusa.toml`` on 2026-12-20,
belong to the 17-site layout drawn before the generator change, and none of
the present 15-site layout have been read. No figures are therefore quoted
here.

7. Dynamic Variant
------------------

With the dict key keeper = 0 the generators draw the paper's dynamic latch,
which is not a library cell. It consists of the clock inverter and the
input stage only (XM1 to XM6 of the device table), and QN itself is the
storage node in place of X. Its layout places the clock inverter as a part
of its own beside the input stage, 8 sites (3.84 um) wide at 0.51 um (the
generator run in tclsh at commit 91318e4). Its dict is
the width test set latch_dynamic, which every CI run draws and judges in
drc, lvs and abutment.

The dynamic latch does not retain its level. Its schematic gives the
retention figures below with QN unloaded.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Stored 1, lowest QN (%)
     - Stored 0, highest QN (%)
   * - tt, 1.20 V, 25 C
     - 98.14
     - 24.23
   * - ss, 1.08 V, 125 C
     - 87.54
     - 99.25

These figures come from ``signoff sim`` of the retention testbench with
``--schematic`` on 2026-12-20, in a configuration whose schematic is that
of the keeper = 0 dict. Plain ``ngspice -b`` runs of the same testbench on
the same day, with crossing measures added, show that a stored 0 passes
10 % of VDD within 2 ns of the falling clock edge at both corners, because
the clock edges couple into the unloaded storage node. A stored 1 falls
below 90 % after 6.4 us at the slow corner. The dynamic latch therefore has
no usable clock-low time without a load on QN.

8. Timing and Power
-------------------

The latch's Liberty gives the D-to-QN arc taken with CLK high, the
CLK-to-QN arc of the opening edge, setup and hold of D against the falling
CLK and the least high pulse of CLK, at both corners. Setup, hold and pulse
width are found by bisection, 14 steps over a fixed range, with QN at
0.001 pF, and each is stated 5 ps plus 3 % beyond the boundary found.
Each setup and hold is the greater of the boundaries found after one clock
cycle and from an operating point with CLK high, and the pulse width is
found after one clock cycle (Characterisation, Section 3). The datasheet of
vusa_latch_c2mos_1 gives these figures at a stated operating point.

The clock history matters because of the keeper stacks. While CLK is low and
X is low, XM10 conducts and takes KP down towards X, and while X is high,
XM11 takes KN up. At an operating point with CLK high both keeper devices
next to X are off, and KP sits near VDD and KN near VSS. When CLK falls,
XM10 and XM11 conduct again and KP or KN shares its charge with X just as
X must take the new level, so the clocked latch needs a longer setup and
a shorter hold than one started from an operating point. While CLK stays
high, KP and KN leak back towards their operating-point levels, so a latch
held transparent for long needs the longer hold. The effect is larger for
falling D, where KP meets a rising X.

QN is buffered from the storage node, and the setup_load bench of the
sign-off checks that a latch clocked once stores each level with D moving
at the stated setup time of the four corner points of the constraint grid,
with QN at 0.001 pF and at 0.3 pF.

The stated hold serves a CLK-high phase of any length. The hold_transparent
bench of the sign-off checks it after 1 ms of CLK high, with D moving at the
stated hold time of the four corner points of the constraint grid and QN at
0.001 pF.
