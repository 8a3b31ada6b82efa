.. ===========================================================================
.. design_review.rst    findings of the design review and their tests
.. ===========================================================================

==========================================
Venstrip Design Review Findings and Tests
==========================================

The design review of the architecture raised seven findings against the plan
before any design work started. Three are blockers and four are majors. Each
finding is fixed in the plan and has a test or run that must show the fix
holds. The numbers below are those of the design review.

-----------
1 Summary
-----------

The findings, their severity and the state of their tests are listed in the
table below.

+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| No. | Finding                                         | Severity | Test          | Part of the order of work that brings it  |
+=====+=================================================+==========+===============+===========================================+
| 1   | No DC block at the RF input                     | blocker  | not built yet | step 5, LNA schematic with benches        |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 2   | Lines collapse their end nets in the extraction | blocker  | not built yet | step 6, LNA layout with post-layout       |
|     |                                                 |          |               | annotation                                |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 3   | Line capacitance counted twice or taken from    | blocker  | not built yet | step 2, line model and benches (split of  |
|     | nothing                                         |          | (split of C   | C, built), step 6, LNA layout with        |
|     |                                                 |          | built)        | post-layout annotation (annotation test)  |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 4   | Capacitance-implied length check fails clean    | major    | not built yet | step 6, LNA layout with post-layout       |
|     | nets and misses the stub fault                  |          |               | annotation and the stub fault             |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 5   | Vce of Q1 above BVceo with no check             | major    | not built yet | step 5, LNA schematic with benches        |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 6   | K bench cannot see the supply lead and the      | major    | not built yet | step 5, LNA schematic with benches        |
|     | decoupling resonance                            |          |               |                                           |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 7   | An NMOS mirror cannot feed the reference npn    | major    | not built yet | step 5, LNA schematic with benches        |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+

None of the seven tests exists yet. Steps 1 and 2 of the order of work (the
architecture, Section 9) are built: the repository, the slow-wave and plain
CPW line cells, the strip count with its strips_removed fault, the line
library through signoff, and the line model with its benches. They bring
none of the seven tests, and step 2 brings the split of C that the test of
finding 3 needs.

------------
2 Findings
------------

2.1 Finding 1, no DC block at the RF input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** RFIN reached the base through TL_in and TL_b with no DC
block, and an ngspice port holds its node at 0 V through 50 ohm in every
analysis. The base sat at 21 mV and Q1 was off in the sp, noise and p1db
benches, while the op bench (no ports) still showed 4 to 5 mA.

**Fix.** C_in, a cap_cmim DC block of about 1 pF, is placed between the RFIN
pad and TL_in. Its loss and plate capacitance are carried in the match and NF
budgets. The op bench terminates both RF ports as the sp bench does.

**Test.** At every corner the icc of the op bench and of the sp bench's
operating point must agree within 1 %, with the base near Vbe. This test is
not built yet and comes with step 5 (LNA schematic with benches).

2.2 Finding 2, lines collapse their end nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** A line is a wire to LVS, so TL_e put the emitter of Q1 on
GND and ST_c put the collector on the decoupling node. Ladders inserted
between end points of one net then shorted the emitter line and the collector
feed, and S11 rose to -6.8 dB with no degeneration.

**Fix.** The layout generator writes a line map that places every device
terminal and pad on a line end. The annotator creates one node per map node,
moves each device terminal to its node and inserts the ladders between those
nodes (the architecture, Section 6). The annotated line graph must equal the
line graph of the simulation netlist.

**Test.** A pytest on a small netlist in tests/cases must show the emitter of
Q1 reaching GND only through the TL_e ladder. At tt the post-layout S21 at
24 GHz must lie within 1.5 dB of the schematic run. This test is not built
yet and comes with step 6 (LNA layout with post-layout annotation).

2.3 Finding 3, line capacitance counted twice or taken from nothing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** C_pex folded the floating strips into a series path while
the extraction keeps every strip as a node, so subtracting it left -29 % and
keeping the strip nodes counted about 37 % too much (a quarter-wave stub
moves from 24 to about 20.5 GHz). TL_e lies wholly on GND and has no
capacitance in the extraction, so its subtraction gave -100 %.

**Fix.** C_pex is characterised in two parts, the direct capacitance to
ground (C_pex_direct) and the path through the strips. The annotator deletes
strip nodes with their capacitors, takes out C_pex_direct alone, takes out
nothing for a line on GND and places the characterised pad, tee and bend
capacitance at their map nodes. Every run checks that each extracted
capacitance appears exactly once.

**Test.** An extracted slow-wave line between two pads, once annotated, must
match the ladder plus the separately extracted pads within 1 % from 10 MHz to
40 GHz, with a remainder within 5 % of the pads' capacitance. The op and sp
benches must finish on the clean LNA at tt. This test is not built yet. The
split of C comes with step 2 (line model and benches), and the annotation
test comes with step 6 (LNA layout with post-layout annotation). The split
itself is built: the line characterisation keeps C_pex_direct and the path
through the strips for every cross-section, with the strip nodes eliminated
exactly (the line model datasheet, Section 1.1).

2.4 Finding 4, capacitance-implied length check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** A 60 um pad adds about 19 fF, the capacitance of about
170 um of line, so a clean input net implied 13 to 22 % more length than the
map against a 3 % limit. Because the generator writes both the map and the
layout, a stub cut by 30 % in the generator still passed, and an open stub of
20 degrees cut by 30 % moves S11 by at most about 0.07 in magnitude.

**Fix.** The capacitance-implied length check is removed. A line LVS measures
the signal length, width, gap and ground width of each line in the GDS
against design/lna24.toml within 1 %. The stub fault has two entries, one on
the line LVS and one on the spec row that the stub moves. If no row moves,
the second entry is kept as a listed miss with its analysis, and the design
is not made more sensitive to catch it.

**Test.** The clean build must pass the line LVS. The stub patch must fail it
with the name of the stub and both lengths, and a missing or garbled design
file must also fail it. This test is not built yet and comes with step 6
(LNA layout with post-layout annotation and the stub fault).

2.5 Finding 5, Vce above BVceo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** ST_c is about 1 ohm, so Vce of Q1 was 1.64 V at fast_cold
and 1.50 V at tt, above the process minimum BVceo of 1.4 V, and the RF swing
adds 0.2 to 0.28 V. The kit model reverses the base current of npn13G2 at
4.5 mA near 1.64 V, and nothing failed because signoff does not check device
voltages.

**Fix.** R_feed, an rppd of about 50 to 56 ohm between the VCC pad and C_dec,
drops at least 0.25 V at the fast corner. The binding row vce_max (1.4 V) is
locked in the specification. Vce at slow_hot stays near 1.1 V, so P1dB is
checked at that corner.

**Test.** At the three corners the op bench must print vce_v of at most 1.4 V
with ib_ua above zero, and p1db at slow_hot must still meet -20 dBm. This
test is not built yet and comes with step 5 (LNA schematic with benches).

2.6 Finding 6, K bench and the supply lead
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** signoff feeds a deck from an ideal {vdd}, so the source
held the decoupling node and its damping never mattered. On a probe station a
needle of about 1 nH resonates with C_dec (four 5625 um2 units, 33.8 pF) near
0.87 GHz, where the current gain of the HBT is in the hundreds.

**Fix.** The sp bench feeds VCC through 0.5 ohm and 0.5, 1 and 3 nH in turn
and prints the lowest K and mu over the three leads. A damping R-C is placed
across the decoupling.

**Test.** For each lead at every corner k_min must stay above 1 from 10 MHz
to 40 GHz, and a test copy without the damping branch must show k_min
falling. This test is not built yet and comes with step 5 (LNA schematic with
benches).

2.7 Finding 7, NMOS mirror and the reference npn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** Qref is diode-connected with its emitter at ground and
needs current sourced from VCC. An NMOS mirror can only sink current, so it
pulled the reference node toward 0 V, and an NMOS in the reference emitter
would break the Vbe match with Q1.

**Fix.** The reference current flows from VCC through an rppd into Qref, and
an sg13_lv_nmos source follower supplies the base currents as a beta helper.

**Test.** At the three corners the op bench must print an Ic of Q1 between 4
and 5 mA and a reference current within 15 % of nominal. This test is not
built yet and comes with step 5 (LNA schematic with benches). The mirror cell
itself comes earlier, with step 4.
