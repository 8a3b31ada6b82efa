.. ===========================================================================
.. cells.rst    datasheet of the LNA's device cells
.. ===========================================================================

=============================
Venstrip LNA device cells
=============================

The LNA's devices are held in three cells, signed off in
``signoff/lna24.toml``: the HBT pair of Q1 and its bias reference, the bias
core with its power-down switch, and the supply decoupling array. The kit's
MIM capacitors and rppd resistors that the LNA places on its own are drawn
as lone cells for their parasitics (Section 5). Each is
drawn from the kit's KLayout PCells by a generator in ``venstrip/cells``,
with the wiring added by the generator, and each has an xschem schematic and
symbol in ``xschem/`` whose LVS netlist xschem exports in CI. The
substrate guard ring has no device and is part of the line library (Venstrip
line library, Section 4). Two layout rules are measured by the project's own
checks, which are described in Section 4.

----------
1 HBT pair
----------

The HBT pair holds the LNA's RF transistor Q1 and its bias reference QREF,
both npn13G2 with 0.07 x 0.9 um emitters. Q1 has six emitters and QREF one,
so with a shared base Q1 carries about six times the reference current. The
bias core feeds QREF as a diode from VDEC through an rppd and carries its
base voltage to Q1's base through an rppd ballast, so the two bases meet
outside this cell. Q1's emitter has a port of its own, because in the LNA it must
reach ground only through the emitter degeneration line TL_e. The emitter
counts and Q1's number of PCells are set in ``design/lna24.toml``, and
``venstrip/cells/hbt_pair.py`` draws the layout and writes the schematic
from that entry.

1.1 Ports
~~~~~~~~~

The ports are listed in the table below, in the order of the subcircuit. Each
is labelled in the top cell on the layer given in the table.

======== ======================================= ==================================
Port     Connection                              Place
======== ======================================= ==================================
C_RF     collector of Q1 (every PCell)           Metal2 bus above the row
B_RF     base of Q1 (every PCell)                Metal2 bus below the row
E_RF     emitter of Q1 (every PCell)             Metal3 ring below QREF's emitter
C_REF    collector of QREF                       Metal2 pad above the C_RF bus
B_REF    base of QREF                            Metal2 pad below the B_RF bus
VSS      emitter of QREF and the substrate       Metal2 at the left substrate tie
======== ======================================= ==================================

The substrate terminal of every device is tied to VSS through a p+ tie at
each end of the row, so the level above must not tap the substrate to a
second ground. E_RF has no path to VSS inside the cell.

1.2 Placement
~~~~~~~~~~~~~

The transistors are the kit's SG13_dev npn13G2 PCell, drawn by KLayout. One
PCell shares its base and collector among all its emitters, so a reference
emitter cannot sit inside Q1's PCell. Q1 is therefore drawn as six PCells of
one emitter (Q1A1 to Q1A3 and Q1B1 to Q1B3) with QREF between them, and the
centroid of Q1's six emitters falls on QREF's emitter. The kit's mismatch
model gives every PCell its own area factor with a sigma of 10 %, whatever
its emitter count, so six PCells spread Q1's total area by 4 % where two
PCells of three would spread it by 7 %, and the LNA's input match follows
that area (Venstrip 24 GHz LNA, Section 1). Each PCell brings its own
collector-substrate junction and a 6.7 um wide outline, which is the price
in collector capacitance and bus length. With two PCells (``rf_devices =
2``) an odd RF count puts the extra emitter on the left, one emitter pitch
(1.85 um) off the common centroid.

The devices are placed in one row, 1 um apart between outlines, as listed in
the table below. The cell is 57.5 x 13.55 um.

====== ========== ========== ====================
Device Emitters   Role       First emitter x (um)
====== ========== ========== ====================
Q1A1   1          RF         3.35
Q1A2   1          RF         11.05
Q1A3   1          RF         18.75
QREF   1          reference  26.45
Q1B1   1          RF         34.15
Q1B2   1          RF         41.85
Q1B3   1          RF         49.55
====== ========== ========== ====================

The LVS schematic has one npn13G2 instance per PCell, with Q1's six in
parallel. LVS merges them and compares six emitters against one, so a
layout of another count fails against this schematic. The LNA should
instantiate the pair as a whole, so that its simulation holds the PCells
as drawn.

The generator writes the schematic to ``build/schematics/hbt_pair.sch`` with
the layout, and the committed ``xschem/hbt_pair.sch`` must equal it (the
rebuilt check of sign-off). A change of the emitter counts therefore changes
both views, and the committed schematic is copied from the build.

1.3 Emitter wiring
~~~~~~~~~~~~~~~~~~

The PCell brings the emitters of each device out on a Metal2 bar. The bars
of each side are covered with one Metal3 bar through Via2 arrays, which
continues toward QREF, where it closes a 1 um wide ring around QREF's
emitter at a space of 0.5 um. The ring is centred on QREF, so both sides
reach the E_RF label on its lower side through equal metal, and Q1's emitter current
passes a single via layer between the PCell and the port. QREF's emitter
bar rises through Via2 and Via3 to a Metal4 strip along the row, which lands
on both substrate ties through stacked vias.

The Metal4 strip crosses the E_RF metal, so the emitter sees a few femtofarads
to ground in the cell. The wiring capacitances at E_RF in signoff's
extraction are given in the table below.

======== ================
Net      C to E_RF (fF)
======== ================
VSS      10.39
B_RF     1.70
C_RF     1.64
B_REF    0.11
C_REF    0.11
======== ================

1.4 Sign-off
~~~~~~~~~~~~

The figures below come from ``signoff run signoff/lna24.toml`` on this tree
(signoff 1.6c, 2026-12-26), with drc, lvs and pex passing for hbt_pair (7
devices and 6 ports). The area is 779.13 um2 and the wiring capacitance of
signoff's extraction is 32.58 fF.

The ratio testbench runs on the extracted netlist. It feeds 0.75 mA into the
shared base and reference collector and holds C_RF at 1.1 V, so the
reference's collector current is the feed less both base currents. The
results at each corner are given in the table below.

========== ============ ============ ========
Corner     Ic of Q1     Ic of QREF   Ratio
           (mA)         (mA)
========== ============ ============ ========
tt         4.609        0.7419       6.212
slow_hot   4.521        0.7300       6.194
fast_cold  4.662        0.7477       6.236
========== ============ ============ ========

The ratio is 3.5 % above the area ratio of 6 at tt, with the RF device at
1.1 V against QREF's 0.86 V.

With 20 mismatch samples at tt the ratio spans 5.13 to 7.45, with a mean of
6.44 and a sigma of 0.76 (11.9 %). The kit's mismatch model gives every
npn13G2 instance an area factor with a sigma of 10 %, whatever its emitter
count, so QREF alone contributes about 10 % and Q1's six PCells together
4 %. The spread is therefore the model's, and the common-centroid placement
does not change it. In the LNA the bias from VDEC takes out about half of
it (Section 2.1).

The rows of the specification are listed in the table below. The mismatch
window of 0.75 to 1.5 times the 6 to 1 target admits the model's spread and
still refuses a halved or doubled Q1 and swapped devices. The corner window
of 0.95 to 1.15 also refuses one emitter more or less.

================== =============== ===================== ==========
Row                Limits          Worst                 Status
================== =============== ===================== ==========
hbt_ratio          4.5 to 9.0      5.127 (tt sample 4)   met
hbt_ratio_corners  5.7 to 6.9      6.194 (slow_hot)      met
hbt_ic_rf          4.0 to 5.2 mA   4.521 mA (slow_hot)   met
hbt_ic_ref         0.70 to 0.75 mA 0.7477 mA (fast_cold) met
================== =============== ===================== ==========

A pytest runs the same testbench once at tt on the extracted netlist and
holds the ratio within 10 % of the emitter area ratio of 6. It fails on the
same netlist with QREF's emitter count doubled, and with three of Q1's six
PCells removed.

-----------
2 Bias core
-----------

mirror holds the bias core of the LNA apart from its reference transistor,
which is the reference half of hbt_pair. R_ref, an rppd of 1 by 1.2 um,
feeds the diode-connected reference from its VCC port, which the LNA ties
to VDEC behind R_feed, and the ballast, an rppd of 0.5 by 1.8 um, carries
the reference's base voltage to Q1's base. An sg13_lv_nmos of 5 um in two
fingers shunts the reference node to ground when PD is high. No MOS
gate-source voltage lies in series with a Vbe, so the reference current is
(VDEC - Vbe) / R_ref down to 1.35 V and -40 degC, and VDEC falls with Q1's
own current through R_feed.
The ports are given in the table below.

====== ========================================================
Port   Connection
====== ========================================================
VCC    top of R_ref, VDEC in the LNA
PD     power-down, high turns the bias off
REF    reference node, to C_REF and B_REF of hbt_pair
BASE   ballast output, to Q1's base
VSS    switch sources and the substrate tie
====== ========================================================

The resistors and the switch are the kit's rppd and nmos PCells, drawn by
``python -m venstrip.cells.mirror design/lna24.toml`` through KLayout at the
sizes of the design file's ``[mirror]`` table. The generator adds the
switch's gate strap and contact, a p+ substrate tie beside the switch, and
the wiring. The schematic and symbol are ``xschem/mirror.sch`` and
``.sym``, written by hand, and xschem exports the LVS netlist.

The wiring is drawn for the widths above, and the VCC and BASE ports follow
the resistors' lengths. A change of width in the design file therefore
needs the wiring redrawn, and a change of any size needs the schematic
edited to match; a pytest fails until the committed schematic carries the
sizes of the design file.

2.1 Currents
~~~~~~~~~~~~

The bias bench feeds the mirror's VCC and Q1's collector from the supply
through an rppd of R_feed's size (10 by 2.1 um), as the LNA does, with PD
low. The bias_off bench drives PD to the supply with Q1's collector and the
mirror's VCC at the supply. The figures below are from
``signoff run signoff/lna24.toml`` on the extracted netlists (signoff 1.6c,
2026-12-25), at the three corners with the supply at 1.35 and 1.65 V and
the temperature at -40 and 85 degC.

=================================== ======== ======== ==============
Figure                              Lowest   Highest  Row
=================================== ======== ======== ==============
Q1 collector current (mA)           2.86     6.40     2.2 to 7.0
Q1 current, 20 mismatch samples     3.75     4.68     2.2 to 7.0
at tt (mA)
reference current (mA)              0.518    1.147    0.4 to 1.2
Q1 collector current with PD high,  0.47     1.29     at most 10
1.65 V and 85 degC (uA)
supply current with PD high,        2.71     3.29
1.65 V and 85 degC (mA)
=================================== ======== ======== ==============

Q1's current is lowest at slow_hot, -40 degC and 1.35 V, and highest at
fast_cold, 85 degC and 1.65 V. The sizes were set with the LNA, whose
slow-corner gain asks for as much current as these rows allow: the
reference current reaches 1.147 mA of its 1.2 mA window at fast_cold,
85 degC and 1.65 V. In the LNA at tt, 1.5 V and 27 degC, Q1 carries
4.29 mA (Venstrip 24 GHz LNA, Section 1). Over the 20 mismatch samples at
tt, Q1's current has a sigma of 0.23 mA, 5.2 % of its mean of 4.37 mA,
where the ratio alone spreads by 11.9 %, because the reference falls with
VDEC when Q1 draws more. The ballast's drop of the base current lowers
Q1's Vbe as well. With PD high the switch holds the reference node near
0.2 V, Q1 is off, and the supply current flows in R_ref and the switch.

------------------
3 Decoupling array
------------------

mim_array is C_dec of the LNA, the cap_cmim array that makes the RF short at
the end of ST_c and holds the supply node. Six 75 x 75 um cap_cmim units are
placed in two rows of three. The upper row is the bare decoupling. Each unit
of the lower row is in series with its own rppd, which makes the damping R-C
across the decoupling. The generator ``venstrip.cells.mim_array`` draws the
units and resistors with the kit's KLayout PCells (cmim and rppd of
SG13_dev) from the cell's entry in ``design/lna24.toml``, adds the
wiring as plain boxes, and writes the xschem schematic from the same entry.

3.1 Ports
~~~~~~~~~

The ports are labelled in the top cell as listed below.

====== ========= =====================================================
Port   Layer     Connection
====== ========= =====================================================
VCC    TopMetal2 top plates (PLUS) of every unit, through row straps
VSS    Metal5    bottom plates of the bare row and the rppd ends
====== ========= =====================================================

The bottom plates sit toward the substrate, so their substrate capacitance
lies across VSS. The rppd bodies have no substrate tie in the cell, and
the level above ties the substrate to VSS. The schematic writes their body
terminals on VSS for that reason, so that a schematic simulation of the LNA
has no floating substrate node.

3.2 Layout
~~~~~~~~~~

The sizes of the cell are given in the next table.

==================================== ===================
Item                                 Value
==================================== ===================
unit                                 75 x 75 um, 5625 um2 (MIM.g)
units, bare and damped               3 and 3
unit pitch                           80 um
rppd of each damped unit             w = 8 um, l = 0.5 um, b = 0
rppd at tt                           25.0 ohm, 8.3 ohm for the row
TopMetal2 row strap                  20 um wide
cell outline                         270.2 x 173.7 um
==================================== ===================

Each row of top plates is joined by a 20 um TopMetal2 strap through TopVia2
arrays, and the straps meet in a spine on the right, where VCC is labelled
at the height of the bare row. The straps stay under the 30 um of Slt.c, so
they need no slits. The bare row's bottom plates form one Metal5 sheet,
which a spine on the left joins to a Metal5 bus under the resistors. Each
damped unit's bottom plate drops on Metal5 to a via stack on the upper end
of its rppd, and the lower end rises on a second stack to the bus.

3.3 Damping
~~~~~~~~~~~

A probe needle of about 1 nH resonates with the review's 33.8 pF (four
5625 um2 units) near 0.87 GHz, where the lead's characteristic impedance is
sqrt(L/C) = 5.4 ohm. With only the lead's 0.5 ohm, the resonance has a Q
of about 11 and the supply node peaks near 59 ohm (hand calculation).

A series R-C of the same size as the bare capacitance damps the resonance
best when R is about 1.4 times the characteristic impedance of the lead and
the bare part, a usual result for the damping of a supply filter. Three bare units (25.3 pF) and three damped units give 1 nH a
characteristic impedance of 6.3 ohm, so the optimum R is about 9 ohm. Three
rppd of 25 ohm in parallel give 8.3 ohm, which is near enough because the
peak changes slowly with R around its optimum. The damped branch is partly
resistive at 1 GHz, so the cell shows 34.6 pF there, close to the 33.8 pF
of the review. The sizing leaves R_feed out, so the damping still holds if
R_feed is made smaller.

3.4 Sign-off figures
~~~~~~~~~~~~~~~~~~~~

The cell passes drc, lvs and pex in ``make signoff`` on this tree
(signoff 1.6c, 2026-12-25), whose run of ``signoff/lna24.toml`` ended
SIGNOFF OPEN with only the LNA's own rows open. LVS matches 9 devices and
2 ports, the area is 46942 um2 and the extraction adds 437.3 fF of wiring
capacitance.

The bench ``mim`` (``venstrip.cells.mim_bench``) simulates the extracted
netlist at every corner. The extraction holds no inductance, so the bench
puts the strap inductance from the VCC label to the bare row (23.1 pH) in
series with the cell for every figure but the capacitance. It is
taken from a strap over a ground plane (Hammerstad's formula), with the
TopMetal2 to Metal5 height of the kit's ITF stack and a third of the strap
length over the array. The results of that run are listed below.

================================== ======= ======== ========= ========= =========
Figure                             Limit   tt       slow_hot  fast_cold Unit
================================== ======= ======== ========= ========= =========
capacitance at 1 GHz               29-40   34.61    36.27     32.83     pF
self-resonance                     >4.35   6.45     6.17      6.78      GHz
impedance at 24 GHz                <5      3.23     3.25      3.20      ohm
peak on a 1 nH, 0.5 ohm lead       <16     11.61    11.00     12.46     ohm
frequency of that peak                     0.79     0.78      0.81      GHz
================================== ======= ======== ========= ========= =========

The capacitance limits are about 15 % around 33.8 pF, wider than the cap
corners (0.9 to 1.1 times), and a lost bare unit (8.4 pF) fails them. The
self-resonance must be at least five times the lead resonance, where the
reactance is within 4 % of the capacitance's alone. A peak of 16 ohm holds
the damped resonance to a Q of about 3.

Note that the array is inductive at 24 GHz. Its 3.2 ohm there is almost
all strap inductance, so ST_c must be sized with the cell's feed in its
length, or the straps widened with slits.

A pytest compares the bench's capacitance on a hand-written netlist of the
same devices with area times the kit's cap_cmim density (1.5 fF/um2) and
the damped branch by hand, 34.5 pF, within 5 %.

-----------------------
4 Own rule measurements
-----------------------

Two rules of the SG13G2 layout rules are measured from the GDS by the
project itself, beside the kit's DRC in sign-off. Each measurement reads
every top cell of the GDS files it is given, flattens it, and prints one
table with the worst margin of each cell. A margin is positive when the cell
keeps the rule. The exit status is 1 when a margin is negative or when a
file, a layer definition or a result cannot be read or decided.

4.1 Commands
~~~~~~~~~~~~

Both commands take GDS files or folders of GDS files, and the kit with
``--kit`` (ihp-sg13g2 by default). They need the ``klayout`` Python package.

======================================================= ===========================
Command                                                 Rule
======================================================= ===========================
``python -m venstrip.rules.latchup build/gds``          LU.b
``python -m venstrip.rules.wide_spacing build/gds``     M1.e, M1.f, Mn.e, Mn.f,
                                                        TM2.bR
======================================================= ===========================

4.2 Latch-up
~~~~~~~~~~~~

LU.b limits the distance from any part of N+ Activ in PWell to a substrate
tie to 20 um (SG13G2 Layout Rules, Section 7.2). The layers are split as the
kit's DRC splits them. N+ Activ is Activ outside pSD and nSD:block, a tie is
Activ inside pSD, and PWell is everything outside NWell and PWell:block. The
stream map of the kit lists only the metals, so the numbers of these layers
are read from the layer definitions of the kit's DRC.

The farthest point of the N+ Activ is found by splitting it into triangles
and bounding the distance to the nearest tie edge on each, until the bounds
meet within 0.1 database units. A cell whose result stays within that band
around the limit fails as undecided. A cell with N+ Activ in PWell but no tie
fails. A cell without N+ Activ in PWell is listed as such and not measured.

4.3 Wide-line spacing
~~~~~~~~~~~~~~~~~~~~~

A line is wide when it is wider than the width of the rule, and its space to
any shape of the same layer counts when the parallel run of the two edges is
longer than the run of the rule (SG13G2 Layout Rules, Sections 5.16, 5.17
and 5.25). The rules are listed in the table below. TM2.bR is a recommended
rule, and TopMetal2 inside IND is not taken as a wide line.

========= ======== =========== =========== ===========
Layer     Rule     Space (um)  Width (um)  Run (um)
========= ======== =========== =========== ===========
Metal1    M1.e     0.22        0.30        1.0
Metal1    M1.f     0.60        10.0        10.0
Metal2-5  Mn.e     0.24        0.39        1.0
Metal2-5  Mn.f     0.60        10.0        10.0
TopMetal2 TM2.bR   5.0         5.0         50.0
========= ======== =========== =========== ===========

The wide lines are found by shrinking and regrowing the layer by half the
width, and the spaces by a separation check between the layer and its wide
lines with a reach of 100 um (``--reach``). The check runs without shielding
because the edges of a wide line coincide with those of its own layer, and a
shielded check then reports no pair. A wide line without a neighbour within
the reach is listed with a bound on its margin. TopMetal1 has no wide-line
rule and is not measured.

4.4 Results
~~~~~~~~~~~

The results below were printed by the two commands on ``build/gds`` in
``make check-rules`` on this tree (2026-12-26), over the cells of the line
library, the device cells, the kit devices' lone cells, the LNA's lines at
their own lengths and the whole LNA (``lna24``). LU.b measured the three
cells that hold N+ Activ in PWell, as given in the next table. The others
hold none and printed "no N+ Activ in PWell".

========== ================= ============= ========== ===========
Cell       Farthest N+ Activ Distance to   Limit (um) Margin (um)
           (um)              tie (um)
========== ================= ============= ========== ===========
hbt_pair   (3.350, 0.980)    2.100         20.000     17.900
mirror     (1.320, 2.500)    1.820         20.000     18.180
lna24      (-23.100, 0.980)  2.100         20.000     17.900
========== ================= ============= ========== ===========

In the LNA the farthest N+ Activ is the emitter of Q1's western PCell, whose
nearest tie is hbt_pair's own at the cell's end. The guard ring around Q1,
the mirror and R_st lies farther.

The wide-line measurement found every cell clean. The worst margin of each
device cell, of the line library and of the LNA is given below.

================== ========= ====== ========== ============= ===========
Cell               Layer     Rule   Space (um) Required (um) Margin (um)
================== ========= ====== ========== ============= ===========
hbt_pair           Metal3    M3.e   0.500      0.240         0.260
mirror             Metal1    M1.e   0.570      0.220         0.350
mim_array          Metal2    M2.e   0.760      0.240         0.520
guard_ring         Metal2    M2.e   40.000     0.240         39.760
cpw_w204_l250/l500 TopMetal2 TM2.bR 7.000      5.000         2.000
lna24              TopMetal2 TM2.bR 10.000     5.000         5.000
lna24              Metal5    M5.e   0.400      0.240         0.160
================== ========= ====== ========== ============= ===========

The LNA's least TM2.bR space is 10 um, between the ground tongue under Q1
and the signals of V_emit and V_base, and its least Metal5 space is the
0.4 um between the emitter's plate and the REF strap over Q1.

The smallest margin of the line cells is 2.000 um, at the 7 um gaps of
cpw_w204, and the Metal5 strips keep 2.760 um (M5.e). The slits in the
grounds and signals of the slit cells are 3 um wide and 40 um long, so their
run stays under the 50 um of TM2.bR and they are not measured by it. A slit
longer than 50 um would break TM2.bR.

--------------------------
5 Kit devices of the LNA
--------------------------

The LNA draws cap_cmim capacitors at four sizes and two rppd resistors
outside the device cells. The kit's cap_cmim model holds the area and
perimeter capacitance between the plates, but not the capacitance of the
Metal5 bottom plate to the substrate. Each size is therefore drawn as a lone cell
of ``signoff/lna24.toml``, extracted by signoff and characterised, so that
the benches can carry each device's parasitics.

5.1 Cells
~~~~~~~~~

``python -m venstrip.cells.kit_devices design/lna24.toml`` (run by
``make active``) reads every ``[[device]]`` of model cap_cmim or rppd and
the mim_array's unit, and draws one cell for each size with the kit's
SG13_dev cmim or rppd PCell through KLayout. Devices of equal size share a
cell. The generator adds only the port labels and writes the xschem
schematic, whose committed copy in ``xschem/`` is held by the rebuilt check.
The cells are listed in the table below.

============== ========= =================== ====================
Cell           Model     Size (um)           Devices of the LNA
============== ========= =================== ====================
mim_60x60      cap_cmim  60 x 60             C_in, C_bias
mim_40x40      cap_cmim  40 x 40             C_st
mim_10p5x10p5  cap_cmim  10.5 x 10.5         C_dc
mim_75x75      cap_cmim  75 x 75             unit of mim_array
rppd_2x1p7     rppd      w 2, l 1.7, b 0     R_st
rppd_10x2p1    rppd      w 10, l 2.1, b 0    R_feed
============== ========= =================== ====================

The ports of the cells are given in the next table.

====== ========= ==================================================
Port   Layer     Connection
====== ========= ==================================================
PLUS   TopMetal1 top plate of the MIM, in the middle of the plate
MINUS  Metal5    bottom plate, on its 0.6 um rim left of the MIM
A      Metal1    lower contact row of the rppd (pin 1)
B      Metal1    upper contact row of the rppd (pin 2)
====== ========= ==================================================

The cells hold no substrate tie, so that the extraction keeps each
terminal's capacitance to the substrate apart from every port. The rppd's
substrate terminal is written on a net of its own in the schematic, because
the kit's LVS does not compare it. In ``signoff run signoff/lna24.toml
--only drc,lvs,pex,rebuilt`` (signoff 1.6c, 2026-12-25) every cell passed
drc, lvs and pex, and the rebuilt check held the six schematics and the
table of Section 5.2. ``make check-rules`` on the same tree found no N+
Activ in PWell in them and no Metal5 neighbour within 100 um of the plates.

5.2 Parasitics
~~~~~~~~~~~~~~

``make kit-parasitics`` runs ``signoff extract signoff/lna24.toml CELL``
for every cell, and ``python -m venstrip.cells.kit_parasitics
design/lna24.toml`` reads the six netlists and writes
``design/device_parasitics.toml``, which the rebuilt check holds equal to
the committed copy. Each capacitance is taken between a port and the
substrate (SUB) or between the two ports. The rppd's poly body is extracted
as a node of its own with no DC path. The full value eliminates it as a
floating node, and the direct value counts only the capacitors between the
two terminals. The MIM cells have no such node, so both values are equal.

The figures of the run of 2026-12-25 are listed below, in fF.

============== ============= ============= ============= ============
Cell           Bottom plate  Top plate     Across        Plate by
               (MINUS, A)    (PLUS, B)     the ports     hand
               to SUB        to SUB
============== ============= ============= ============= ============
mim_60x60      33.466        8.476         3.778         25.772
mim_40x40      16.649        5.591         2.350         11.680
mim_10p5x10p5  2.265         1.442         0.723         0.942
mim_75x75      49.825        10.639        4.944         39.954
rppd_2x1p7     0.353 (0.304) 0.353 (0.304) 0.039 (0.032)
rppd_10x2p1    1.533 (1.277) 1.533 (1.277) 0.176 (0.133)
============== ============= ============= ============= ============

The rppd figures are the full values, with the direct values in
parentheses. The capacitance across a MIM's ports lies in parallel with the
kit's model, and comes from the fringe of the TopMetal1 edge to the Metal5
rim.

Magic gives the top plate a substrate capacitance of a quarter of the
bottom plate's at 60 um and of 0.64 of it at 10.5 um. Its area lies wholly over the bottom plate and is
shielded, but the fringe of its edge is counted to the substrate although
the Metal5 rim reaches 0.93 um beyond it. The figure is therefore Magic's
estimate, and probably high.

5.3 Bottom plate by hand
~~~~~~~~~~~~~~~~~~~~~~~~

The parallel-plate part of the bottom plate is computed from the kit's ITF
stack. The oxides from the silicon surface to the underside of Metal5
(5.49 um) lie in series, with a sum of thickness over relative
permittivity of 1.287 um, which gives 6.881 aF/um2. The plate is the PCell's Metal5, 1.2 um longer and wider than
the MIM. The characteriser fits the four bottom plates as an area term and
a perimeter term by least squares, and the table's ``[plate]`` holds the
result: 7.136 aF/um2 and 27.527 aF/um, which are Magic's own Metal5
coefficients. The area term lies 3.7 % above the hand value. The run fails,
and writes no table, when the area term lies more than 10 % from the hand
value or when any plate lies more than 2 % off the fit. The fringe is
large at the small sizes, and the 10.5 um plate holds 2.4 times its
parallel-plate part.

The side halo does not change these figures. mim_60x60 and rppd_10x2p1,
read from their GDS into Magic with ``gds readonly true`` and extracted by
a script of the halo characterisation's settings with side halos of 8 and
50 um (2026-12-25, outside the build), gave the same capacitors to within
the printed digits.

5.4 Use in the benches
~~~~~~~~~~~~~~~~~~~~~~

The LNA's benches take the schematic netlist of lna24 with its three device
cells (hbt_pair, mirror, mim_array) replaced by signoff's extraction of each
(``build/extracted``, written by ``make extract-active``), and with every kit
device of ``design/lna24.toml`` given the figures of Section 5.2
(``venstrip/lna/views.py``). ``VENSTRIP_CELLS=schematic`` selects the
schematic views without these parasitics, and ``extracted`` is the default.
An extracted view whose ports or kit devices differ from the cell's
schematic (a stale extraction), a missing view, or a kit device that the
table does not list stops the bench. Parallel devices on the same ports are
compared by their summed size, as LVS merges them. A group of parallel
npn13G2 that the layout splits otherwise than the schematic takes the
schematic's devices, because the line map counts Q1's PCells as the
schematic draws them.

Each capacitor is placed from the device's node to VSS, because the LNA
ties the substrate to VSS, or across the device, as the table below gives
for the nodes of the line map.

======== ================ ============================ =======================
Device   Cell             To VSS (fF)                  Across (fF)
======== ================ ============================ =======================
C_in     mim_60x60        in 33.466, in_feed 8.476     in_feed to in 3.778
C_bias   mim_60x60        bias 8.476                   bias to VSS 3.778
C_st     mim_40x40        ST 5.591                     ST to VSS 2.350
C_dc     mim_10p5x10p5    out_feed 2.265, out 1.442    out to out_feed 0.723
R_st     rppd_2x1p7       none                         col_st to ST 0.032
R_feed   rppd_10x2p1      none                         VCC to VDEC 0.133
======== ================ ============================ =======================

The bottom plates of C_bias and C_st are on VSS, so their substrate
capacitance is shorted and left out. The kit's rppd model carries its own
capacitance from each end to its bn pin, so the resistors take only the
direct capacitance between their ends. An ac run of the model at 1 GHz,
with the far end and bn grounded, gave 1.478 fF at an end of R_feed and
0.300 fF at R_st against the table's full values of 1.533 and 0.353 fF
(``tests/test_lna_views.py``, 2026-12-25). Adding the table's values would
have counted that capacitance twice.

signoff's extraction ties a cell's untied substrate to node 0 through a
1 mohm resistor (Rsubstrate), which would put an ideal ground under every
device of mim_array. The benches merge that node into the cell's VSS port
and drop the resistor, so the cell's substrate capacitance is returned
through the LNA's own VSS. Each node that the extraction holds at 0 through
an Rfloat resistor is an rppd's poly body, which the kit's model already
carries, and it is deleted with its capacitors (below 0.5 fF each in mirror
and mim_array). The mim_array's units are held by the cell's own
extraction, and mim_75x75 serves only as the reference of its unit.

The split of the line nets places each of a cell's capacitors at the node
that ``design/lna24.toml`` gives the cell's port, and each kit device's
capacitor at the node of its pin. A plain capacitor on a line net that no
cell port or kit device places, and a terminal that the design and the line
map put at different nodes, stop the bench.
