.. ===========================================================================
.. rules.rst    datasheet of the latch-up and wide-line measurements
.. ===========================================================================

==============================
Venstrip own rule measurements
==============================

Two rules of the SG13G2 layout rules are measured from the GDS by the
project itself, beside the kit's DRC in sign-off. Each measurement reads
every top cell of the GDS files it is given, flattens it, and prints one
table with the worst margin of each cell. A margin is positive when the cell
keeps the rule. The exit status is 1 when a margin is negative or when a
file, a layer definition or a result cannot be read or decided.

-------------
1 Commands
-------------

Both commands take GDS files or folders of GDS files, and the kit with
``--kit`` (ihp-sg13g2 by default). They need the ``klayout`` Python package.

======================================================= ===========================
Command                                                 Rule
======================================================= ===========================
``python -m venstrip.rules.latchup build/gds``          LU.b
``python -m venstrip.rules.wide_spacing build/gds``     M1.e, M1.f, Mn.e, Mn.f,
                                                        TM2.bR
======================================================= ===========================

------------
2 Latch-up
------------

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

------------------------
3 Wide-line spacing
------------------------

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

---------------------------
4 Results on the line cells
---------------------------

The results below were printed by the two commands on ``build/gds``, built
from commit a6c529f by ``python -m venstrip.cells.build design/rflib.toml
--build build`` (the command of ``make layouts``). No line cell holds Activ, so
LU.b printed "no N+ Activ in PWell" for all 20 cells and measured none. The
wide-line measurement printed the table below.

=================== ========= ====== ========== ============= ===========
Cell                Layer     Rule   Space (um) Required (um) Margin (um)
=================== ========= ====== ========== ============= ===========
cpw_w130_l250       TopMetal2 TM2.bR 20.000     5.000         15.000
cpw_w130_l500       TopMetal2 TM2.bR 20.000     5.000         15.000
cpw_w170_l250       TopMetal2 TM2.bR 45.000     5.000         40.000
cpw_w170_l500       TopMetal2 TM2.bR 45.000     5.000         40.000
cpw_w180_l250       TopMetal2 TM2.bR 55.000     5.000         50.000
cpw_w180_l500       TopMetal2 TM2.bR 55.000     5.000         50.000
cpw_w204_l250       TopMetal2 TM2.bR 7.000      5.000         2.000
cpw_w204_l500       TopMetal2 TM2.bR 7.000      5.000         2.000
cpw_w90_l250        TopMetal2 TM2.bR 7.500      5.000         2.500
cpw_w90_l500        TopMetal2 TM2.bR 7.500      5.000         2.500
swcpw_tm1_w170_l250 TopMetal2 TM2.bR 25.000     5.000         20.000
swcpw_tm1_w170_l500 TopMetal2 TM2.bR 25.000     5.000         20.000
swcpw_tm1_w180_l250 TopMetal2 TM2.bR 55.000     5.000         50.000
swcpw_tm1_w180_l500 TopMetal2 TM2.bR 55.000     5.000         50.000
swcpw_w180_l250     Metal5    M5.e   3.000      0.240         2.760
swcpw_w180_l250     TopMetal2 TM2.bR 55.000     5.000         50.000
swcpw_w180_l500     Metal5    M5.e   3.000      0.240         2.760
swcpw_w180_l500     TopMetal2 TM2.bR 55.000     5.000         50.000
swcpw_w45_l250      Metal5    M5.e   3.000      0.240         2.760
swcpw_w45_l250      TopMetal2 TM2.bR 7.500      5.000         2.500
swcpw_w45_l500      Metal5    M5.e   3.000      0.240         2.760
swcpw_w45_l500      TopMetal2 TM2.bR 7.500      5.000         2.500
swcpw_w90_l250      Metal5    M5.e   3.000      0.240         2.760
swcpw_w90_l250      TopMetal2 TM2.bR 21.000     5.000         16.000
swcpw_w90_l500      Metal5    M5.e   3.000      0.240         2.760
swcpw_w90_l500      TopMetal2 TM2.bR 21.000     5.000         16.000
=================== ========= ====== ========== ============= ===========

The smallest margin is 2.000 um, at the 7 um gaps of cpw_w204. The slits in
the grounds and signals of the slit cells are 3 um wide and 40 um long, so
their run stays under the 50 um of TM2.bR and they are not measured by it.
A slit longer than 50 um would break TM2.bR.
