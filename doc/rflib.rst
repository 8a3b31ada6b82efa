.. ===========================================================================
.. rflib.rst    datasheet of the line library cells
.. ===========================================================================

=========================
Venstrip line library
=========================

The line library holds straight coplanar waveguides on TopMetal2 of IHP
SG13G2. The slow-wave cells (swcpw) lay floating strips across the whole line
on a lower metal, Metal5 by default, which raise the capacitance per unit
length and leave the inductance nearly unchanged (High-Q Slow-Wave Coplanar
Waveguides, Section II). The plain cells (cpw) are the same lines without the
strips. The library also holds the substrate guard ring of Section 4 and
the pieces from which the LNA's lines are assembled: bends and tees
(Section 5), via transitions to the device pins (Section 6) and the GSG and
DC probe pads (Section 7), each characterised as Section 8 describes. Each
cell is drawn by a generator in ``venstrip/cells`` from its entry in
``design/rflib.toml``.

---------------
1 Cross-section
---------------

The line runs along x from 0 to its length. The lower ground starts at
y = 0, followed by the gap S, the signal of width Ws, a second gap S and the
upper ground of width Wg, so the total width is W = Ws + 2 S + 2 Wg. Strips
are SL long along the line, SS apart, and run from y = 0 to y = W. They are
centred in the cell, and their number is the length divided by SL + SS,
rounded down, so at least SS/2 is left at each end and abutted cells keep
the spacing.

The cross-sections of this release are listed in the table below. The
Metal5 slow-wave rows are the W = 45, 90 and 180 um rows of Table I of the
High-Q Slow-Wave Coplanar Waveguides paper, cpw_w90 is the plain CPW row of
its Table III, cpw_w180 is swcpw_w180 without strips, and cpw_w170 is the
plain CPW that the line model sizes to the impedance of swcpw_w180.
swcpw_tm1_w180 is the cross-section of swcpw_w180 over TopMetal1 strips,
swcpw_tm1_w170 a TopMetal1 cross-section sized by the model toward 40 ohm,
and cpw_w130 and cpw_w204 the plain CPWs sized to their impedances (the
line model datasheet, Section 3). swcpw_tm1_s110 and swcpw_tm1_s77 are the
TopMetal1 optima of the Table I study at W = 180 and 135 um, which the LNA
takes for its series lines and its stubs (Venstrip Table I sizing study,
Section 6). Each is drawn
250 um long, the paper's length, and 500 um long, and the two lengths give
the capacitance per unit length (the line model datasheet, Section 1.1). A
cell is named after its cross-section and length (swcpw_w180_l500). The two
LNA cross-sections carry their signal width in the name (s110, s77) instead
of the total width.

============== ======= ================ ====== ========= ========= ======== ======
Cross-         Kind    Ws/S/Wg          W      SL/SS     Strip     Strips   Slits
section                (um)             (um)   (um)      layer     250/500
============== ======= ================ ====== ========= ========= ======== ======
swcpw_w90      swcpw   28/21/10         90     1/3       Metal5    62/125   no
swcpw_w180     swcpw   20/55/25         180    1/3       Metal5    62/125   no
swcpw_w45      swcpw   10/7.5/10        45     1/3       Metal5    62/125   no
cpw_w90        cpw     35/7.5/20        90                                  yes
cpw_w180       cpw     20/55/25         180                                 no
cpw_w170       cpw     30/45/25         170                                 no
swcpw_tm1_w180 swcpw   20/55/25         180    1.64/3.36 TopMetal1 50/100   no
swcpw_tm1_w170 swcpw   70/25/25         170    1.64/5    TopMetal1 37/75    yes
cpw_w130       cpw     40/20/25         130                                 yes
cpw_w204       cpw     140/7/25         204                                 yes
swcpw_tm1_s110 swcpw   110.5/22.25/12.5 180    1.64/1.64 TopMetal1 76/152   yes
swcpw_tm1_s77  swcpw   77.5/18.75/10    135    1.64/1.64 TopMetal1 76/152   yes
============== ======= ================ ====== ========= ========= ======== ======

1.1 Layers
~~~~~~~~~~

The layers and the rules that bind them are given below (SG13G2 Layout Rules,
Sections 5.17, 5.22, 5.25 and 7.3).

========== ================= ============================================
Layer      Use               Rules checked by the generator
========== ================= ============================================
TopMetal2  signal, grounds   TM2.a 2.0 um, TM2.b 2.0 um, TM2.bR 5.0 um
                             beside a line over 5 um, Slt.c 30 um
Metal1     strips (option)   M1.a 0.16 um, M1.b 0.18 um, M1.e, M1.f
Metal2-5   strips            Mn.a 0.20 um, Mn.b 0.21 um, Mn.e 0.24 um,
                             Mn.f 0.60 um
TopMetal1  strips (option)   TM1.a 1.64 um, TM1.b 1.64 um
========== ================= ============================================

TM2.bR and the wide-line spaces are applied whatever the parallel run,
because cells are abutted into longer lines. Every edge lies on the 5 nm
grid. A parameter that breaks one of these rules is refused with the rule's
name, and no file of any cell is written.

1.2 Slits
~~~~~~~~~

A TopMetal2 conductor wider than 30 um needs slits (Slt.c), which the
generator draws only when the cell sets ``slits = true``. Magic's SG13G2
technology has no TopMetal2:slit layer, so each slit is drawn as an opening
in TopMetal2, 3 um wide and 40 um long with 10 um bridges. The 40 um run
keeps the slit under the 50 um parallel run of TM2.bR, and the bridges keep
every solid patch narrower than 30 um. The 35 um signal of cpw_w90 has one
row of slits along its centre line, five in 250 um. In a study run of the kit's
sg13g2_maximal deck on an unslitted copy of that cell, Slt.c.TM2 gave one
error, and the slitted cell is clean in the sign-off run below.

-------
2 Ports
-------

The ports are given in the table below.

====== ========= =====================================================
Port   Layer     Label
====== ========= =====================================================
S      TopMetal2 at both ends of the signal, one port name
VSS    TopMetal2 at x = 0 on each ground
====== ========= =====================================================

The two coplanar grounds are not tied inside the cell. They are two
labelled pieces of VSS that the level above joins, and the sign-off
configuration lists VSS under ``joined``. A tie under the signal would add
capacitance at every cell end.

-----------
3 Sign-off
-----------

The figures below come from ``signoff run signoff/rflib.toml`` on this tree
after ``make layouts schematics check-strips characterise check-study``
(signoff 1.6c, 2026-12-25), which ended ``SIGNOFF PASS`` with drc, lvs,
pex, lef, logic, spec, rebuilt and faults passing. Area and wiring
capacitance are signoff's own figures. The wiring capacitance is the sum of
every capacitor of signoff's extraction, strip to ground and strip to strip
included. The capacitance at S is printed by each cell's line bench, with
VSS and the substrate at ground and the floating strip nodes eliminated. Line figures (Z0, effective permittivity and Q) are
given in the line model datasheet.

=================== ========= =========== ==========
Cell                Area      Wiring C    C at S
                    (um2)     (fF)        (fF)
=================== ========= =========== ==========
swcpw_w90_l250      22500     343.05      54.61
swcpw_w90_l500      45000     685.03      107.62
swcpw_w180_l250     45000     594.94      45.35
swcpw_w180_l500     90000     1189.03     89.61
swcpw_w45_l250      11250     196.53      31.42
swcpw_w45_l500      22500     392.25      62.30
cpw_w90_l250        22500     102.46      47.57
cpw_w90_l500        45000     200.25      92.96
cpw_w180_l250       45000     107.70      33.00
cpw_w180_l500       90000     211.04      64.75
cpw_w170_l250       42500     116.41      41.71
cpw_w170_l500       85000     227.83      81.54
swcpw_tm1_w180_l250 45000     917.51      75.35
swcpw_tm1_w180_l500 90000     1829.10     149.55
swcpw_tm1_w170_l250 42500     803.91      167.56
swcpw_tm1_w170_l500 85000     1614.03     332.34
cpw_w130_l250       32500     125.63      50.93
cpw_w130_l500       65000     245.65      99.36
cpw_w204_l250       51000     204.29      140.96
cpw_w204_l500       102000    396.73      273.18
swcpw_tm1_s110_l250 45000     1880.56     232.56
swcpw_tm1_s110_l500 90000     3756.61     456.49
swcpw_tm1_s77_l250  33750     1413.89     173.21
swcpw_tm1_s77_l500  67500     2824.63     340.43
=================== ========= =========== ==========

The line bench computes C at S twice, once by ngspice at 1 GHz on the
extracted netlist and once by eliminating the floating nodes from the
capacitance matrix. The two agreed to the six printed digits for every cell
in this run. Note that signoff's extraction holds no lateral capacitance
from signal to ground for the 45 and 55 um gaps, and these figures are not
the line capacitance of the model, which adds the lateral part found with a
raised side halo.

3.1 Checks
~~~~~~~~~~

The strip count reads each slow-wave GDS, counts the strips on the strip
layer that cross the whole signal and compares the count with the one that
the cell's parameters give. It found 62 of 62 strips in each 250 um Metal5
cell and 125 of 125 in each 500 um one in this run. On TopMetal1 it found
50 of 50 and 100 of 100 for swcpw_tm1_w180, 37 of 37 and 75 of 75 for
swcpw_tm1_w170, and 76 of 76 and 152 of 152 for each of swcpw_tm1_s110
and swcpw_tm1_s77. Its fault,
strips_removed, builds the cells with a generator that draws no strips, and
the faults check of the same run showed it caught. Each line bench also
counts the floating strips of the extraction, and an own row holds the
count to the strip count of the parameters for a slow-wave cell and to 0
for a plain one.

----------------
4 Guard ring
----------------

guard_ring is a closed ring of p+ substrate tap (Activ in pSD with
contacts) under Metal1 to TopMetal2, which are joined on every level by via
arrays, so the ring ties the substrate around the LNA's devices with a low
resistance to the TopMetal2 ground. It holds no device. The ring of this
release is 4 um wide around a 40 by 40 um opening, and its parameters are
given in the table below.

============== ====== ==============================================
Parameter      Value  Rule
============== ====== ==============================================
inner_width    40 um  at least 2 um (TM2.b)
inner_height   40 um  at least 2 um (TM2.b)
ring_width     4 um   at least 2 um to hold a TopVia2, at most 30 um
                      (Slt.c)
============== ====== ==============================================

Its one port is VSS on TopMetal2 at the lower left corner. Its xschem
schematic and symbol (``xschem/guard_ring.sch`` and ``.sym``, written by
hand) hold that port alone, and xschem exports the LVS netlist. Magic places the
cut arrays, and its TopVia1 and TopVia2 areas are drawn 0.42 and 0.5 um
inside the ring because Magic's own arrays broke TV1.d by the ring's edge
in a first build. In ``make signoff`` on this tree (signoff 1.6c,
2026-12-25) the ring passed drc, lvs, pex and lef, with an area of
2309.8 um2, and signoff extracted no wiring capacitance from it.

-----------------
5 Bends and tees
-----------------

The bends and tees join the LNA's slow-wave lines. Each is drawn by a
generator in ``venstrip/cells`` (``bend.py`` and ``tee.py``) from its entry
in ``design/rflib.toml`` with the cross-section of the line that it joins,
over TopMetal1 strips of 1.64 um at 1.64 um spacing.

5.1 Drawing
~~~~~~~~~~~

A bend turns arm a, which enters along x at x = 0, through 90 degrees into
arm b, which leaves along y. The corner square is W by W. Every conductor
is cut at 45 degrees across its outer corner, so the signal keeps its width
Ws measured from the inner corner and the gap keeps S, both rounded outwards
to the 5 nm grid. A tee runs the series cross-section from port a to port b
and the stub cross-section from its upper side to port c. Its junction is
not mitred.

Each arm is given as a centre-line length, measured from the point where
the two centre lines cross to the arm's port. The centre-line length of a
bend is the sum of its two arms. An arm must reach past half the width
that it crosses and hold its ties, so it is at least W/2 + n (wt + SS)
for n ties of width wt. With two ties of 2 um this is 97.28 um across the
series section and 74.78 um across the stub section. The LNA's design file
asks for a bend of 40 um (B_st) and tee arms of 60 um (T_in, T_c), which
cannot be drawn in these cross-sections, so the cells of this release are
drawn at the round lengths next to the least ones. The cells are listed in
the table below.

================ ====== =================== ================ ======= ===========
Cell             Kind   Cross-section       Arms (um)        Ties    Signal area
                                                             per arm (um2)
================ ====== =================== ================ ======= ===========
bend_series      bend   swcpw_tm1_s110      100, 100         2       18699.95
bend_stub        bend   swcpw_tm1_s77       75, 75           2       9851.90
tee_series_stub  tee    s110 (a, b), s77    75, 75, 100      2       18662.41
                        (c)
================ ====== =================== ================ ======= ===========

The signal area is the drawn TopMetal2 area of the signal with the slits
taken out, from ``signal_area_um2`` in each generator, and the centre-line
lengths come from ``centre_line_um`` (run on this tree, 2026-12-25). By hand,
a bend without slits has a signal area of Ws (a + b) less the mitred
triangle, whose legs are Ws (2 - sqrt 2), and a tee one of Ws1 (a + b) +
Ws2 (c - Ws1/2). The tests hold both generators to these sums within
0.05 um2.

5.2 Ground ties
~~~~~~~~~~~~~~~

A line cell leaves its two grounds apart, but at a bend or a junction the
two grounds see different path lengths and would carry a slotline mode.
Each arm therefore ends, next to the corner square or the junction, in
``ties`` TopMetal1 strips of width ``tie_width`` that run under the whole
cross-section and meet both TopMetal2 grounds through TopVia2 arrays. In a
tee the ties of arms a and b join the lower ground to each upper ground, and
those of arm c join the two stub grounds, so every ground is tied across
every signal. Where two arms' ties meet at a corner, both are shortened by
SS/2 so that they stay SS apart in x and in y.

The other strips float, as in a line. In the arms they cross the whole
cross-section from the port. In the corner square of a bend, the half on
arm a's side of the diagonal holds strips across arm a, which end SS short
of the diagonal, and the other half the same strips turned. In a tee the
junction holds strips across the series signal, and those under the foot of
the stub end under its signal.

5.3 Rules
~~~~~~~~~

Besides the rules of the line cells (Section 1.1), the generators refuse
the parameters below with the rule's name, and no file of any cell is
written.

================== ================================================ ============
Check              Limit                                            Rule
================== ================================================ ============
tie width          at least 1.9 um, one 0.9 um cut with 0.5 um of   TV2.a, TV2.c
                   TopMetal1 around it
strip layer        TopMetal1, the layer that TopVia2 reaches        
arm length         at least W/2 + n (wt + SS) of the width crossed  
cross-section      W a multiple of 10 nm, so the centre line lies   3.1
                   on the 5 nm grid
solid TopMetal2    no patch wider than 30 um, by the deck's own     Slt.c
                   steps (shrink 3 and 12 um, grow 15 um) on the
                   drawn metal
================== ================================================ ============

Magic places the TopVia2 cuts, 0.9 um at 1.06 um spacing with 0.5 um inside
each contact area, which is the whole tie width over a ground (TV2.b and
TV2.d). The slits follow cpw.py (Section 1.2). In a bend each slit column
runs as an L path through the corner, a slit with two 20 um legs is centred
on each turn because a bridge there left a solid patch along the diagonal,
and a column that the mitre cuts stops one bridge half short of it. In a
tee the series columns run through the junction and the stub columns come
down to one bridge above the series signal's top column.

5.4 Ports
~~~~~~~~~

The ports are given in the table below.

====== ========= ===========================================================
Port   Layer     Label
====== ========= ===========================================================
S      TopMetal2 at the end of every arm's signal, one port name
VSS    TopMetal2 at the end of every arm's grounds
====== ========= ===========================================================

The grounds of a piece are joined inside it through the ties, so VSS is one
net in its extraction.

5.5 Sign-off and counts
~~~~~~~~~~~~~~~~~~~~~~~

In ``signoff run signoff/rflib.toml --only drc,lvs,pex,lef`` on this tree
after ``make layouts schematics`` (signoff 1.6c, 2026-12-25), the three
cells passed drc, lvs, pex and lef. Area and wiring capacitance are
signoff's own figures and are given in the table below. The piece benches
are described in Section 8.

================ ========= ==========
Cell             Area      Wiring C
                 (um2)     (fF)
================ ========= ==========
bend_series      36100     1267.85
bend_stub        20306     725.10
tee_series_stub  28500     1117.84
================ ========= ==========

The strip count reads each piece's GDS and sorts every TopMetal1 shape
under the signal into floating strips that cross the signal, floating
strips that end under it, and grounded ties, which must cross the signal
and hold a TopVia2 cut on a ground on each side of it. A cut under the
signal, or a tie that is grounded on one side only, fails. The expected
counts are the same sort applied to the generator's own drawing, whose tie
count must also be the arms times ``ties``. ``make check-strips`` on this
tree (2026-12-25) gave the counts in the table below.

================ ========= ======= =====
Cell             Crossing  Ending  Ties
================ ========= ======= =====
bend_series      20        48      4
bend_stub        16        34      4
tee_series_stub  18        23      6
================ ========= ======= =====

Note that a floating strip that ends under the signal is counted but not
measured, so a corner strip drawn short would pass.

--------------------
6 Via transitions
--------------------

A via transition takes the signal of a line down from TopMetal2 to the
metal of a device pin. It is the line's last few micrometres: the signal and
both grounds on TopMetal2 with the line's widths and gaps, and under the
signal a stack of plates, one on every metal from the landing metal to
TopMetal1, joined level by level by via areas that fill the stack's
footprint. The line abuts at x = 0, and the footprint runs from x = 0 to the
landing length, centred on the signal. The landing plate reaches past a pin
narrower than the footprint onto free area beside it. Magic places the cuts
of each via area (``drawing.contact`` with the contact types via1 to via4,
via5 for TopVia1 and via6 for TopVia2), and the generator is
``venstrip/cells/transition.py``.

The LNA lands on five metals, and the library holds one cell for each in
the series cross-section (110.5/22.25/12.5 um) and one in the stub
cross-section (77.5/18.75/10 um), all with a 6 by 6 um footprint, which
holds 3 by 3 TopVia2 cuts. The cells are listed in the table below.

=================== =========== ===============================================
Cell                Landing     Pins of the LNA
=================== =========== ===============================================
transition_m1       Metal1      rppd terminals (R_st, R_feed), mirror's BASE
transition_m2       Metal2      hbt_pair's C_RF and B_RF
transition_m3       Metal3      hbt_pair's E_RF
transition_m5       Metal5      cap_cmim bottom plate (C_in, C_dc)
transition_tm1      TopMetal1   cap_cmim top plate, reached through Vmim
transition_stub_tm1 TopMetal1   C_bias's top plate at the end of ST_in, in the
                                stub cross-section
=================== =========== ===============================================

The LNA's layout uses transition_m2, transition_m3, transition_m5,
transition_tm1 and transition_stub_tm1. transition_m1 is kept in the
library for an rppd or Metal1 pin at a line end.

6.1 Grounds
~~~~~~~~~~~

The grounds stay on TopMetal2 and do not come down beside the signal. The
pins that the LNA's lines end on have no ground metal next to them at a
fixed place (hbt_pair's VSS is on Metal2 and Metal4 at its substrate ties,
a cap_cmim's grounded plate is on Metal5, and Q1's emitter is reached through
TL_e), so a ground stack beside every signal stack would land on nothing at
most pins. The ground returns are drawn as the ground pieces of the line
map, between ground nodes where the layout has ground metal. A ground stack
would also put ground plates on the lower metals a few micrometres from the
pin, where the device's own wiring runs.

6.2 Rules
~~~~~~~~~

The generator refuses an entry that breaks one of the rules in the table
below, with a RuleError that names the rule (SG13G2 Layout Rules, Sections
3.1, 5.19 to 5.21, 5.24, 5.25 and 7.3).

======================================= ======================================
Rule                                    Check
======================================= ======================================
TopVia2 cut in the footprint            landing width at least 1.91 um: 0.9 um
(TV2.a, TV2.c, TV2.d)                   cut, 0.5 um enclosure and 5 nm of plain
                                        metal at the rim on each side
TM2.a                                   signal and ground at least 2 um, and
                                        the signal's end (landing length) too
TM2.b, TM2.bR                           gap at least 2 um, or 5 um beside a
                                        conductor wider than 5 um
Slt.c                                   landing and signal end at most 30 um
                                        in their narrower direction
TM1.a, M1.a, Mn.a                       each plate at least its metal's width
3.1                                     every length on the 5 nm grid
======================================= ======================================

A landing wider than the signal is refused as well, because TopMetal2 over
the stack would narrow the gap. Each via area is drawn inside the footprint
so that its cuts keep the larger of the two metals' enclosures: 45 nm for
Via1 to Via4, which with Magic's 5 nm border gives the 0.05 um endcap of
V1.c1 and Vn.c1 on every side, 0.32 um for TopVia1 (TV1.d 0.42 um with
Magic's 0.1 um border) and 5 nm for TopVia2, whose 0.5 um Magic's border
keeps. The 5 nm is there because Magic put a port label over a via area
that filled the whole landing on the metal above.

Magic draws Via1 to Via4 at a 0.29 um space both ways once an array
exceeds 3 by 3 cuts. V1.b1 and Vn.b1 ask that space in one direction only,
so an array drawn cut by cut could hold about 17 % more cuts on those
levels (12 by 14 in place of 12 by 12 in a 6 um footprint).

6.3 Ports
~~~~~~~~~

The ports are given in the table below.

====== ================= ================================================
Port   Layer             Label
====== ================= ================================================
S      TopMetal2         at x = 0 across the signal
S      landing metal     over the footprint, the same port
VSS    TopMetal2         at x = 0 on each ground
====== ================= ================================================

The two grounds are labelled pieces of VSS that the level above joins, as
in the line cells.

6.4 Figures
~~~~~~~~~~~

R is the sum over the levels of the stack of one cut's resistance over the
number of cuts, counted in the cell's GDS. The typical cut resistances are
those of the kit's ITF stack (9 ohm for Via1 to Via4, 2.2 ohm for TopVia1
and 1.1 ohm for TopVia2), which Magic's nominal extraction rules also hold.
The fast and slow columns take the low-end and high-end sets of Magic's
extraction rules (5, 1.0 and 0.5 ohm, and 20, 4.0 and 2.2 ohm). The kit's
digital flow configuration gives lower values (2, 0.4 and 0.22 ohm), which
are a router's estimate and lie below even the low-end set, so they are not
used. The plates' sheet resistance is left out of R. The Via1 to Via4
arrays are stacked cut over cut, so no current runs along Metal2 to Metal4,
and the spreading between arrays of other pitches in Metal5 and TopMetal1
is under 1 mohm by hand. The largest term left out is the current's
crowding from the 110.5 um signal into the 6 um stack in the TopMetal2 end,
about 0.011 ohm/sq x ln(110.5 / 6) / pi = 0.010 ohm by hand, which is 2 %
of R for the Metal1 landing and 8 % for TopMetal1.

L is the partial self-inductance of the stack as a solid bar of its
footprint, from the landing metal's mid-plane to TopMetal2's (ITF
thicknesses). It is the mutual inductance of two parallel filaments
averaged over every pair of points of the footprint, so it holds for a bar
as short as this one. A bundle of thin cuts has a little more inductance
than the solid bar.

C is the capacitance at S in signoff's extraction of the cell, with VSS and
the substrate as the other terminals. Signoff's extraction finds no
capacitance from the signal to the grounds across the 22.25 um gap, so the
whole C is to the substrate and is all direct.

The cuts column gives the cuts on each level from the bottom up, with the
number of Via1 to Via4 levels in parentheses. The figures below come from
``signoff extract signoff/rflib.toml CELL`` for each cell and ``python -m venstrip.lines.via_stack transition_m1
transition_m2 transition_m3 transition_m5 transition_tm1`` on this tree
(2026-12-25), and the same for transition_stub_tm1 (2026-12-26).

=================== ======== ======== ======== ======== ======== ====== ======
Cell                Height   Cuts     R typ    R fast   R slow   L      C
                    (um)     per      (ohm)    (ohm)    (ohm)    (pH)   (fF)
                             level
=================== ======== ======== ======== ======== ======== ====== ======
transition_m1       11.440   144 (4), 0.4333   0.2222   0.9111   3.191  15.345
                             36, 9
transition_m2       10.485   144 (3), 0.3708   0.1875   0.7722   2.785  13.789
                             36, 9
transition_m3       9.455    144 (2), 0.3083   0.1528   0.6333   2.366  12.731
                             36, 9
transition_m5       7.395    36, 9    0.1833   0.0833   0.3556   1.594  11.106
transition_tm1      5.300    9        0.1222   0.0556   0.2444   0.917  10.391
transition_stub_tm1 5.300    9        0.1222   0.0556   0.2444   0.917  7.694
=================== ======== ======== ======== ======== ======== ====== ======

Most of C is the TopMetal2 end of the signal. Extracted alone, without the
stack, the same 110.5 by 6 um end holds 9.41 fF, which is Magic's area and
perimeter capacitance of TopMetal2 by hand (663 um2 at 3.233 aF/um2 and
233 um at 31.175 aF/um). The stack itself adds 0.98 fF (TopMetal1) to
5.94 fF (Metal1). Note that the cell's C includes the fringe of the
signal's edge at x = 0, 3.44 fF, which is the line's once a line abuts
there, so a piece that is placed after a line carries about 3.4 fF less
than the table gives.

In ``signoff run signoff/rflib.toml --only drc,lvs,pex,lef`` (signoff 1.6c,
2026-12-25) every transition passed drc, lvs, pex and lef, each with an
area of 1080 um2 and a wiring capacitance of 18.14, 16.58, 15.52, 13.90 and
13.18 fF (Metal1 to TopMetal1 landing), which includes both grounds to the
substrate. The piece benches are described in Section 8.

--------------------
7 GSG and DC pads
--------------------

gsg_pad_s110 is the LNA's probe pad. Three 60 um TopMetal2 squares stand at
a 100 um pitch, ground, signal and ground, and each has a 46 um passivation
opening 7 um inside its metal. The signal pad tapers over 30 um, in six
5 um steps whose widths move linearly, into swcpw_tm1_s110, the LNA's
series cross-section (110.5/22.25/12.5 um). Each ground pad joins the
line's ground on its side through the taper's ground, which narrows from
20 um to the line's 12.5 um. The two grounds are not tied across the signal
inside the cell, as in the line cells, and the probe or the level above
joins them. dc_pads holds VCC, PD and VSS for a DC probe, on the same pitch
with the same pads and openings, and each pad has a 10 by 10 um TopMetal2
exit for the wiring. Both cells are drawn by ``venstrip/cells/pad.py``.

The pitch is the common GSG probe pitch for this band. The rules would let
60 um pads stand 65 um apart (TM2.bR), so the pitch is set by the probe and
not by the layout. The kit's deck checks Pad.fR as 7 um of metal beyond
every edge of the opening, and a first build with the 2.1 um of Pas.c gave
14 and 15 Pad.fR errors in the two cells in signoff's drc, so the opening
is held 7 um inside the metal.

No shield strips are drawn under the pad or the taper. The pad with its
taper is 90 um long, a small fraction of the guided wavelength at 24 GHz,
so it acts as a shunt capacitance at the probe, and the strips, whose
purpose is to add capacitance per unit length, would only raise it. Without
strips the pad piece has no floating nodes, so its direct and full
capacitance differ by the side halo alone.

7.1 Drawing
~~~~~~~~~~~

The taper's signal is over 30 um wide, so it is slit (Slt.c). Its slits
take the three columns of the line's own slits, 3 um wide, and run from
2 um past the pad's metal to 5 um before the line end, which meets the
5 um bridge at the start of an abutted line cell. The pads lie within the
opening's dfpad outline, where no slit is needed (Slt.e). Magic's glass
type writes the opening as Passiv (9/0) and dfpad (41/0) on one outline.
The parameters of both cells are given in the table below.

===================== ============ ======== ================================
Parameter             gsg_pad_s110 dc_pads  Rule checked by the generator
===================== ============ ======== ================================
pitch                 100 um       100 um   TM2.bR 5 um between the pads
size                  60 um        60 um    opening at least 30 um (Pad.aR)
                                            and at most 150 um (Pad.a1)
passivation_enclosure 7 um         7 um     at least 7 um (Pad.fR)
feed                  30 um                 at least 7 um (Pad.fR), taper
                                            slits at most 50 um (TM2.bR)
signal_width          110.5 um              TM2.a, Slt.c with slits
gap                   22.25 um              TM2.bR 5 um on every step
ground_width          12.5 um               TM2.a and Slt.c on every step,
                                            and the grounds must reach the
                                            ground pads
exit_width                         10 um    at least 7 um (Pad.eR)
exit_length                        10 um    at least 7 um (Pad.fR)
ports                              VCC, PD, distinct names, none gnd or 0
                                   VSS
===================== ============ ======== ================================

Every finger beside the taper's slits must be at least 2 um (TM2.a) and at
most 30 um (Slt.c) wide on every step. A parameter that breaks a rule is
refused with the rule's name, and no file of any cell is written. With
TM2.bR and Pad.fR met, the openings are at least 19 um apart, so Pad.bR
(8.4 um) and Pas.b (3.5 um) always hold.

7.2 Ports
~~~~~~~~~

The ports are given in the table below. Each is labelled on its pad's
opening and at the far end of its metal, with one port name.

============ ========= ===================================================
Cell         Port      Label
============ ========= ===================================================
gsg_pad_s110 S         signal pad and the line end (x = 90 um)
gsg_pad_s110 VSS       each ground pad and each ground at the line end
dc_pads      VCC       lower pad and its exit
dc_pads      PD        middle pad and its exit
dc_pads      VSS       upper pad and its exit
============ ========= ===================================================

7.3 Sign-off
~~~~~~~~~~~~

In ``signoff run signoff/rflib.toml --only drc,lvs,pex,lef`` on this tree
(signoff 1.6c, 2026-12-25) both cells passed drc, lvs, pex and lef. The
area and the wiring capacitance are signoff's own figures, given in the
table below.

============ ========= ==========
Cell         Area      Wiring C
             (um2)     (fF)
============ ========= ==========
gsg_pad_s110 23400     78.25
dc_pads      18200     60.20
============ ========= ==========

The piece benches of both cells are described in Section 8.

7.4 Capacitance and loss
~~~~~~~~~~~~~~~~~~~~~~~~

``python -m venstrip.lines.probe_pad gsg_pad_s110`` prints the pad's
capacitance at S three ways: signoff's extraction (``signoff extract``),
Magic with the side halo raised to twice the pads' 40 um gap, and the 2-D
field solution of the kit's typical ITF stack. The field solution sums the
cross-sections of the pad and of every stretch of the taper, slits
included, over their lengths, and gives each of the cell's two open ends
the edge fringe of the pad's own cross-section. The figures of its run on
this tree (2026-12-25) are given in the table below.

======================== ======== ======== ========
Source                   S to VSS S to sub Total
                         (fF)     (fF)     (fF)
======================== ======== ======== ========
signoff extract          0.00     33.23    33.23
Magic, 80 um side halo   1.10     31.56    32.65
field solution           0.83     30.52    31.35
======================== ======== ======== ========

Magic with the raised halo lies 4.2 % above the field solution. The
tolerance is 15 %, within which the two must agree in the command and in
its test, because the field solution leaves the passivation over the
opening in place and gives the ends a 2-D fringe. In the field solution
the 60 um signal pad alone holds 15.56 fF, of which 11.45 fF is its
parallel plate to the silicon (epsilon_0 A over the sum of t / epsilon_r
of the stack under TopMetal2, 2.784 um), and the two open ends hold
5.16 fF. With a line abutted the line end is no longer open, so the piece
in place holds about 29.31 fF, Magic's 32.65 fF less the line end's
3.35 fF.

The loss at 24 GHz is taken with the line model at the typical corner and
27 degC. Each stretch is a short line: the internal impedance of its metal
over its length, from the pad's centre where the probe lands, and its
shunt admittance, in which the capacitance to the substrate is in series
with the silicon branch of the Quasi-TEM Model for CPW on Silicon. The
figures are given in the table below, once with the field solution's
capacitance and once with it scaled to Magic's. C is Im(Y) / omega of the
shunt admittance.

============ ========= ======== ======== ===== ================
Capacitance  R         G        C        Q     Dissipated, 50
             (mohm)    (uS)     (fF)           ohm ports
============ ========= ======== ======== ===== ================
field        66.10     82.32    9.22     16.9  0.541 %
Magic        66.10     83.78    9.59     17.3  0.548 %
============ ========= ======== ======== ===== ================

Note that the silicon branch, which the line model draws from the
cross-section's half-space factor, carries the pad's 31 fF to the
substrate to the grounds as about 9 fF at 24 GHz, whereas the extraction
and the LNA benches take the same capacitance straight to ground.

------------------------
8 Piece characterisation
------------------------

Most of a slow-wave line's capacitance passes through its floating strips,
so each piece is characterised in the two parts that the post-layout
annotation needs. ``python -m venstrip.lines.pieces design/rflib.toml``
(run by ``make characterise``) reads signoff's extraction of every piece
(``signoff extract``) and Magic's with the side halo raised to twice the
widest gap of the piece, at least 50 um, and writes
``design/piece_capacitance.toml``, which signoff's rebuilt check holds equal
to a fresh build. At each port besides VSS it gives the direct part, which
passes through no floating node, and the part through the strips, both from
signoff's extraction, and the full capacitance to VSS, to the substrate and
to the other ports with the halo raised and the strips eliminated. The
figures of the table in fF are given below.

=================== ==== ======== ======== ======== ========
Cell                Port pex      pex      full to  full to
                         direct   strips   VSS      sub
=================== ==== ======== ======== ======== ========
bend_series         S    72.86    105.60   51.69    124.22
bend_stub           S    43.61    59.26    33.27    68.61
tee_series_stub     S    78.84    94.19    53.01    117.67
transition_m1       S    15.34    0        0.11     15.20
transition_m2       S    13.79    0        0.11     13.64
transition_m3       S    12.73    0        0.11     12.59
transition_m5       S    11.11    0        0.11     10.96
transition_tm1      S    10.39    0        0.11     10.25
transition_stub_tm1 S    7.69     0        0.13     7.53
gsg_pad_s110        S    33.23    0        1.10     31.56
dc_pads             VCC  20.07    0        0        19.63
dc_pads             PD   20.07    0        0.33     19.19
=================== ==== ======== ======== ======== ========

The ties of a bend or tee are grounded, so what couples the signal to them
is direct, and a bend's direct part is a larger share of its total than a
line's (0.41 against 0.27 for the series section). The total still follows
the line: a bend holds its line's capacitance per unit length over its
centre-line length within 5 %, which test_bend_holds_its_line_per_unit_length
checks on the committed tables. bend_series holds 178.46 fF against
179.15 fF by hand (0.8957 fF/um over 200 um) and 175.92 fF full against
176.01 fF, and bend_stub 102.87 against 100.33 fF and 101.88 against
98.39 fF. A tee's arms overlap in the junction, so no such sum holds for
it. The DC pads' full part to the other pad (0.33 fF) is in the
``others`` column of the table.

Each piece has a piece bench (``python -m venstrip.lines.piece_bench
CELL``), which signoff runs at every corner on its own extraction. It
prints the capacitance at each port from the reduced network and from an
ngspice AC run at 1 GHz with every other port at 0, the direct part, the
count of floating strips and the largest difference of the committed table
from the extraction. Own rows hold the strip count (the drawing's strips
less the ties), the table within 0.1 % and the ngspice run within 0.5 % of
the reduced network. A bend or tee arm also gets the series R at 24 GHz
and L that the LNA's ladders place for it, the line model's conductor
impedance over its centre-line length (without the strips' eddy and
charging loss, which the ladders add from the field solution). A
transition gets its via stack's R at the corner's set of cut resistances
and L (Section 6.4), and the GSG pad the R of its metal from the probe
point to the line end (Section 7.4). The DC pads' bench has only
capacitances and runs with no corner dependence. The figures of
``signoff sim signoff/rflib.toml`` of every piece bench on this tree
(2026-12-25), in which all 31 own rows of the pieces were met, are given
below.

=================== ============ ========= ========= ========= ======
Cell                Figure       tt        slow_hot  fast_cold Unit
=================== ============ ========= ========= ========= ======
bend_series         R at 24 GHz  0.194     0.261     0.132     ohm
bend_series         L            78.35     78.55     78.08     pH
bend_stub           R at 24 GHz  0.187     0.251     0.127     ohm
bend_stub           L            59.82     60.02     59.57     pH
tee_series_stub     R, arm a, b  0.073     0.098     0.050     ohm
tee_series_stub     L, arm a, b  29.38     29.46     29.28     pH
tee_series_stub     R, arm c     0.124     0.168     0.085     ohm
tee_series_stub     L, arm c     39.88     40.01     39.71     pH
transition_m1       R            0.433     0.911     0.222     ohm
transition_m2       R            0.371     0.772     0.188     ohm
transition_m3       R            0.308     0.633     0.153     ohm
transition_m5       R            0.183     0.356     0.083     ohm
transition_tm1      R            0.122     0.244     0.056     ohm
transition_stub_tm1 R            0.122     0.244     0.056     ohm
gsg_pad_s110        R at 24 GHz  0.066     0.086     0.046     ohm
=================== ============ ========= ========= ========= ======

The LNA's benches take each pad piece's capacitance from this table. The
pad node holds the cell's full capacitance (32.65 fF) less what the
feed's ladder carries (26.40 fF for 30 um of the series section), in place
of the earlier 19.6 fF estimate on top of the feed's own. The bends and
tees of the LNA's design file (a 40 um bend and 60 um tee arms) are shorter
than these cross-sections can be drawn (Section 5.1), so the LNA's benches
still place them from their centre-line lengths, and the match is tuned on
the drawn lengths in the next step.

