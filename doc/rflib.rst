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
strips. The library also holds the substrate guard ring of Section 4. Each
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

--------------------
5 GSG and DC pads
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

5.1 Drawing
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

5.2 Ports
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

5.3 Sign-off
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

The piece bench of gsg_pad_s110 (``venstrip.lines.piece_bench``) was not
run here.

5.4 Capacitance and loss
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
