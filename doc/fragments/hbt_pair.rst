.. ===========================================================================
.. hbt_pair.rst    datasheet of the npn13G2 RF device and bias reference
.. ===========================================================================

=====================
HBT pair (hbt_pair)
=====================

The HBT pair holds the LNA's RF transistor Q1 and its bias reference QREF,
both npn13G2 with 0.07 x 0.9 um emitters. Q1 has six emitters and QREF one,
so with a shared base Q1 carries about six times the reference current. The
bias core feeds QREF as a diode from VCC through an rppd and carries its base
voltage to Q1's base through an rppd ballast, so the two bases meet outside
this cell. The emitter counts are set in ``design/lna24_cells.toml``, and
``venstrip/cells/hbt_pair.py`` draws the layout and writes the schematic from
that entry.

--------
1 Ports
--------

The ports are listed in the table below. Each is labelled on Metal2 in the
top cell.

======== ======================================= ==============================
Port     Connection                              Place
======== ======================================= ==============================
C_RF     collector of Q1 (both halves)           Metal2 bus above the row
B_RF     base of Q1 (both halves)                Metal2 bus below the row
C_REF    collector of QREF                       Metal2 pad above the C_RF bus
B_REF    base of QREF                            Metal2 pad below the B_RF bus
GND      every emitter and the substrate         Metal2 strip along the row
======== ======================================= ==============================

The substrate terminal of every device is tied to GND through a p+ tie at
each end of the emitter strip, so the level above must not tap the substrate
to a second ground.

------------
2 Placement
------------

The transistors are the kit's SG13_dev npn13G2 PCell, drawn by KLayout. One
PCell shares its base and collector among all its emitters, so a reference
emitter cannot sit inside Q1's PCell. Q1 is therefore drawn as two PCells of
three emitters (Q1A and Q1B) with QREF between them, and the centroid of Q1's
six emitters falls on QREF's emitter. Six single-emitter PCells would also be
possible, but each PCell brings its own collector-substrate junction and a
6.7 um wide outline, which would add collector capacitance and wiring at Q1's
24 GHz terminals for no gain in the model's matching. An odd RF count puts
the extra emitter in the left half, one emitter pitch (1.85 um) off the
common centroid.

The devices are placed in one row, 1 um apart between outlines, as listed in
the table below. The cell is 34.1 x 13.55 um.

====== ========== ========== ====================
Device Emitters   Role       First emitter x (um)
====== ========== ========== ====================
Q1A    3          RF         3.35
QREF   1          reference  14.75
Q1B    3          RF         22.45
====== ========== ========== ====================

The LVS schematic has one npn13G2 instance per PCell (Nx = 3, 1 and 3), with
the two halves of Q1 in parallel. LVS merges the halves and compares six
emitters against one, so a layout of 5 and 2 emitters fails against this
schematic. The LNA should instantiate the pair as a whole, so that its
simulation holds the two halves as drawn.

-----------
3 Sign-off
-----------

The figures below come from ``signoff run signoff/lna24.toml`` on this tree
(signoff 1.6c), which ended ``SIGNOFF OPEN`` with drc, lvs and pex passing
for hbt_pair and only the LNA rows open. The area is 462.06 um2 and the
wiring capacitance of signoff's extraction is 13.93 fF.

The ratio testbench runs on the extracted netlist. It feeds 0.75 mA into the
shared base and reference collector and holds C_RF at 1.1 V, so the
reference's collector current is the feed less both base currents. The
results at each corner are given in the table below.

========== ============ ============ ========
Corner     Ic of Q1     Ic of QREF   Ratio
           (mA)         (mA)
========== ============ ============ ========
tt         4.696        0.7417       6.331
slow_hot   4.587        0.7296       6.287
fast_cold  4.784        0.7476       6.399
========== ============ ============ ========

The ratio is 5.5 % above the area ratio of 6 at tt. At equal Vce the kit's
model gives 6.09, and the RF device's 1.1 V against QREF's 0.86 V adds the
rest. A reference current of 0.75 mA therefore gives about 4.7 mA in Q1 at
this Vce, above the 3.5 to 4 mA budget, and the bias core must size its
reference current (about 0.64 mA for 4 mA) or its ballast drop for that.

With 20 mismatch samples at tt the ratio spans 5.09 to 8.56, with a mean of
6.28 and a sigma of 0.86 (13.7 %). The kit's mismatch model gives every
npn13G2 instance an area factor with a sigma of 10 %, whatever its emitter
count, so QREF alone contributes about 10 % and each half of Q1 7 %. The
spread is therefore the model's, and the common-centroid placement does not
change it.

The rows of the specification are listed in the table below. The mismatch
window of 0.75 to 1.5 times the 6 to 1 target admits the model's spread and
still refuses a halved or doubled Q1 and swapped devices. The corner window
of 0.95 to 1.15 also refuses one emitter more or less.

================== =============== ===================== ==========
Row                Limits          Worst                 Status
================== =============== ===================== ==========
hbt_ratio          4.5 to 9.0      8.563 (tt sample 6)   met
hbt_ratio_corners  5.7 to 6.9      6.399 (fast_cold)     met
hbt_ic_rf          4.0 to 5.2 mA   4.784 mA (fast_cold)  met
hbt_ic_ref         0.70 to 0.75 mA 0.7476 mA (fast_cold) met
================== =============== ===================== ==========

A pytest runs the same testbench once at tt on the extracted netlist and
holds the ratio within 10 % of the emitter area ratio of 6. It fails on the
same netlist with QREF and one half of Q1 exchanged, and with one half of Q1
removed.
