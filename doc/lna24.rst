.. ===========================================================================
.. lna24.rst    datasheet of the 24 GHz LNA schematic
.. ===========================================================================

=================================
Venstrip 24 GHz LNA (schematic)
=================================

The LNA is one common-emitter npn13G2 stage matched with slow-wave coplanar
lines and line stubs only, with no spiral inductor. This datasheet covers
the schematic, which is signed off at every corner, supply and temperature
before any layout. The layout, its extraction and the input compression
point come later and are listed in ``signoff/pending``.

--------
1 Design
--------

The signal path and the bias are drawn below. TL are series lines, ST are
stubs, T are tees, and P are the GSG probe pads with their feeds.

::

  RFIN  P_in ── C_in ── TL_in ── T_in ── TL_b ──────────── BASE   Q1 (hbt_pair, 2 x 3 emitters)
                                   │                                collector ── T_c ── TL_out ── C_dc ── P_out  RFOUT
                                 ST_in                                            │  │
                                   │                                   B_st ─ R_st ─ C_st ─ VSS
                                 bias ── C_bias ── VSS                           ST_c
                                   │                                              │
  VCC ── bias core (R_ref, Qref, R_ballast, PD switch)   VCC ── R_feed ── VDEC ── C_dec (mim_array) ── VSS
                                                         emitter ── TL_e ── VSS

C_in and C_dc are cap_cmim DC blocks, so neither RF port touches a bias
node. ST_in ends on C_bias, an RF short, and the bias core's ballast feeds
the base through ST_in from there, so the ballast's noise is shorted at RF.
ST_c ends on the decoupling array C_dec, which R_feed feeds from the VCC
pad. The stabilising R-C (R_st and C_st) sits at the collector, where the
device sees it at 24 GHz. TL_e degenerates the emitter and sets the real
part of the input impedance.

Q1 has six emitters at 4.51 mA at tt, 1.5 V and 27 degC. The bias core
feeds the diode-connected reference from VCC through R_ref, so Q1's current
follows (VCC - Vbe) / R_ref, from 2.9 mA at the slow corner and 1.35 V to
6.5 mA at the fast corner and 1.65 V. R_feed drops the collector supply so
that Vce stays under the 1.4 V minimum BVceo at 1.65 V, with Vce highest at
the slow corner and 85 degC.

1.1 Ports
~~~~~~~~~

The ports are given in the table below, in the order of the subcircuit.

====== ==================================================================
Port   Use
====== ==================================================================
RFIN   RF input, GSG pad, DC-blocked by C_in
RFOUT  RF output, GSG pad, DC-blocked by C_dc
VCC    supply, 1.35 to 1.65 V
PD     power-down, high turns Q1 off
VSS    ground of the pads, the lines and every device
====== ==================================================================

No net or subcircuit port of the project is named gnd or 0, because ngspice
takes a node of either name as the global ground inside every subcircuit.
Each line piece's ladder has its own ground port (``ground``), which the
schematic ties to VSS, so an impedance placed in a piece's ground return
acts in simulation. Only a testbench's own top level uses node 0.

1.2 Views
~~~~~~~~~

``design/lna24.toml`` is the LNA's one design file. ``python -m
venstrip.lna.schematic design/lna24.toml`` draws ``xschem/lna24.sch`` from it
(the committed copy must equal a fresh one, the rebuilt check of sign-off),
with the project's symbols of a line, an open stub, a shorted stub, a bend,
a tee and a GSG pad. Each piece carries ``lvs_ignore=short``, so the netlist
that xschem exports with ``lvs_ignore`` set (``build/schematic/lna24.spice``,
the LVS view signoff reads) holds every line as a wire, and the one made
without it (``build/schematic/lna24_sim.spice``) places each piece as an
instance of its ladder. Each line net carries exactly one label, because
xschem merges a shorted instance's nets only when at most one of them is
named.

--------------
2 Design file
--------------

The devices of ``design/lna24.toml`` are listed in the table below, with
their values at tt from the kit's models (ngspice, 27 degC, 2026-12-25).
The device cells are described in the LNA device cells datasheet.

========= ============ =============== ============================ ===============
Device    Model/cell   Size (um)       Between                      Value at tt
========= ============ =============== ============================ ===============
Q1        hbt_pair     2 x 3 emitters  col, BASE, emit; REF         6 to 1 to QREF
bias      mirror       R_ref 1 x 2.7,  VCC, PD, REF, bias           764 ohm,
                       ballast 0.5 x                                1054 ohm
                       1.8
C_dec     mim_array    6 x 75 x 75     VDEC, VSS                    34.6 pF
C_in      cap_cmim     60 x 60         in_feed, in                  5.41 pF
C_bias    cap_cmim     60 x 60         bias, VSS                    5.41 pF
C_dc      cap_cmim     10.5 x 10.5     out, out_feed                0.167 pF
R_st      rppd         2 x 1.7         col_st, ST                   255 ohm
C_st      cap_cmim     40 x 40         ST, VSS                      2.41 pF
R_feed    rppd         10 x 2.1        VCC, VDEC                    61.5 ohm
========= ============ =============== ============================ ===============

The line pieces are listed in the next table. The series cross-section
(``swcpw_tm1_s110``, 110.5/22.25/12.5 um over TopMetal1 strips of 1.64 um at
1.64 um spacing, 38.3 ohm) and the stub cross-section (``swcpw_tm1_s77``,
77.5/18.75/10 um, 41.9 ohm) are the TopMetal1 optima of the Table I study
at W = 180 and 135 um, characterised as cells of the line library. Lengths
are centre-line lengths.

======== ====== ======== ================= ===================================
Piece    Kind   Section  Length (um)       Nodes
======== ====== ======== ================= ===================================
P_in     pad    series   pad 60, feed 30   RFIN, in_feed
TL_in    line   series   43                in, t_in_a
T_in     tee    series   arms 60, 60, 60   t_in_a, t_in_b, t_in_c
ST_in    line   stub     320               t_in_c, bias
TL_b     line   series   405               t_in_b, BASE
TL_e     short  series   154               emit, VSS
T_c      tee    series   arms 60, 60, 60   col, t_c_b, t_c_c
B_st     bend   series   40                col, col_st
ST_c     line   stub     473               t_c_c, VDEC
TL_out   line   series   20                t_c_b, out
P_out    pad    series   pad 60, feed 30   RFOUT, out_feed
======== ====== ======== ================= ===================================

Every line is a ladder of its section's R, L, G and C at the corner's
TopMetal2 sheet resistance and temperature, with C from the characterised
table (the raised-halo value) and the strips' loss, one section per 1/40 of
a wavelength at 40 GHz. Each bend, tee arm and pad feed is one pi section
of the same values, a short series R-L with its capacitance. The pad holds
19.6 fF to the substrate, an estimate from a 2-D field solution of a 60 um
TopMetal2 strip between ground pads on the kit's stack (0.251 fF/um) and an
edge term of 0.038 fF/um per edge, until the pad cell is drawn.

----------
3 Benches
----------

The benches are command benches of ``signoff/lna24.toml``
(``python -m venstrip.lna.bench op|op_off|sp|noise``). Each reads
signoff's netlist of lna24, in which the lines are wires, and splits every
line net at the line map of the design file: each device terminal that the
map places on a node moves to that node, found by its kit model, its pin and
the nets of its other pins, and each piece's ladder is placed between its
nodes (``venstrip/annotate.py``). A terminal that no place holds on a net
without an "others" node, a place matched by a number of terminals other
than its count, and a line net that the netlist lacks each stop the bench.
The same code is meant to serve the extracted layout, where devices are
renumbered.

Both RF ports are 50 ohm ports (terminated in the op benches as in the sp
bench), and VCC is fed through a probe lead of 0.5 ohm and 1 nH. The
figures are given in the table below.

======== ================================================ =====================================
Bench    Analysis                                         Figures
======== ================================================ =====================================
op       operating point, PD low                          icc_ma, vce_v, vbe_v, ib_ua, ic_ma
op_off   operating point, PD at the supply                icc_off_ma, ic_off_ua
sp       S-parameters with a lead of 0.5, 1 and 3 nH:     s21_min_db, s11_max_db, s22_max_db,
         17 points from 22 to 26 GHz and 100 per decade   k_min, mu_min, s21_24ghz_db, icc_ma
         from 10 MHz to 40 GHz; the worst lead counts
noise    .noise from 22 to 26 GHz, noiseless source and   nf_max_db, nf_24ghz_db
         load, F = 1 + input noise / (4 k 290 K 50 ohm)
======== ================================================ =====================================

K comes from scikit-rf's Network.stability. mu, which scikit-rf does not
give, is the project's own (``venstrip/rf/stability.py``) and is printed
but holds no row, because where the DC blocks leave S11 and S22 near 1 it
tends to 1 from above. The sp bench writes the 1 nH lead's S-parameters as
``lna24.s2p`` in its run folder. The kit's rppd warns whenever a Newton step
of the operating point search takes a terminal past its vmax, and only these
lines are let through the benches' check of ngspice's output; every other
warning voids a run. Each bench gives ngspice a first guess of the biased
nodes (.nodeset), without which some operating points were found only after
gmin stepping with singular-matrix warnings.

----------
4 Results
----------

The figures below come from ``signoff run signoff/lna24.toml`` on this tree
(signoff 1.6c, 2026-12-25), which ended ``SIGNOFF OPEN``: every row's
schematic item was met, and each row's layout item is open because the
layout is not drawn yet. The run took 193 s on two cores (``taskset -c
0,1``) and 54 s on eight.

4.1 Locked rows
~~~~~~~~~~~~~~~

The locked rows on the schematic are given in the table below, each with its
worst figure and where it occurred.

=================== ========= ============ ====================================
Row                 Limit     Worst        Where
=================== ========= ============ ====================================
s21_min             >= 10 dB  11.93 dB     tt, 20 mismatch samples (11.93 to
                                           12.36)
nf_max              <= 5 dB   4.17 dB      slow_hot (tt 3.15, fast_cold 2.14)
s11_max             <= -10 dB -11.44 dB    slow_hot
icc_max             <= 8 mA   6.44 mA      tt at 1.5 V, 20 mismatch samples
                                           (4.64 to 6.44)
ip1db_min           >= -20    not measured the P1dB bench comes with the next step
                    dBm
k_min               > 1       1.135        tt (slow_hot 1.159, fast_cold 1.161)
vce_max             <= 1.4 V  1.278 V      fast_cold
s22_max (stretch)   <= -8 dB  -10.93 dB    slow_hot
=================== ========= ============ ====================================

Over the 20 mismatch samples at tt, S21's lowest in-band value has a mean of
12.17 dB and a sigma of 0.12 dB, and the supply current a mean of 5.30 mA
and a sigma of 0.48 mA. The kit gives every npn13G2 its own area factor with
a sigma of 10 %, so the mirror's ratio, and with it Q1's current, spreads
more than the gain does.

4.2 Every supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The own rows hold each binding figure at 1.35 and 1.65 V with -40 and 85
degC at every corner, twelve points each. Their worst figures are given in
the next table.

============== ========= ============ ======================================
Row            Limit     Worst        Where
============== ========= ============ ======================================
s21_min_range  >= 10 dB  10.22 dB     slow_hot, 85 degC, 1.35 V (highest
                                      13.57 dB)
nf_max_range   <= 5 dB   4.17 dB      slow_hot, 85 degC, 1.35 V
s11_max_range  <= -10 dB -11.44 dB    slow_hot, 85 degC, 1.35 V
k_min_range    >= 1      1.027        slow_hot, -40 degC, 1.35 V
vce_max_range  <= 1.4 V  1.349 V      slow_hot, 85 degC, 1.65 V (lowest
                                      1.096 V)
ib_range       >= 1 uA   1.65 uA      fast_cold, -40 degC, 1.35 V
icc_temp       <= 8 mA   6.51 mA      fast_cold, 85 degC, 1.5 V
lna_ic_off     <= 10 uA  0.27 nA      fast_cold, 85 degC, 1.65 V
============== ========= ============ ======================================

The supply current's own row varies the temperature at 1.5 V only, as the
specification states the limit. With PD high the supply draws 1.71 to
2.00 mA at 1.65 V and 85 degC, all of it in R_ref and the switch.

4.3 Line capacitance raised by 17 %
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 2-D field solution gives up to 17 % more line capacitance than Magic's
extraction, so S21, S11 and NF are held again at tt with every line piece's
C raised by 17 % (SIGNOFF_LINE_C). The results are given below.

============ ========= ==========
Row          Limit     Figure
============ ========= ==========
s21_min_c17  >= 10 dB  11.62 dB
s11_max_c17  <= -10 dB -10.63 dB
nf_max_c17   <= 5 dB   2.78 dB
============ ========= ==========

4.4 Design targets
~~~~~~~~~~~~~~~~~~

The design was sized toward the targets in the next table, ahead of the
limits. They are stretch rows, which gate nothing, and each one missed
stands in ``signoff/pending`` with its figure.

============================ =========== ============ =====================
Target                       Value       Figure       Where
============================ =========== ============ =====================
S21 at tt                    >= 13 dB    12.10 dB     tt
S21 at the slow corner       >= 11 dB    10.22 dB     slow_hot
NF                           <= 3 dB     4.17 dB      slow_hot
S11                          <= -12 dB   -11.44 dB    slow_hot
K, every supply and          >= 1.1      1.027        slow_hot, -40 degC,
temperature                                           1.35 V
Vce at 1.65 V                <= 1.38 V   1.349 V      slow_hot, 85 degC (met)
============================ =========== ============ =====================

4.5 Response at the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The S-parameters with the 1 nH lead and the noise figure at the three
locked corners are plotted below, from ``python -m venstrip.lna.report``
(2026-12-25), which drew ``doc/lna24_response.png``. It printed S21 at
24 GHz of 13.21, 11.31 and 14.61 dB at tt, slow_hot and fast_cold. The gain
peaks near 22 GHz and falls by about 1.1 dB across the band at tt, which is
why the in-band minimum lies at 26 GHz.

.. image:: lna24_response.png

4.6 Crossings
~~~~~~~~~~~~~

The op and sp benches were also run outside CI with slow devices (ss MOS,
wcs HBT) against fast passives (bcs rppd and MIM) and the reverse, at 1.35
and 1.65 V with -40 and 85 degC (``python -m venstrip.lna.report
--crossings``, 2026-12-25). Every binding figure held. The worst values were
S21 10.40 dB (slow devices, 1.35 V, 85 degC), S11 -10.60 dB (fast devices,
1.35 V, -40 degC), K 1.047 (fast devices, 1.35 V, -40 degC), Vce 1.348 V
(slow devices, 1.65 V, 85 degC) and a base current of at least 1.33 uA.

--------------------
5 Second simulations
--------------------

Each kind of figure that signoff does not simulate again was compared once
with a second simulation, in ``tests/test_lna_second.py``. The figures of
the table were printed by the same steps run by hand at tt (2026-12-25).

========================================== ==================== ================
Figure                                     Against              Result
========================================== ==================== ================
S21 and S11 at 24 GHz, split netlist       xschem's simulation  13.213 and
                                           netlist in ngspice   -19.284 dB in
                                                                both, within
                                                                0.2 dB
NF at 24 GHz from .noise                   .sp with noise       2.416 and
                                                                2.411 dB, within
                                                                0.2 dB
K of the bench, 1 nH lead                  scikit-rf from the   equal, within
                                           written lna24.s2p    1e-6
icc of the op bench                        the sp bench's       equal at every
                                           operating point      corner, within
                                                                1 % (finding 1)
icc of the op bench                        LVS netlist, every   0.56 % apart
                                           line shorted         (listed miss)
TL_e's DC resistance                       hand calculation     0.0831 ohm,
                                                                within 2 %
noise figure and S21 of a 6.02 dB          the attenuator's     6.02 dB each,
attenuator                                 loss                 within 0.01 dB
S21 at 24 GHz with 30 pH between TL_e's    the same deck        9.984 against
ladder ground and VSS, slow_hot            without it           11.313 dB, more
                                                                than 0.5 dB down
the same with the ladder's ground port     the same deck        11.313 dB in
named gnd                                  without it           both, within
                                                                0.01 dB
========================================== ==================== ================

Finding 8 asks the op bench to agree within 0.5 % with the netlist in which
every line is a short. It gives 5.331 mA against 5.362 mA, 0.56 % apart,
and shorting TL_e alone closes the difference. TL_e's 0.084 ohm of metal
sits in Q1's emitter, where 0.4 mV of drop moves the current by that much,
so the difference is the line's own resistance and not a leak. Every other
piece's ladder is open at DC within 1 pA (test_lna_ladders_are_open_at_dc).
The case stays a listed miss, venstrip:miss:lna_op_shorted.

With the ladder's ground port named gnd, the 30 pH in TL_e's ground return
has no effect, because ngspice ties that port to the global ground inside
the ladder (Section 1.1).

--------------------
6 Design attempts
--------------------

The S21, NF, S11 and K targets were missed. Q1's MSG at 24 GHz is about
16 dB at tt and 14 dB at the slow corner (six emitters, 45 pH of
degeneration), and holding K above 1 with the collector's R-C costs 1.5 to
2 dB of it, before the loss of the lines (Q of 17 to 18), C_in, the pads
and the tilt of the device's gain across the band. The attempts were
recorded as follows, each tuned at tt and the slow corner.

1. ST_in open, the ballast at the base, Q1 at 3.8 mA (R_ref 3 um): 10.3 to
   10.9 dB at tt and 8.5 dB at the slow corner for S11 of -14 dB, from a
   two-port model of the lines around the simulated core.
2. ST_in ended on C_bias with the ballast behind it, so the ballast's noise
   is shorted at RF and the stub may be inductive: 11.7 to 12.8 dB at tt and
   9.5 to 10.9 dB at the slow corner in the same model, which the full
   ngspice bench put 0.3 to 0.4 dB lower.
3. The bias raised within the bias core's own rows (R_ref 2.7 um, whose
   reference current reaches 1.173 mA of the 1.2 mA window, and the ballast
   halved to 1.8 um), with the match, TL_e, R_st and C_dc tuned in the full
   bench at five points (tt, the slow corner at 85 and -40 degC, the fast
   corner at 1.65 and 1.35 V) for the largest least margin: 12.10 dB at tt
   and 10.22 dB at the slow corner, the design above.

Eight emitters (two halves of four) gave 0.36 to 0.43 dB less MSG at about
the same current per emitter, and more current in Q1 would break the bias core's 7 mA
and 1.2 mA rows at the fast corner and 1.65 V.

--------------------
7 Not covered yet
--------------------

The following items remain open, each listed in ``signoff/pending``.

- The input compression point (ip1db_min) has no bench yet.
- The layout and its extraction. The annotation of the extracted netlist
  must place each bend, tee arm and pad feed as the schematic's benches do.
- The GSG pad is not drawn, and its capacitance is an estimate.
- The emitter and stub faults.

Every binding row holds the schematic with a margin of 0.22 dB in S21 and
0.027 in K at the worst points, so the layout's parasitics must be small
against these, or the match must be tuned again on the extracted block.
