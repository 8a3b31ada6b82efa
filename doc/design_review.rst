.. ===========================================================================
.. design_review.rst    findings of the design reviews and their tests
.. ===========================================================================

==========================================
Venstrip Design Review Findings and Tests
==========================================

The architecture was reviewed four times. The first review raised seven
findings against the plan before any design work started. The second, after
the line cells and the line model had landed, raised five more, and a second
reading of the plan (Cases from a second review of the plan) raised five
cases. The third took the signed-off LNA schematic and raised five findings
(13 to 17), and the fourth read the plan as changed for the layout and
raised five more (18 to 22). Each finding is fixed in the plan and has a
test or run that must show the fix holds. The numbers below are those of
the design review and of that reading.

-----------
1 Summary
-----------

The findings, their severity and the state of their tests are listed in the
table below.

+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| No. | Finding                                         | Severity | Test          | Part of the order of work that brings it  |
+=====+=================================================+==========+===============+===========================================+
| 1   | No DC block at the RF input                     | blocker  | built         | step 6, LNA schematic with benches        |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 2   | Lines collapse their end nets in the extraction | blocker  | built (split  | step 6, split of the schematic's LVS      |
|     |                                                 |          | of line nets) | netlist; step 10, post-layout annotation  |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 3   | Line capacitance counted twice or taken from    | blocker  | not built yet | step 2, line model (split of C, built),   |
|     | nothing                                         |          | (split of C   | step 10, post-layout annotation           |
|     |                                                 |          | built)        | (annotation test)                         |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 4   | Capacitance-implied length check fails clean    | major    | not built yet | step 9, LNA layout with line LVS and the  |
|     | nets and misses the stub fault                  |          |               | stub fault                                |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 5   | Vce of Q1 above BVceo with no check             | major    | built         | step 6, vce_max rows; step 7, ip1db_min   |
|     |                                                 |          |               | and ip1db_range at 1.35 V and 85 degC     |
|     |                                                 |          |               | among every point                         |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 6   | K bench cannot see the supply lead and the      | major    | built         | step 6, LNA schematic with benches        |
|     | decoupling resonance                            |          |               |                                           |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 7   | An NMOS mirror cannot feed the reference npn    | major    | built         | step 5, bias core: rows mirror_ic and     |
|     |                                                 |          |               | mirror_iref                               |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 8   | The line ladder conducts at DC and halves the   | blocker  | built (ladder | step 3, line model; step 6, LNA op bench  |
|     | simulated bias current                          |          | part)         | with lines shorted (listed miss)          |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 9   | The follower bias starves, and no series enable | blocker  | built (bias   | step 5, bias core: rows mirror_ic,        |
|     | works                                           |          | current and   | mirror_iref, ic_off; step 6, Vce          |
|     |                                                 |          | PD off)       |                                           |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 10  | Gain and stability budgets cannot both be met   | major    | built         | step 6, LNA schematic with benches        |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 11  | Bias budget figures point at the wrong worst    | minor    | built         | step 5, current span in mirror_ic;        |
|     | case                                            |          | (current      | step 6, vce_max at every supply and       |
|     |                                                 |          | span)         | temperature                               |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 12  | The line model's only outside check is wrong    | major    | built         | step 3, field solution; step 6, raised-C  |
|     | for thick metal, and the line C is uncertain    |          |               | LNA rows                                  |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 13  | The layout's parasitics take about 1.8 dB of    | blocker  | built         | step 8, pieces and extracted device cells |
|     | S21 at the slow corner                          |          |               | in the benches, match tuned at slow_hot;  |
|     |                                                 |          |               | S21 misses, listed                        |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 14  | Locked S21 and current rows with mismatch       | major    | built         | step 7, the four locked rows;             |
|     | samples judged at tt alone                      |          |               | s21_min_mismatch missed at slow_hot,      |
|     |                                                 |          |               | listed                                    |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 15  | The raised line capacitance is held at tt alone | major    | built         | step 8, rows with the field-solution C at |
|     |                                                 |          |               | slow_hot and fast_cold; two miss, listed  |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 16  | Every ladder's ground port is ngspice's global  | blocker  | built         | step 7, ladder port and ground net        |
|     | ground                                          | (after   |               | renamed, ground-return test               |
|     |                                                 | layout)  |               |                                           |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 17  | Vce passes BVceo under the RF swing at          | minor    | built         | step 7, p1db bench's Vce peaks and base   |
|     | compression                                     |          |               | impedance                                 |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 18  | Pieces counted twice or not at all in the       | blocker  | part built    | step 8, pieces characterised in two       |
|     | annotation                                      |          | (piece table) | parts; step 10, annotation                |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 19  | Remainder capacitance on a line net has no      | blocker  | part built    | step 8, extracted device cells in the     |
|     | place                                           |          | (cells and    | benches; step 10, remainder placed by the |
|     |                                                 |          | kit devices)  | line LVS's cut copy                       |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 20  | No netlist carries a ground-return inductance   | major    | built         | step 8, ground pieces; step 9, each       |
|     |                                                 |          |               | computed from the layout's drawn straps   |
|     |                                                 |          |               |                                           |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 21  | Met schematic items turn into misses once the   | major    | built         | step 8, schematic items judged with the   |
|     | pieces are in                                   |          |               | pieces; six narrowed rows                 |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 22  | A settled P1dB at every supply and temperature  | minor    | built         | step 7, settled staircase, its time and   |
|     | does not fit the CI budget                      |          |               | the own row's points                      |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 23  | S11 and NF were not held over the mismatch      | major    | built         | step 7, s11_max_mismatch and              |
|     | samples, and Q1's area spread moved the match   |          |               | nf_max_mismatch; Q1 in six PCells, bias   |
|     |                                                 |          |               | fed from VDEC                             |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+
| 24  | The documents named the wrong cells for the     | minor    | documented    | line model, Sections 1.3 and 2; LNA       |
|     | narrow grounds' loss and gave the line C with   |          |               | datasheet, Sections 3 and 4.1; README     |
|     | its substrate part whole                        |          |               |                                           |
+-----+-------------------------------------------------+----------+---------------+-------------------------------------------+

The step numbers are those of the order of work (Venstrip architecture,
Section 9). Steps 1 to 5 are built: the line cells, the line model with its
field solution and strip loss, the Table I study, and the device cells (the
HBT pair, the bias core with its power-down switch, the decoupling array and
the guard ring). So are step 6, the LNA's schematic with its op, op_off, sp
and noise benches, and step 7, its P1dB bench, the emitter faults and the
mismatch samples at every corner (Venstrip 24 GHz LNA). So is step 8: the
pieces are drawn and characterised (Venstrip line library, Sections 5 to 8),
the kit devices' parasitics are characterised (Venstrip LNA device cells,
Section 5), and the benches carry the pieces, ground returns and the
extracted device cells, with the match tuned on them (Venstrip 24 GHz LNA,
Sections 4.8 and 6). Step 9 has begun: the LNA is laid out whole from its
design file, clean in DRC, LVS and extraction, and its ground returns and
the wires to Q1 are computed from the drawn straps (Venstrip 24 GHz LNA,
Section 2.2). Its line LVS and the annotation of the extraction come next.

The cases of the second reading and their state are listed in the next
table. Every case held for the plan as it then stood, and the plan was
changed for each.

+------+---------------------------------------------------+---------------+------------------------------------------------------+
| Case | Case                                              | State         | Where it stands                                      |
+======+===================================================+===============+======================================================+
| 1    | A short across a line, or a device at the wrong   | not built yet | line LVS with connectivity, step 9; venstrip:cell:   |
|      | end, passes every check                           |               | lna24 in signoff/pending                             |
+------+---------------------------------------------------+---------------+------------------------------------------------------+
| 2    | The bias starves at 1.35 V and -40 degC           | built         | bias core, step 5; row mirror_ic at 1.35 and 1.65 V  |
|      |                                                   |               | with -40 and 85 degC, make signoff of 2026-12-25     |
+------+---------------------------------------------------+---------------+------------------------------------------------------+
| 3    | Bends, tees and pads have no series L or R        | built (sche-  | series R-L in the schematic's benches, step 6;       |
|      |                                                   | matic)        | annotation, step 10, venstrip:cell:lna24             |
+------+---------------------------------------------------+---------------+------------------------------------------------------+
| 4    | Vce is sized at the fast corner but is highest    | built         | vce_max_range own row, step 6, worst 1.349 V at      |
|      | at the slow one                                   |               | slow_hot, 85 degC, 1.65 V                            |
+------+---------------------------------------------------+---------------+------------------------------------------------------+
| 5    | The slow-wave model has no shield loss, so        | built         | strip eddy and charging loss in R(f), step 3         |
|      | q_ratio can pass falsely                          |               | (line model datasheet, Section 1.4); q_ratio 1.180   |
|      |                                                   |               | to 1.263 with it, venstrip:stretch:q_ratio           |
+------+---------------------------------------------------+---------------+------------------------------------------------------+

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
operating point must agree within 1 %, with the base near Vbe. C_in (5.4 pF)
is in the design file, and test_op_bench_matches_the_sp_operating_point
(tests/test_lna_second.py) found the two equal at all three corners, with
Vbe of 0.80 to 0.91 V.

2.2 Finding 2, lines collapse their end nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** A line is a wire to LVS, so TL_e put the emitter of Q1 on
VSS and ST_c put the collector on the decoupling node. Ladders inserted
between end points of one net then shorted the emitter line and the collector
feed, and S11 rose to -6.8 dB with no degeneration.

**Fix.** The layout generator writes a line map that places every device
terminal and pad on a line end. The annotator creates one node per map node,
moves each device terminal to its node and inserts the ladders between those
nodes (Venstrip architecture, Section 6). The annotated line graph must equal
the line graph of the simulation netlist.

**Test.** A pytest on a small netlist in tests/cases must show the emitter of
Q1 reaching VSS only through the TL_e ladder. At tt the post-layout S21 at
24 GHz must lie within 1.5 dB of the schematic run. The split is built for
the schematic's LVS netlist, where the lines are wires as in the
extraction, and test_annotate.py holds the emitter case, a terminal that no
place holds, a place that no terminal matches and two devices on one place
of count 1. The post-layout comparison comes with the annotation.

2.3 Finding 3, line capacitance counted twice or taken from nothing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** C_pex folded the floating strips into a series path while
the extraction keeps every strip as a node, so subtracting it left -29 % and
keeping the strip nodes counted about 37 % too much (a quarter-wave stub
moves from 24 to about 20.5 GHz). TL_e lies wholly on VSS and has no
capacitance in the extraction, so its subtraction gave -100 %.

**Fix.** C_pex is characterised in two parts, the direct capacitance to
ground (C_pex_direct) and the path through the strips. The annotator deletes
strip nodes with their capacitors, takes out C_pex_direct alone, takes out
nothing for a line on VSS and places the characterised pad, tee and bend
capacitance at their map nodes. Every run checks that each extracted
capacitance appears exactly once.

**Test.** An extracted slow-wave line between two pads, once annotated, must
match the ladder plus the separately extracted pads within 1 % from 10 MHz to
40 GHz, with a remainder within 5 % of the pads' capacitance. The op and sp
benches must finish on the clean LNA at tt. The annotation test is not built
yet. The split itself is built: the line characterisation keeps C_pex_direct
and the path through the strips for every cross-section, with the strip
nodes eliminated exactly (Venstrip line model, Section 1.1).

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
file must also fail it. This test is not built yet and comes with the LNA
layout.

2.5 Finding 5, Vce above BVceo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** ST_c is about 1 ohm, so Vce of Q1 was 1.64 V at fast_cold
and 1.50 V at tt, above the process minimum BVceo of 1.4 V, and the RF swing
adds 0.2 to 0.28 V. The kit model reverses the base current of npn13G2 at
4.5 mA near 1.64 V, and nothing failed because signoff does not check device
voltages.

**Fix.** R_feed, an rppd of about 50 to 56 ohm between the VCC pad and C_dec,
drops the supply so that Vce stays at or under 1.4 V. The binding row
vce_max (1.4 V) is locked in the specification. R_feed is sized at the
highest Vce over every corner and temperature at 1.65 V (finding 11 and
case 4).

**Test.** The op bench must print vce_v of at most 1.4 V with ib_ua above
zero at every corner, supply and temperature, and p1db at slow_hot must
still meet -20 dBm. The rows vce_max and vce_max_range hold the schematic
(worst 1.349 V at slow_hot, 85 degC and 1.65 V, with R_feed of 61.5 ohm at
tt), and ib_range holds the base current at 1.65 uA or more. The p1db
bench holds ip1db_min at the three corners, -14.80 dBm at slow_hot (85 degC,
1.35 V, the point that the finding names), and the own row ip1db_range at
1.35 V with -40 and 85 degC at every corner, worst -15.91 dBm at slow_hot,
-40 degC and 1.35 V. Both are in the sign-off run of CI on the tree of
step 8. On the tree of step 9 they are -14.47 and -15.71 dBm on the
schematic netlist (Venstrip 24 GHz LNA, Section 4.7). The run of the tree of step 7 held
1.65 V as well, where every point lay 1.9 to 3.1 dB higher.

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
falling. The sp bench feeds VCC through 0.5 ohm and 0.5, 1 and 3 nH in turn,
and k_min and k_min_range hold the schematic (worst 1.027 at slow_hot,
-40 degC and 1.35 V). The copy without the damping branch was not run.

2.7 Finding 7, NMOS mirror and the reference npn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** Qref is diode-connected with its emitter at ground and
needs current sourced from VCC. An NMOS mirror can only sink current, so it
pulled the reference node toward 0 V, and an NMOS in the reference emitter
would break the Vbe match with Q1.

**Fix.** The reference current flows from VCC through an rppd into Qref. The
source follower first added as a beta helper was removed again by finding 9.

**Test.** The op bench must hold Q1's current and the reference current
within their budgets at every corner, supply and temperature. Built with the
bias core: the own rows mirror_ic and mirror_iref hold both at every corner
with the supply at 1.35 and 1.65 V and -40 and 85 degC (finding 9).

2.8 Finding 8, the line ladder conducts at DC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The ladder wrote the oxide loss (tan delta 1e-3, set at
24 GHz) as resistors in parallel with the oxide capacitors, about 19 uS per
mm from the signal to ground at DC. On the base net, fed only through the
ballast, this leak took several times Q1's base current, and a
representative LNA drew half its current.

**Fix.** Each oxide capacitor carries its loss as a resistor in series,
R = tan delta / (omega0 C), in the ladder and in the analytic model alike.

**Test.** test_ladder_is_open_at_dc runs an ngspice .op on the ladder of
every cell of the library and holds the DC resistance from each port to
ground above 1 Tohm. test_parallel_form_leaks_at_dc holds the first form of the
ladder under 10 Mohm on the same test, which shows the test's reach, and
test_series_loss_keeps_s_at_24_ghz holds every S-parameter at 24 GHz within
0.01 of the first form. The LNA's op bench with
the ladders against the same netlist with every line shorted (within 0.5 %)
comes with the LNA schematic.

2.9 Finding 9, follower bias and enable switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** An sg13_lv_nmos follower as the beta helper stacks its Vgs
on Qref's Vbe, so the reference resistor is left with almost nothing at low
supply and cold. Every series position of an enable switch fails as well.

**Fix.** Qref is a plain diode fed by R_ref, and the NMOS shunts Qref's node
to ground when PD is high.

**Test.** Built for the current, in the bias core (Venstrip LNA device
cells, Section 2). The own rows mirror_ic and mirror_iref hold Q1's current
(2.2 to 7.0 mA) and the reference current at every corner with the supply
at 1.35 and 1.65 V and -40 and 85 degC, and mirror_ic_mismatch holds Q1's
current over 20 mismatch samples at tt. The row ic_off of the bias_off bench
holds Q1's collector current under 10 uA with PD high at 1.65 V and 85 degC.
In ``make signoff`` of 2026-12-25, on the extracted netlists, Q1 carried
2.47 to 5.65 mA, and 0.14 nA at most with PD high. The Vce part comes with
the LNA schematic.

2.10 Finding 10, gain against stability
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The first budget took MSG as 20 log of the ratio of S21 to
S12, and the stabilising elements of the plan sat behind C_dec, where the
device does not see them at 24 GHz.

**Fix.** A shunt R-C at the collector, and an S21 budget from MAG at the
chosen K at tt and slow.

**Test.** The k_min and S21 rows at every corner, supply and temperature,
with the three supply leads. R_st (255 ohm) and C_st (2.4 pF) sit at the
collector, and k_min_range and s21_min_range hold the schematic (worst K
1.027, worst S21 10.32 dB with the drawn pad). The S21 targets of 13 and
11 dB were missed (12.20 and 10.32 dB), with three attempts in the LNA
datasheet.

2.11 Finding 11, bias budget figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** An R_feed sized on the cold case left the hot case at the
slow corner and 1.65 V above 1.4 V, and Q1's current spans about 0.6 to 1.8
times its tt value.

**Fix.** Vce is taken as the largest value over every temperature at
1.65 V, and the current budget uses the wider span.

**Test.** The current span is measured on the bias core: Q1's current lay
at 0.65 to 1.49 times its tt value over every corner, supply and
temperature in the rows of finding 9, inside the 0.6 to 1.8 of the budget,
and the reference carried 0.75 mA at tt. The vce_max own row at every supply
and temperature comes with the LNA schematic.

2.12 Finding 12, the line model's outside check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The model's L lay 16 to 41 % above scikit-rf's CPW media,
and nothing told which was right. The line C from Magic is also uncertain,
because the gap fill over TopMetal2 is not known.

**Fix.** A two-dimensional field solution of each plain cross-section on the
kit's ITF stack is the second simulation of L and C (Venstrip line model,
Section 5).

**Test.** test_inductance_agrees_with_field_solution holds the model's L
within 5 % of the field solution for every plain cross-section (+2.6, +4.2
and +3.5 % in the run of 2026-12-25, with scikit-rf 10 to 27 % below). The
solver itself is held by test_field: a wide parallel plate and two
dielectrics in series against the hand formula within 2 %, a zero-thickness
CPW in vacuum against 4 eps0 K(k)/K(k') within 1.5 %, a halved grid within
1 %, and a missing or garbled ITF file or an unknown layer failing. The line
model datasheet gives Magic's C against the field solution for both gap
fills (Magic 3 to 11 % below it with the gaps filled, 1 to 8 % above it
with them empty). The rows s21_min_c17, s11_max_c17 and nf_max_c17 hold
the LNA's schematic at tt with every line piece's C raised by 17 % (11.62 dB,
-10.63 dB and 2.78 dB).

2.13 Finding 13, the layout's parasitics at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The schematic met its rows with 0.22 dB of S21 to spare
at slow_hot, 85 degC and 1.35 V, and a review estimated that the layout's
via stacks, device wiring, ground returns and pad take about 1.8 dB there.

**Fix.** The benches carry what the layout will add: the drawn pads and
tees, a via transition at every device terminal on a line, a 20 pH ground
return between every pair of ground nodes, the device cells in their
extracted views and the kit devices with their parasitics. The match was
tuned again on that netlist for the largest least margin at slow_hot with
K of at least 1.05 at every corner, supply and temperature (Venstrip 24 GHz
LNA, Sections 4.8 and 6).

**Test.** The LNA's rows, judged on that netlist. Untuned, the pieces and
cells took S21 at slow_hot from 10.32 to 7.61 dB (sp bench, 2026-12-25);
tuned, it is 9.80 dB, which misses the 10 dB limit and stands in
signoff/pending as lna24:spec:s21_min/schematic with both figures.
test_lna_splits_where_the_map_says holds every device terminal behind its
transition, and test_each_capacitance_is_held_once the capacitance of every
piece, cell and kit device once.

2.14 Finding 14, mismatch judged at tt alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** signoff judges a row with mismatch samples at the typical
corner unless the row names its corners, so the locked s21_min never saw
slow_hot, where its 20 samples reach 9.94 dB.

**Fix.** The lock holds s21_min and icc_max at every corner without
samples, and s21_min_mismatch and icc_max_mismatch with 20 samples at each
of the three corners.

**Test.** The four locked rows. In the sign-off run of CI on the tree of
step 7, s21_min was 10.22 dB at slow_hot (met), icc_max 6.07 mA at
fast_cold (met), icc_max_mismatch 7.45 mA at fast_cold, sample 14 (met),
and s21_min_mismatch 9.94 dB at slow_hot, sample 11, which missed the
10 dB limit. With the drawn pad in the benches (step 8, CI on that tree)
s21_min is 10.32 dB and s21_min_mismatch 10.05 dB, both met, and the
supply current rows are unchanged. With the pieces, ground returns and
extracted cells of step 8, tuned, they are 9.80 and 9.62 dB (sample 14),
both missed and listed as narrowed rows (finding 21).

2.15 Finding 15, the raised line capacitance at tt alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** With every line's C times 1.17, S21 was 11.62 dB at tt
but 9.65 dB at slow_hot, because a cross-section's capacitance does not
follow the process corner.

**Fix.** The rows s21_min_cfield, s11_max_cfield and nf_max_cfield hold
slow_hot and fast_cold with each LNA cross-section's C at its 2-D field
solution (``SIGNOFF_LINE_FIELD = 1``). The field solution of both
slow-wave sections, cut through a strip with the strip floating, lies below
Magic's value (0.872 and 0.887 times), so these rows lower the C, and the
1.17 rows at tt raise it.

**Test.** test_sheet_capacitance_against_parallel_plates holds the field
solution of the series section between 1.0 and 1.3 times a parallel-plate
estimate by hand (0.768 against 0.676 fF/um), and
test_field_scale_of_the_lna_sections the two scales, with a plain cell and
a garbled scale refused. test_field_solution_scale_is_chosen_alone and
test_refused_field_solution_scales hold the bench's reading of the
environment. In the sign-off run of ``signoff run signoff/lna24.toml`` on the tree of step 8 (2026-12-25) the rows gave 9.98 and 13.50 dB for S21, -9.57 and -10.09 dB for S11 and 4.83 and 2.42 dB for NF at slow_hot and fast_cold, so the two S rows missed at slow_hot. On the tree of step 9, in the run with the layout taken out of the configuration (2026-12-26), they gave 9.88 and 13.27 dB, -10.47 and -11.90 dB and 4.86 and 2.45 dB, so s21_min_cfield alone misses at slow_hot and stands in signoff/pending.

2.16 Finding 16, the ladders' ground port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** Every ladder subcircuit named its ground port gnd, which
ngspice takes as node 0 inside any subcircuit, so nothing in a ladder's
ground return could act. The project's ground net, GND, had the same
hazard, because ngspice reads names without regard to case.

**Fix.** The ladders' ground port is named ``ground`` and the project's
ground net VSS, in the design file, the cells' labels, the schematics, the
symbols and the benches. The split of the line nets refuses a net or port
named gnd in any case.

**Test.** test_inductance_in_a_ladder_ground_return_moves_s21 puts 30 pH
between TL_e's ladder ground and VSS at slow_hot: S21 at 24 GHz fell from
11.347 to 9.947 dB on the tree of step 7, and with the port named gnd it
stayed at 11.347 dB. On the tree of step 9 it falls from 10.817 to
9.466 dB, and with the port named gnd both read 11.647 dB.
test_no_subcircuit_of_the_lna_names_a_global_ground reads every netlist
that make schematics writes, the benches' split netlist and the ladders,
and finds no gnd or 0 inside a subcircuit. Magic's extraction of a line cell
still ties the cell's substrate to 0 inside its subcircuit
(``Rsubstrate untied_substrate 0``), which is signoff's output, and the
post-layout step must account for it.

2.17 Finding 17, Vce under the RF swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** Quiescent Vce reaches 1.349 V at slow_hot, 85 degC and
1.65 V, and the RF swing at -20 dBm input adds about 0.11 V, past the
1.4 V BVceo, which is an open-base figure.

**Fix.** The P1dB bench prints Q1's peak Vce at -20 dBm input and at
compression, and the impedance that the base sees, and the LNA datasheet
states them against BVceo and BVcbo.

**Test.** The p1db bench's printed peaks at every point of the sign-off run
(Venstrip 24 GHz LNA, Section 4.7). In the CI run of the tree of step 7,
with all twelve supply and temperature points, Vce peaked at 1.29 to
1.55 V at -20 dBm and at 1.36 to 1.81 V at compression, above the 1.4 V
minimum BVceo at several points and under half of the 3.8 V minimum BVcbo
(SG13G2 Process Specification, Section 3.1). The base saw 1.0 to
1.24 kohm at 1 kHz and about 56 + j63 ohm at 24 GHz, and Q1's mean base
current at compression stayed positive (2.9 uA or more). On this tree,
with the pieces of step 8 and the own row at all twelve points, the peaks
are 1.28 to 1.55 V and 1.34 to 1.83 V and the base sees about 57 + j57 ohm
at 24 GHz. No row holds the peak,
because the specification's row is on quiescent Vce.

2.18 Finding 19, remainder capacitance without a place
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** Magic writes one capacitor per net pair, so C_in's bottom
plate (about 32 fF at node in) and mim_array's wiring (68.6 fF at VDEC)
arrive with no node of the line map, and the split refused an extracted
device cell's capacitor on a line net.

**Fix.** The benches take the device cells as signoff's extraction and the
kit devices with the parasitics of their drawn lone cells. Each cell
capacitor lands on the map node of the port that it touches, each kit
device's on the nodes of its pins and its substrate node, and a capacitor
that touches a line net through no port stops the bench. The remainder of
a whole layout's extraction is placed by the line LVS's cut copy in the
post-layout step.

**Test.** test_cell_capacitors_sit_at_their_ports_nodes (a small line map
of Q1's cell and two kit devices: every capacitor at its node),
test_cell_capacitor_without_a_port_node_fails,
test_lna_bottom_plates_and_shorted_plates (C_in's 33.5 fF at node in
towards vss_in), test_each_capacitance_is_held_once (the simulated
netlist's capacitance on every pair of nets against the extracted views,
the parasitics table and the piece tables, read by hand) and
test_doubled_parasitic_is_seen. test_fingers_merge_in_the_first_fingers_reading
and test_lna_switch_places_on_either_reading hold the bias switch's two
extracted fingers, one read the other way, as one device on its node.

2.19 Finding 20, ground-return inductance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The split tied every ladder's ground port to one node
with no inductance, and 10 pH in TL_e's return alone took S21 at slow_hot
from 10.22 to 9.86 dB.

**Fix.** Every line run, shorted stub, grounded device pin and pad has a
ground node, and ground pieces join them as the layout draws the returns
on TopMetal2. The layout generator computes each from its straps and holds
the design file's value to it within 2 %. The input pad's ground is the
benches' reference and the output pad's ground the output port's. With
both pads' grounds on the reference, the returns closed a loop through it,
and K fell to 0.18 at 10 GHz at fast_cold, a loop that no probe measurement
has.

**Test.** test_ground_pieces_of_a_shorted_stub_move_s21: with TL_e's two
returns (G_emit and G_col_w) raised from their drawn 1.58 and 2.45 pH to
20 pH, S21 at 24 GHz and slow_hot falls from 11.126 to 10.746 dB (more
than 0.3 dB), as the test printed on this tree (2026-12-26).
test_rail_against_hand_calculation holds one drawn return to a hand
calculation. test_lna_grounds_reach_the_reference,
test_simulation_grounds_are_joined_by_ground_pieces and
test_output_port_stands_on_the_output_pads_ground hold the ground nodes,
the xschem simulation view's returns and the ports' references, and
test_design_without_the_output_pads_ground_fails the missing node.

2.20 Finding 21, met schematic items after the pieces
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The items of s21_min and the S11 rows were met on the
bare schematic, and the pieces alone took them under their limits.

**Fix.** The schematic items are judged on the netlist with the pieces,
ground returns and extracted cells. Each item that is missed there after
the match was tuned for it stands as its own narrowed row in
signoff/pending, with both figures.

**Test.** Once the layout exists, signoff judges every row on its
extraction alone and no schematic item is left, so each LNA row's row in
signoff/pending gives the schematic's figure from a run of signoff with the
layout taken out of the configuration, and the datasheet's design attempts
(Venstrip 24 GHz LNA, Section 6) name the rows that miss.

2.21 Finding 22, P1dB run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The bias settles for 10 to 20 ns under drive, so an
unsettled run reads compression early, and a settled search at every
supply and temperature was estimated at 37 minutes on two cores.

**Fix.** The P1dB bench is a settled staircase: one transient run a tone,
ten steps of 20 ns, each starting from the state that the step below it
settled into, with a fixed count of steps and time steps.

**Test.** test_p1db_with_twice_the_settling repeats the least tone at tt
with 40 ns a step: -13.11 against -13.03 dBm on the tree of step 7, within
0.3 dB, and test_p1db_with_twice_the_time_steps gave -13.08 dBm there. On
the tree of step 9 they give -12.86 and -12.90 against -12.79 dBm. One corner
takes about two and a half minutes on one core. With the own row at all
twelve supply and temperature points, the lna24 spec check took 2025 s and
the whole CI job 53 minutes on two cores (``taskset -c 0,1 .ci/run`` on a
clean clone of the tree of step 7 with an empty HOME, 2026-12-25). The
pieces of step 8 added cells, tests and characterisation, and the own row
held 1.35 V alone for a while. With it at 1.35 V the whole CI job took
47 minutes on a quiet machine (the tree of step 8, 2026-12-25), so the row
holds all twelve points again. Once the layout is drawn (step 9), signoff
judges every LNA row on its extraction alone, where the benches stop until
the extraction is annotated, and the lna24 sign-off takes about two
minutes; the P1dB row's cost returns with the annotation.

----------
3 Cases
----------

3.1 Case 1, a short across a line passes every check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A wire that bypasses a line between two nodes of the same net, such as the
emitter wire touching the grounded ring beside TL_e, is invisible to the
kit's LVS, because a line is a wire there. A line LVS that measures only the
drawn geometry, and an annotator that places terminals from the generator's
map, would both pass it. The line LVS must therefore cut every line's signal
in a copy of the GDS, extract the connectivity, and require each piece to
join exactly the device terminals and pads that the map gives for that node.
No simulation was run, because neither the LNA layout nor the line LVS is
built. The rule stands in the plan (Venstrip architecture, Section 6) and in
the pending row of the LNA cell.

3.2 Case 2, the bias starves at 1.35 V and -40 degC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The follower bias was run with the kit's models (bias_follower.sp in
benches/review, run by run_review.sh on 2026-12-25). With R_ref sized for
4.0 mA in Q1 at tt, Q1 carried 0.61 mA at the typical process, 1.35 V and
-40 degC with a 2 um follower, 1.24 mA with a 10 um one, and 0.15 mA at the
slow process there. The diode bias of the changed plan (bias_diode.sp in the
same run, R_ref for 0.75 mA in Qref) gave 2.5 to 3.9 mA at 1.35 V over every
process and temperature. The bias core is now built with the diode bias and
no MOS Vgs stacked on a Vbe, and its rows at every supply and temperature
cover the case: at 1.35 V and -40 degC Q1 carried 3.46 mA at tt on the
extracted netlists (mirror_ic, in ``signoff run signoff/lna24.toml`` of
2026-12-25, with R_ref at 2.7 um and the ballast at 1.8 um). The LNA's own
rows at every supply and temperature hold the case on the whole schematic:
S21 is 10.32 dB or more and K 1.027 or more at every point.

3.3 Case 3, bends, tees and pads without series L or R
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A bend modelled as a capacitance at one node has no length. By hand, a
40 um centre line of cpw_w180 at the model's 0.68 nH/mm is 27 pH, or 4.1 ohm
at 24 GHz, and four such pieces in the input path add about 16 ohm in
series. That alone turns a perfect 50 ohm match into an S11 of about
-16 dB, and on top of a -12 dB match it can reach about -8 dB, past the
-10 dB row. Each bend, tee arm and pad feed must therefore be a short series
R-L from its centre-line length, in the schematic and in the annotated
netlist. The schematic's benches now place each bend, tee arm and pad feed
as one pi section of its cross-section's R, L and C over its centre-line
length (venstrip/lna/ladders.py), in both the split LVS netlist and
xschem's simulation netlist, so the LNA's rows include them. The annotated
post-layout netlist must do the same, which stands in the pending row of
the LNA cell.

3.4 Case 4, Vce is highest at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The diode bias with R_feed (an rppd) sized for Vce = 1.40 V at fast_cold was
run at every process corner and at 1.65 V from -40 to 85 degC
(bias_diode.sp, 2026-12-25). Vce was 1.400 V at fast_cold, 1.443 V at tt and
85 degC, and 1.477 V at the slow process and 85 degC, where Q1's base
current was still positive (12.5 uA). The fast corner has the highest
current and so the lowest Vce, and every other corner at 1.65 V lies above
1.4 V. R_feed must be sized at the slow corner, 1.65 V and 85 degC, and the
vce_max own rows hold every corner at every supply and temperature. R_feed
(an rppd of 10 by 2.1 um, 61.5 ohm at tt) is sized there: vce_max_range
holds the schematic with its worst Vce of 1.349 V at slow_hot, 85 degC and
1.65 V. The crossings of slow devices with fast passives and the reverse
gave at most 1.348 V (Venstrip 24 GHz LNA, Section 4.6).

3.5 Case 5, no shield loss in the slow-wave model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model credited the shield strips with their capacitance and none of
their eddy-current and charging-current loss, so a long-strip shield would
have looked better than it is, and the q bench's second simulation used the
same ladder.

**Fix.** Built. ``venstrip.lines.strips`` computes both losses from the
field solution with the ITF's conductivity and thickness, and they enter
the series branch of every slow-wave ladder (Venstrip line model,
Section 1.4). The line benches print Q with and without them.

**Test.** test_strips holds each loss against a hand evaluation (the
normal-field and axial-field eddy loss of one strip within 10 %, the
skin-limited loss of a thick bar within 10 %, the charging loss against
I^2 R), the loss rising with SL at fixed coverage, and a strip layer that
the ITF does not hold failing. In the sign-off run the TopMetal1 strips lose
400 to 911 ohm/m to eddy currents at 24 GHz, which takes Q of
swcpw_tm1_w170_l250 from 21.1 to 18.4 at tt, and q_ratio is 1.180 to 1.263
with the loss in. Without it the same bench would give about 1.41, so the
case held: the stretch row would have been reported far closer to its
bar than the line is.
