.. ===========================================================================
.. mim_array.rst    datasheet fragment of the decoupling array
.. ===========================================================================

====================
Decoupling array
====================

mim_array is C_dec of the LNA, the cap_cmim array that makes the RF short at
the end of ST_c and holds the supply node. Six 75 x 75 um cap_cmim units are
placed in two rows of three. The upper row is the bare decoupling. Each unit
of the lower row is in series with its own rppd, which makes the damping R-C
across the decoupling. The generator ``venstrip.cells.mim_array`` draws the
units and resistors with the kit's KLayout PCells (cmim and rppd of
SG13_dev) from the cell's entry in ``design/lna24_cells.toml``, adds the
wiring as plain boxes, and writes the xschem schematic from the same entry.

-------
1 Ports
-------

The ports are labelled in the top cell as listed below.

====== ========= =====================================================
Port   Layer     Connection
====== ========= =====================================================
VCC    TopMetal2 top plates (PLUS) of every unit, through row straps
GND    Metal5    bottom plates of the bare row and the rppd ends
====== ========= =====================================================

The bottom plates sit toward the substrate, so their substrate capacitance
lies across GND. The rppd bodies have no substrate tie in the cell, and
the level above ties the substrate.

--------
2 Layout
--------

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

---------
3 Damping
---------

A probe needle of about 1 nH resonates with the review's 33.8 pF (four
5625 um2 units) near 0.87 GHz, where the lead's characteristic impedance is
sqrt(L/C) = 5.4 ohm. With only the lead's 0.5 ohm, the resonance has a Q
of about 11 and the supply node peaks near 59 ohm (hand calculation).

A series R-C of the same size as the bare capacitance (n = 1) damps the
resonance best when R is about 1.4 times the characteristic impedance of
the lead and the bare part (Fundamentals of Power Electronics, Section
10.4.1). Three bare units (25.3 pF) and three damped units give 1 nH a
characteristic impedance of 6.3 ohm, so the optimum R is about 9 ohm. Three
rppd of 25 ohm in parallel give 8.3 ohm, which is near enough because the
peak changes slowly with R around its optimum. The damped branch is partly
resistive at 1 GHz, so the cell shows 34.6 pF there, close to the 33.8 pF
of the review. The sizing leaves R_feed out, so the damping still holds if
R_feed is made smaller.

------------------
4 Sign-off figures
------------------

The cell passes drc, lvs and pex in the sign-off run of
``signoff/lna24.toml`` at commit f5092a2 (signoff 1.6c, verdict
SIGNOFF OPEN with only the LNA's own rows open). LVS matches 9 devices and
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
