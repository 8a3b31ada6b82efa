.. ===========================================================================
.. lna24.rst    datasheet of the 24 GHz LNA
.. ===========================================================================

=====================
Venstrip 24 GHz LNA
=====================

The LNA is one common-emitter npn13G2 stage matched with slow-wave coplanar
lines and line stubs only, with no spiral inductor. It is laid out whole
from its design file (Section 2.2), clean in the kit's DRC, in LVS against
its schematic and in signoff's extraction. The rows are held on the
schematic with the layout's pieces in it: the drawn pads, tees and via
transitions, the wires from the transitions to Q1, the ground returns as
the layout draws them, the device cells in their extracted views and the
kit devices with their parasitics, at every corner, supply and
temperature. The rows on the extracted layout come later and are listed in
``signoff/pending``.

--------
1 Design
--------

The signal path and the bias are drawn below. TL are series lines, ST are
stubs, T are tees, and P are the GSG probe pads with their feeds.

::

  RFIN  P_in ── C_in ── TL_in ── T_in ── TL_b ──────────── BASE   Q1 (hbt_pair, 6 x 1 emitter)
                                   │                                collector ── T_c ── TL_out ── C_dc ── P_out  RFOUT
                                 ST_in                                  │          │
                                   │                          R_st ─ C_st ─ VSS   ST_c
                                 bias ── C_bias ── VSS                             │
                                   │                                               │
  VDEC ── bias core (R_ref, Qref, R_ballast, PD switch)  VCC ── R_feed ── VDEC ── C_dec (mim_array) ── VSS
                                                         emitter ── TL_e ── VSS

C_in and C_dc are cap_cmim DC blocks, so neither RF port touches a bias
node. ST_in ends on C_bias, an RF short, and the bias core's ballast feeds
the base through ST_in from there, so the ballast's noise is shorted at RF.
ST_c ends on the decoupling array C_dec, which R_feed feeds from the VCC
pad. The stabilising R-C (R_st and C_st) sits at the collector pin, at Q1's
end of the collector's wire, where the device sees it at 24 GHz. TL_e
degenerates the emitter and sets the real part of the input impedance.

Q1 is six PCells of one emitter, three either side of its diode-connected
reference, at 4.3 mA at tt, 1.5 V and 27 degC. The kit gives every PCell
its own area factor with a sigma of 10 %, and the input match at 22 GHz
follows Q1's total area, which six PCells spread by 4 % where two PCells of
three emitters would spread it by 7 %. The bias core feeds the reference
through R_ref from VDEC, the collector's supply behind R_feed, so that Q1's
own current lowers its reference. Q1's current then follows (VCC - Vbe) /
(R_ref / 6 + 1.17 R_feed), from 2.7 mA at the slow corner, 1.35 V and
-40 degC to 6.2 mA at the fast corner, 1.65 V and 85 degC. By hand, with 378 and 61.5 ohm, an
error in the mirror's ratio moves the current by 0.47 of itself. R_feed
also drops the collector supply so that Vce stays under the 1.4 V minimum
BVceo at 1.65 V, with Vce highest at the slow corner. With PD high, R_ref
draws 2.5 to 3.0 mA from VDEC through the switch at 1.65 V (op_off's
icc_off_ma at the three corners).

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

The benches reference the input port, the supply and PD at the input pad's
ground and the output port at the output pad's ground (Section 3). The two
pads' grounds meet only through the LNA's ground returns.

No net or subcircuit port of the project is named gnd or 0, because ngspice
takes a node of either name as the global ground inside every subcircuit.
Each line piece's ladder has its own ground port (``ground``) on a ground
node of the line map (Section 2.1), so an impedance placed in a piece's
ground return acts in simulation. Only a testbench's own top level uses
node 0, and the benches tie it to lna24's VSS, which is the input GSG pad's
ground alone.

1.2 Views
~~~~~~~~~

``design/lna24.toml`` is the LNA's one design file. ``python -m
venstrip.lna.schematic design/lna24.toml`` draws ``xschem/lna24.sch`` from it
(the committed copy must equal a fresh one, the rebuilt check of sign-off),
with the project's symbols of a line, an open stub, a shorted stub, a bend,
a tee, a GSG pad, a via transition, a wire and a ground return. Each piece carries
``lvs_ignore=short``, so the netlist
that xschem exports with ``lvs_ignore`` set (``build/schematic/lna24.spice``,
the LVS view signoff reads) holds every line as a wire, and the one made
without it (``build/schematic/lna24_sim.spice``) places each piece as an
instance of its ladder. Each line net carries exactly one label, because
xschem merges a shorted instance's nets only when at most one of them is
named. A piece's ground port is not a pin of its symbol, because the LVS
view would short it to the signal. The simulation view takes it from the
piece's ``ground`` property, and each ground node that a property names
carries a label with ``lvs_ignore=open``, which the LVS view leaves out.
The shorted stub's far end is its pin g, wired to its ground node.

--------------
2 Design file
--------------

The devices of ``design/lna24.toml`` are listed in the table below, with
their values at tt from the kit's models (ngspice, 27 degC, 2026-12-25).
The device cells are described in the LNA device cells datasheet.

========= ============ =============== ============================ ===============
Device    Model/cell   Size (um)       Between                      Value at tt
========= ============ =============== ============================ ===============
Q1        hbt_pair     6 x 1 emitter   col, BASE, emit; REF; vss_q1 6 to 1 to QREF
bias      mirror       R_ref 1 x 1.2,  VDEC, PD, REF, bias_cap,     378 ohm,
                       ballast 0.5 x   vss_core                     1054 ohm
                       1.8
C_dec     mim_array    6 x 75 x 75     VDEC, vss_dec                34.6 pF
C_in      cap_cmim     60 x 60         in_feed, in                  5.41 pF
C_bias    cap_cmim     60 x 60         bias_cap, vss_bias           5.41 pF
C_dc      cap_cmim     10.5 x 10.5     out, out_feed                0.167 pF
R_st      rppd         2 x 1.7         col, ST                      255 ohm
C_st      cap_cmim     40 x 40         ST, vss_st                   2.41 pF
R_feed    rppd         10 x 2.1        VCC, VDEC                    61.5 ohm
========= ============ =============== ============================ ===============

The line pieces are listed in the next table. The series cross-section
(``swcpw_tm1_s110``, 110.5/22.25/12.5 um over TopMetal1 strips of 1.64 um at
1.64 um spacing, 38.3 ohm) and the stub cross-section (``swcpw_tm1_s77``,
77.5/18.75/10 um, 41.9 ohm) are the TopMetal1 optima of the Table I study
at W = 180 and 135 um, characterised as cells of the line library. Lengths
are centre-line lengths.

======== ====== ======== ================= =================================== ===========
Piece    Kind   Section  Length (um)       Nodes                               Ground
======== ====== ======== ================= =================================== ===========
P_in     pad    series   pad 60, feed 30   RFIN, in_pad                        VSS
TL_in    line   series   96.8              in_line, t_in_a                     vss_in
T_in     tee    series   arms 75, 75, 100  t_in_a, t_in_b, t_in_c              vss_in
ST_in    line   stub     130.9             t_in_c, bias_line                   vss_in
TL_b     line   series   367.3             t_in_b, base_line                   vss_in
TL_e     short  series   117.8             emit_line                           vss_emit
TL_c     line   series   14.76             col_line, col_tee                   vss_out
T_c      tee    series   arms 75, 75, 100  col_tee, t_c_b, t_c_c               vss_out
ST_c     line   stub     304.5             t_c_c, VDEC                         vss_out
TL_out   line   series   27.9              t_c_b, out_line                     vss_out
P_out    pad    series   pad 60, feed 30   RFOUT, out_pad                      vss_pad_out
======== ====== ======== ================= =================================== ===========

Every line is a ladder of its section's R, L, G and C at the corner's
TopMetal2 sheet resistance and temperature, with C from the characterised
table (the raised-halo value) and the strips' loss, one section per 1/40 of
a wavelength at 40 GHz. Each bend, tee arm and pad feed is one pi section
of the same values, a short series R-L with its capacitance. Each pad
piece is the drawn cell gsg_pad_s110 and holds its full capacitance from
the piece table (32.65 fF, Venstrip line library, Section 8): the feed's
pi section carries its line's share (26.40 fF) and the pad node the rest.
Both tees are the drawn cell tee_series_stub (arms of 75, 75 and 100 um,
the line library, Section 5). A bend or tee that names its drawn cell
(``cell``) must have the cell's arms, and its pi sections then hold the
cell's full capacitance from the piece table in place of their line's, in
the line's proportions. The tee's stub arm is drawn in the stub
cross-section but takes the series section's R and L, which is not
corrected. The LNA has no bend.

Every device terminal that sits on a line has a via transition between the
line end and a landing on the pin's metal, each the drawn cell of that
landing metal (the line library, Section 6), and Q1's three pins a wire
from the landing to the pin (Section 2.2). Each transition is placed as the
R of its via stack at the corner's set of cut resistances, its L, and its
full capacitance from the piece table at the line end, where most of it
lies (the TopMetal2 end of the signal). The transitions are listed in the
table below. C_dec's VCC is drawn on TopMetal2, so ST_c ends on it without
one, and the ballast's end and the VDEC trunk are wired to the top plates
of C_bias and C_dec behind their transitions.

=========== =============== ================== ======== ======== ========
Piece       Cell            Pin                R slow   L        C
                                               (ohm)    (pH)     (fF)
=========== =============== ================== ======== ======== ========
V_in_feed   transition_tm1  C_in PLUS          0.244    0.917    10.36
V_in        transition_m5   C_in MINUS         0.356    1.594    11.07
V_bias_cap  transition_stub C_bias PLUS,       0.244    0.917    7.66
            _tm1            ballast
V_base      transition_m2   W_base             0.772    2.785    13.76
V_emit      transition_m3   W_emit             0.633    2.366    12.70
V_col       transition_tm1  W_col              0.244    0.917    10.36
V_out       transition_tm1  C_dc PLUS          0.244    0.917    10.36
V_out_feed  transition_m5   C_dc MINUS         0.356    1.594    11.07
=========== =============== ================== ======== ======== ========

The R column is the slow set, the one of slow_hot. The figures are those
that ``venstrip.lna.ladders.write`` placed for slow_hot in the runs of
Section 4. Note that each transition's C holds the fringe of the signal's
edge at the line end, about 3.4 fF, which the abutting line also holds.

2.1 Ground returns
~~~~~~~~~~~~~~~~~~

Each line end, shorted stub, grounded device pin and pad has a ground node
in the line map, and ground pieces join these nodes. Pieces that abut share
their TopMetal2 grounds, so every piece of a run of line from one device
to the next grounds on the run's one node, and a ground piece stands where
the line grounds do not run on. The node VSS is the input GSG pad's ground
and the benches' reference, and vss_pad_out the output pad's ground, the
output port's reference. Neither places a device terminal. Every other
ground node must reach VSS through ground pieces alone, which the design
file's reader checks.

The ground pieces are the returns that the layout draws on TopMetal2
(Section 2.2), each the series R and L of its straps, in the table below.
The bar under Q1 joins the southern rails of TL_e and TL_b at vss_hub, and a
tongue of 29.8 um runs from it north past C_st's and the mirror's stacks to
Q1's. The output run's rails meet TL_e's and TL_b's northern rails at two
bridges. Where a piece has two paths side by side, they are taken as
independent.

=========== ====================== ================================== ======= ========
Piece       Between                Straps (um)                        L (pH)  R (mohm)
=========== ====================== ================================== ======= ========
G_in        VSS, vss_in            two rails across C_in, 62.5 x 12.5 16.6    27.5
G_emit      vss_emit, vss_hub      bar, 17.3 x 12.5                   5.31    15.2
G_base      vss_in, vss_hub        bar, 17.3 x 12.5                   5.31    15.2
G_st        vss_hub, vss_st        tongue, 9.25 x 29.8                1.26    3.41
G_core      vss_st, vss_core       tongue, 62 x 29.8                  24.6    22.9
G_q1        vss_core, vss_q1       tongue, 12.5 x 29.8                2.08    4.61
G_col_w     vss_out, vss_emit      bridge, 10.5 x 12.5                2.45    9.24
G_col_e     vss_out, vss_in        bridge, 5 x 12.5                   0.719   4.40
G_out       vss_out, vss_pad_out   two rails across C_dc, 13 x 12.5   1.71    5.72
G_bias      vss_bias, vss_in       ST_in's rails past V_bias_cap,     31.9    63.5
                                   68 x 10, and the bar, 47.5 x 10,
                                   both sides
G_dec       vss_out, vss_dec       ST_c's rail, 30.6 x 10, and the    40.6    135
                                   bar under C_dec, 45.9 x 5, to the
                                   nearest stack
=========== ====================== ================================== ======= ========

G_dec takes the nearest of C_dec's ground stacks alone, so it is an upper
bound. The DC pads' VSS strap to TL_e's short carries no RF current and is
not a piece. By hand, one rail across C_in, a bar of 62.5 by 12.5 by 3 um,
has a partial self-inductance of 2e-7 l (ln(2 l / (w + t)) + 0.5 +
0.2235 (w + t) / l) = 33.4 pH and, at 11 mohm/sq, 55 mohm, and the two
side by side half of each, which ``tests/test_lna_layout.py`` holds against
the generator's figures.

Each MIM's capacitance to the substrate returns to the ground node under it
(``substrate`` in the design file): vss_in for C_in, vss_out for C_dc, and
the MINUS node for C_bias and C_st, whose bottom plates are grounded.

With both pads' grounds on the benches' reference, as an earlier bench had
them, the ground pieces closed a loop through that reference, and K fell
to 0.18 at 10 GHz at fast_cold (Section 4.8). No measurement has that loop,
because two probes share no ground at 24 GHz and each port is calibrated to
its own probe's tip, so the output port stands on its own pad's ground.

2.2 Layout
~~~~~~~~~~

``python -m venstrip.lna.layout design/lna24.toml`` (``make lna-layout``)
draws the LNA whole into ``build/gds/lna24.gds`` and writes its line map to
``build/lna24/line_map.toml``. The layout is plotted below, from ``python -m
venstrip.lna.layout_plot`` on that GDS, which drew
``doc/lna24_layout.png``. The block is 1551 by 721 um (1.118 mm2, signoff's
``lna24.area_um2``).

.. image:: lna24_layout.png

The generator assembles the layout in KLayout's Python module. The line
cells are Magic's GDS and the device cells KLayout's, drawn from the kit's
PCells, and KLayout reads both and copies each cell's hierarchy unchanged,
where Magic would have to read the PCells' cells after ``gds readonly``.
Only the top cell keeps labels: a subcell's S, VSS or VCC would otherwise
join unrelated nets of the same name in the extraction. Every line is the
library's slow-wave cell of its section, built by the library's own
generator and Magic at the piece's centre-line length (``lna24_tl_in`` and
the like). Tees, transitions and pads are the library's cells as they
stand, and the kit's MIMs and rppd resistors are their lone cells (the LNA
device cells datasheet, Section 5). The generator stops with an error, and
writes nothing, on a line that the library's generator refuses at its
length, a tee or pad whose arms or feed differ from its drawn cell's, and a
transition whose TopMetal1 landing comes within 1.64 um (TM1.b) of the
strips of the piece that it ends. A line keeps half a strip space at each
end, so about half of all lengths put a strip too near a landing.

The pieces run from Q1 at the origin. TL_e runs west and ends on a 10 um
TopMetal2 plate across both gaps. The input run runs east, TL_b to T_in,
whose stub arm turns ST_in south to C_bias, then TL_in, C_in and the RFIN
pad. The output run runs north, V_col, TL_c and T_c, whose stub arm turns
ST_c west to C_dec, then TL_out, C_dc and the RFOUT pad. The DC pads stand
south of Q1 (VCC, PD and VSS from east to west on the 100 um pitch of the
GSG pads). The table below lists what is drawn beside the pieces.

============================= ==============================================
Item                          As drawn
============================= ==============================================
hbt_pair                      at the origin; base bus to the east, collector
                              bus to the north
mirror                        under Q1, mirrored, REF toward QREF; C_REF on
                              Metal5 over QREF and B_REF on Metal2 join its
                              own REF wiring
R_st, C_st                    R_st beside the mirror, fed from the
                              collector's stack on Metal5; C_st (40 by 40 um)
                              under both
guard ring                    p+ Activ and Metal1, 2 um wide, 65.4 by 40 um
                              around Q1, the mirror and R_st, tied to the
                              tongue
C_in, C_dc                    in the break of the signal between their two
                              transitions, joined by 6 um bridges on Metal5
                              and TopMetal1; the rails run on across
C_bias                        under V_bias_cap's landing, its bottom plate
                              up to a TopMetal2 bar across ST_in's rails
C_dec                         its TopMetal2 VCC on ST_c's end; a TopMetal2
                              ground ring on its Metal5 VSS, tied to ST_c's
                              rails
R_feed                        under the VCC pad, VCC from the pad on its
                              western head, VDEC on its eastern
BASE route                    TopMetal1, 5 um, from the ballast to C_bias's
                              top plate south of TL_b
VDEC                          TopMetal2 from R_feed east of the VCC pad and
                              Metal2 up to the mirror; a TopMetal2 trunk of
                              20 um around the south and west to C_dec,
                              down to TopMetal1 into the array's top plates
PD, VSS                       Metal2 to the mirror; the VSS pad on TL_e's
                              short
============================= ==============================================

Q1's three lines are 180 um wide, so their transitions cannot all reach
its pins. V_emit and V_base land 29.2 um either side of Q1's middle, the
emitter taken from the bottom of the ring around QREF, where both sides of
Q1 meet, and the base from the base bus's east end. The base bus is
widened to 2 um on Metal2 under the emitter's plate, either side of
B_REF. V_col lands 95 um
north, 5 um past the other two lines' grounds, and a TopMetal1 wire of
12 um carries the collector there. Each of the three is a wire piece of
the line map (W_emit, W_base and W_col), placed as the series R and L of
its drawn straps, in the table below. TL_e's centre line lies 5.5 um south
of Q1's, level with the emitter's plate.

======= ========================= ============================ ======= ========
Wire    From, to                  Straps (um)                  L (pH)  R (mohm)
======= ========================= ============================ ======= ========
W_emit  V_emit, Q1's emitter ring Metal3-4 3.2 x 4.8, Metal3-5 15.2    172
                                  29.2 x 6
W_base  V_base, Q1's base bus     Metal2-3 5.1 x 2.55          1.66    88.4
W_col   V_col, Q1's collector     TopMetal1 87.5 x 12          53.7    131
        stacks
======= ========================= ============================ ======= ========

A strap's L is the partial self-inductance of one bar spanning its metals
(the bar integral of the via transitions, line library Section 6), and its
R that of its metals side by side at the typical sheet resistance of the
kit's stack. The vias between metals are left out. The generator computes
every wire and ground piece from its straps and stops when the design
file's value is more than 2 % off, so the design file, which the schematic
and the benches read, carries the drawn values.

The layout asked for six changes to the design file, each made in the
design file so that every view follows it.

- V_bias and V_feed are gone. Two transitions cannot end one line, so the
  ballast's end is wired to C_bias's top plate and the VDEC trunk to
  C_dec's top plates, behind their RF shorts.
- V_bias_cap ends ST_in, so it is drawn in the stub's cross-section
  (``transition_stub_tm1``, a new cell of the line library).
- V_col lands on TopMetal1 (``transition_tm1``) at the end of W_col.
- TL_c (14.76 um of the series section) stands between V_col and T_c,
  because the tee's first strip lies 1.04 um from its arm's end. 14.76 um
  is the shortest length that holds its slits (Slt.c) and keeps its own
  strips 1.64 um from the landing.
- TL_out's length must keep its strips from V_out's landing as well.
- The ground pieces follow the drawn returns (Section 2.1).

The layout's sign-off is given in the table below, from ``signoff run
signoff/lna24.toml`` on this tree (2026-12-26, eight cores shared with
other runs). The times are those of each check over the ten cells of the
configuration, of which the LNA takes most; lvs and pex share one
extraction.

======== ============================================ ==========
Check    Result                                       Time (s)
======== ============================================ ==========
drc      zero errors in the kit's full deck           10
lvs      against the schematic, ports and sizes       2
pex      signoff's extraction, capacitance alone,     2
         9.92 pF of wiring (lna24.wiring_fF)
======== ============================================ ==========

The benches stop on the extraction with "the extraction's line capacitance
is not annotated yet", because signoff's flat extraction joins each line's
two ends into one net and holds the lines' own capacitance, which the
annotation of the next step places at the map's nodes. Each row's layout
item stays open in ``signoff/pending`` until then. LU.b and the wide-line
spacing are measured on the LNA's GDS as on every cell (the LNA device
cells datasheet, Section 4).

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
renumbered. Until the extraction's line capacitance is placed at the map's
nodes, a bench given signoff's extraction (a netlist headed "extracted by
Magic") stops with "the extraction's line capacitance is not annotated
yet", so no row is judged on it.

Before the split, the three device cells are replaced by signoff's
extraction of their layouts (``signoff extract signoff/lna24.toml hbt_pair
mirror mim_array``, ``venstrip/lna/views.py``). Each extracted view must
hold the devices of its schematic and the same ports, or the bench stops.
Its substrate is tied to its VSS port, an rppd body's floating node is
deleted with its capacitors (the kit's rppd model holds that capacitance),
and the fingers of a MOS are merged into one device of ng fingers in the
first finger's reading of drain and source, with their widths and
junctions summed, because the extraction writes each finger apart and may
read its drain as the source. Every capacitor of a cell lands on the map
node of the port that it touches. Each kit device gets the parasitics of
its drawn lone cell from ``design/device_parasitics.toml``: a MIM's
capacitance across its plates and from each plate to its substrate node,
and an rppd's direct capacitance across its ends.
``VENSTRIP_CELLS=schematic`` takes the schematics and no parasitics, for
comparison.

The input port and the supply are referenced at node 0, the input pad's
ground. The output port, its load and the noise bench's output voltage are
referenced at the output pad's ground (``outref``), which the split netlist
brings out as a sixth port. Both RF ports are 50 ohm ports (terminated in
the op benches as in the sp bench), and VCC is fed through a probe lead of
0.5 ohm and 1 nH. The figures are given in the table below.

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
p1db     transient staircase of the available input       ip1db_min_dbm, ip1db_22ghz_dbm (24,
         power at 22, 24 and 26 GHz, one run a tone       26), gain_ss_22ghz_db (24, 26),
         (Section 3.1); AC probe of Q1's base             vce_peak_m20dbm_v, vce_peak_p1db_v,
                                                          icc_p1db_ma, ib_p1db_ua,
                                                          settle_drift_db, zbase_low_ohm,
                                                          zbase_24ghz_re_ohm, zbase_24ghz_im_ohm
======== ================================================ =====================================

K comes from scikit-rf's Network.stability. mu, which scikit-rf does not
give, is the project's own (``venstrip/rf/stability.py``) and is printed
but holds no row, because where the DC blocks leave S11 and S22 near 1 it
tends to 1 from above. The sp bench writes the 1 nH lead's S-parameters as
``lna24.s2p`` in its run folder. The kit's rppd warns whenever a Newton step
of the operating point search takes a terminal past its vmax, and only these
lines are let through the benches' check of ngspice's output; every other
warning voids a run. Each bench gives ngspice a first guess of the biased
nodes (.nodeset) and goes straight to gmin stepping (``.option noopiter``).
A plain first Newton run met a singular matrix at the node between a
damping rppd of C_dec and its MIM at fast_cold, 85 degC and 1.35 V with
some line lengths, and the warning voided the run. Where both searches ran
clean they gave the same supply current to 0.01 %.

``SIGNOFF_LINE_C`` scales every line piece's capacitance, and
``SIGNOFF_LINE_FIELD = 1`` sets each cross-section's to its 2-D field
solution, cut through a strip with the strip floating (0.768 and
0.582 fF/um against Magic's 0.880 and 0.656 fF/um for the series and stub
sections, so 0.872 and 0.887 times). Both hold the capacitance to the
grounds and to the substrate together. The model places the part to the
substrate in series with the silicon (Venstrip line model, Section 1.5),
so a line's own C is far smaller. The strips lie 2.8 um under the line
at a pitch of 3.28 um, so the cut through a strip stands for the section.
A hand estimate of the same cut for the series section, the signal over
the strip in series with the strip over the grounds and the substrate as
parallel plates, gives 0.676 fF/um.

3.1 Input compression bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The p1db bench (``python -m venstrip.lna.p1db``) drives RFIN from a 50 ohm
source whose EMF is one tone, terminates RFOUT in 50 ohm, and feeds VCC
through the 1 nH lead, on the same split netlist as the other benches. One
transient run a tone steps the available power up a staircase of ten
steps: -30 dBm, whose gain is the small-signal gain, then -20 to -4 dBm in
2 dB steps. Each step lasts 20 ns rounded to whole periods (440, 480 and
520 periods at 22, 24 and 26 GHz) and ends in a one-period ramp to the next
level. The time step is at most a twentieth of a period, and ngspice's
output is resampled on that grid (linearize). The fundamentals of the
source and of the output are taken by an FFT over the 24 whole periods
before each ramp, and the gain is twice the output over the source EMF.
Interpolation takes about 1 % off both tones at the same instants, so it
cancels in the gain. The input P1dB is the power at which the gain first
falls 1 dB under the small-signal gain, interpolated in dB between the two
steps around it, and ip1db_min_dbm is the least of the three tones. A gain
that never falls 1 dB within the staircase stops the bench, as do a
missing or short waveform table and a source tone more than 3 % off its set
level.

Under drive the bias drifts. Q1's mean base current rises, and C_bias and
C_in (10.8 pF together) recharge through the ballast and the reference
(about 1.1 kohm, near 12 ns), while Q1 heats (about 5 ns in the kit's
model). A single step from -30 to -11 dBm at slow_hot and 24 GHz read
10.37 dB of gain 2 ns after the step and 9.95 dB settled, with 0.08 dB left
after 20 ns. Each step of the staircase starts from the state that the step
below settled into, so only the drift between neighbouring steps is left
to settle. The bench prints the gain change over the second half of the
step just past compression (settle_drift_db). At slow_hot and 22 GHz, on
the tree with the pad's estimate, 20 ns a step gave -14.72 dBm, 40 ns a
step -14.88 dBm, and a 1 dB staircase with 40 ns a step -14.90 dBm, so the
2 dB grid costs about 0.02 dB.

The bench also prints Q1's peak Vce over the window at -20 dBm and at
compression (interpolated between steps), the supply current and Q1's mean
base current at compression, and the impedance that Q1's base sees. For
the last, an AC run lifts the base off its node, ties it to the emitter and
drives 1 A into the node, at 1 kHz and at 24 GHz. One corner, with the three
tones and the probe, takes 142 s on one core (tt, ``taskset`` on one core,
with other runs on the remaining cores).

----------
4 Results
----------

With the layout in its configuration, signoff judges every LNA row on the
extraction, where the benches stop (Section 2.2). The figures below
therefore come from ``signoff run`` on a copy of ``signoff/lna24.toml`` in
which lna24's layout is taken out (``layout = ""``), so that each row's
schematic item holds the schematic netlist with the layout's pieces, wires
and drawn returns (signoff 1.6c, this tree, 2026-12-26, eight cores shared
with other runs), after ``make`` had built every prerequisite. Its spec
check took 1378 s and failed on two schematic items, s21_min and
s21_min_mismatch, each named in its row of ``signoff/pending``
(Section 6). The own rows s21_min_range and s21_min_cfield miss at
slow_hot as well.

4.1 Locked rows
~~~~~~~~~~~~~~~

The locked rows are given in the table below, each with its worst figure
on the netlist with the layout's pieces and where it occurred. The bare
schematic's worst figure of an earlier tree is given for comparison. The
line model's conductor loss is low for the narrow grounds of the LNA's
cross-sections (Venstrip line model, Section 1.3), so S21 and NF are
optimistic. NF lies closest to its limit at slow_hot.

=================== ========= ============ ======================= ==========
Row                 Limit     Worst        Where                   Bare
=================== ========= ============ ======================= ==========
s21_min             >= 10 dB  9.43 dB      slow_hot (tt 11.33,     10.32 dB
                              (missed)     fast_cold 12.81)
s21_min_mismatch    >= 10 dB  9.22 dB      slow_hot, sample 11     10.05 dB
                              (missed)     of 20
nf_max              <= 5 dB   4.41 dB      slow_hot (tt 3.26,      4.33 dB
                                           fast_cold 2.19)
nf_max_mismatch     <= 5 dB   4.63 dB      slow_hot, sample 16
                                           of 20
s11_max             <= -10 dB -11.86 dB    slow_hot (tt -13.92,    -11.59 dB
                                           fast_cold -15.13)
s11_max_mismatch    <= -10 dB -11.22 dB    slow_hot, sample 16
                                           of 20
icc_max             <= 8 mA   5.48 mA      fast_cold at 1.5 V      6.07 mA
                                           (tt 5.12, slow_hot
                                           4.61)
icc_max_mismatch    <= 8 mA   5.76 mA      fast_cold at 1.5 V,     7.45 mA
                                           sample 2 of 20
ip1db_min           >= -20    -15.19 dBm   slow_hot (tt -13.78,    -14.80 dBm
                    dBm                    fast_cold -11.98)
k_min               > 1       1.197        tt (slow_hot 1.244,     1.135
                                           fast_cold 1.210)
vce_max             <= 1.4 V  1.261 V      fast_cold               1.278 V
s22_max (stretch)   <= -8 dB  -11.04 dB    fast_cold               -9.22 dB
=================== ========= ============ ======================= ==========

The figures over the 20 mismatch samples at each corner are given in the
next table, as least to most, mean and sigma. S21 is the lowest in the
band, S11 and NF the highest.

========== ===================== ======================= ==================== ====================
Corner     S21 (dB)              S11 (dB)                NF (dB)              Supply current (mA)
========== ===================== ======================= ==================== ====================
tt         11.08 to 11.46,       -14.31 to -11.72,       3.09 to 3.44,        4.72 to 5.37,
           11.34, 0.09           -13.71, 0.57            3.26, 0.07           5.13, 0.22
slow_hot   9.22 to 9.59,         -12.17 to -11.22,       4.21 to 4.63,        4.26 to 4.82,
           9.44, 0.09            -11.81, 0.24            4.41, 0.09           4.61, 0.19
fast_cold  12.53 to 13.01,       -16.87 to -11.58,       2.08 to 2.33,        5.05 to 5.76,
           12.82, 0.10           -14.98, 1.31            2.19, 0.05           5.49, 0.25
========== ===================== ======================= ==================== ====================

The highest S11 lies at 22 GHz in the samples where Q1's total area is
small, because a smaller Q1 moves the input match up in frequency. Sample
16, whose six PCells draw 0.914 of the nominal area on average, is the
worst at every corner for S11 and NF. Because the locked row is judged on the
extraction, ``tests/test_lna_mismatch.py`` holds the highest S11 over the
same 20 samples at each corner to -10 dB on the schematic netlist, through
the sp bench's own command (``python -m venstrip.lna.report --mismatch``
prints the same figures).

4.2 Every supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The own rows hold each binding figure at 1.35 and 1.65 V with -40 and 85
degC at every corner, twelve points each. Their worst figures are given in
the next table.

============== ========= ============ ======================================
Row            Limit     Worst        Where
============== ========= ============ ======================================
s21_min_range  >= 10 dB  9.43 dB      slow_hot, 85 degC, 1.35 V (highest
               (missed)               12.81 dB); 10.00 dB there at 1.65 V
nf_max_range   <= 5 dB   4.41 dB      slow_hot, 85 degC, 1.35 V
s11_max_range  <= -10 dB -11.86 dB    slow_hot, 85 degC, 1.35 V; -12.28 dB
                                      at slow_hot, -40 degC, 1.35 V
k_min_range    >= 1      1.107        tt, -40 degC, 1.35 V (1.107 at
                                      slow_hot there)
vce_max_range  <= 1.4 V  1.287 V      slow_hot, -40 degC, 1.65 V (lowest
                                      1.066 V)
ib_range       >= 1 uA   1.45 uA      fast_cold, -40 degC, 1.35 V
icc_temp       <= 8 mA   6.17 mA      fast_cold, 85 degC, 1.5 V
lna_ic_off     <= 10 uA  83 nA        fast_cold, 85 degC, 1.65 V
ip1db_range    >= -20    -16.99 dBm   slow_hot, -40 degC, 1.35 V (highest
               dBm                    -11.31 dBm)
============== ========= ============ ======================================

The supply current's own row varies the temperature at 1.5 V only, as the
specification states the limit.

4.3 Line capacitance at its other values
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

S21, S11 and NF are held again at tt with every line piece's C raised by
17 % (SIGNOFF_LINE_C), and at slow_hot and fast_cold with each
cross-section's C at its 2-D field solution (SIGNOFF_LINE_FIELD, 0.872 and
0.887 times Magic's value, Section 3). The results are given below.

================ ========= ========== ========== ==========
Row              Limit     tt         slow_hot   fast_cold
================ ========= ========== ========== ==========
s21_min_c17      >= 10 dB  11.11 dB
s11_max_c17      <= -10 dB -11.25 dB
nf_max_c17       <= 5 dB   3.01 dB
s21_min_cfield   >= 10 dB             9.61 dB    12.88 dB
s11_max_cfield   <= -10 dB            -12.49 dB  -12.18 dB
nf_max_cfield    <= 5 dB              4.66 dB    2.35 dB
================ ========= ========== ========== ==========

s21_min_cfield misses at slow_hot, where the lower C gains S21 0.18 dB
over the nominal 9.43 dB.

4.4 Design targets
~~~~~~~~~~~~~~~~~~

The design was sized toward the targets in the next table, ahead of the
limits. They are stretch rows, which gate nothing, and each one missed
stands in ``signoff/pending`` with its figure.

============================ =========== ============ =====================
Target                       Value       Figure       Where
============================ =========== ============ =====================
S21 at tt                    >= 13 dB    11.33 dB     tt
S21 at the slow corner       >= 11 dB    9.43 dB      slow_hot
NF                           <= 3 dB     4.41 dB      slow_hot
S11                          <= -12 dB   -11.86 dB    slow_hot
K, every supply and          >= 1.1      1.107        tt, -40 degC, 1.35 V
temperature                                           (met)
Vce at 1.65 V                <= 1.38 V   1.287 V      slow_hot, -40 degC (met)
============================ =========== ============ =====================

4.5 Response at the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The S-parameters with the 1 nH lead and the noise figure at the three
locked corners are plotted below, from ``python -m venstrip.lna.report``
(2026-12-26), which drew ``doc/lna24_response.png``. It printed S21 at
24 GHz of 12.34, 10.47 and 13.70 dB at tt, slow_hot and fast_cold. The gain
falls across the band, so the in-band minimum lies at its upper edge,
1.01 dB under the 24 GHz value at tt (11.33 dB).

.. image:: lna24_response.png

4.6 Crossings
~~~~~~~~~~~~~

The op and sp benches were also run outside CI with slow devices (ss MOS,
wcs HBT) against fast passives (bcs rppd and MIM) and the reverse, at 1.35
and 1.65 V with -40 and 85 degC (``python -m venstrip.lna.report
--crossings`` on this tree, 2026-12-26). The worst values were S21
9.77 dB (slow devices, 1.35 V, 85 degC), S11 -11.06 dB (fast devices,
1.35 V, -40 degC), K 1.110 (fast devices, 1.35 V, -40 degC), Vce 1.289 V
(slow devices, 1.65 V, -40 degC) and a base current of at least 1.16 uA.
Every crossing meets the rows but S21 with slow devices at 1.35 V and
85 degC, which misses as it does at slow_hot.

4.7 Input compression
~~~~~~~~~~~~~~~~~~~~~

The input P1dB at each tone is given in the table below for every point
of the sign-off run, in dBm (slow_hot at 85 degC and 1.35 V is both a
locked corner and a point of the own row, and is listed once, as is
fast_cold at -40 degC and 1.65 V). The least tone is always 22 GHz, where
the gain is highest. The locked corners are tt at 1.5 V and 27 degC,
slow_hot at 1.35 V and 85 degC and fast_cold at 1.65 V and -40 degC, and
the own row adds 1.35 and 1.65 V at -40 and 85 degC at every corner. The
figures come from the run of Section 4.

============ ======== ======= ======== ======== ========
Corner       Supply   Temp    22 GHz   24 GHz   26 GHz
             (V)      (degC)
============ ======== ======= ======== ======== ========
tt           1.5      27      -13.78   -11.53   -10.52
tt           1.35     -40     -16.75   -14.25   -13.19
tt           1.35     85      -14.91   -12.62   -11.47
tt           1.65     -40     -12.79   -10.52   -9.55
tt           1.65     85      -11.84   -9.84    -8.90
slow_hot     1.35     85      -15.19   -13.02   -11.85
slow_hot     1.35     -40     -16.99   -14.70   -13.55
slow_hot     1.65     -40     -13.39   -11.20   -10.26
slow_hot     1.65     85      -12.55   -10.56   -9.55
fast_cold    1.65     -40     -11.98   -9.86    -9.06
fast_cold    1.35     -40     -16.34   -13.69   -12.57
fast_cold    1.35     85      -14.61   -12.17   -10.98
fast_cold    1.65     85      -11.31   -9.53    -8.36
============ ======== ======= ======== ======== ========

The worst point is slow_hot at -40 degC and 1.35 V, -16.99 dBm, 3.0 dB
inside the -20 dBm limit. At 1.35 V compression comes 1.7 to 1.8 dB earlier
at -40 degC than at 85 degC, and every 1.65 V point lies 2.6 to 4.4 dB above
the 1.35 V point of the same corner and temperature, because Vce and Q1's
current, which bound the output swing, both rise with the supply. The gain
over the second half of the step just past compression moved by at most
0.082 dB (settle_drift_db).

Q1's peak collector-emitter voltage at -20 dBm and at compression, the
supply current and Q1's mean base current at compression, and the
impedance that Q1's base sees are given in the next table, as the least
and the greatest over the same points.

=============================== ================ =========================
Figure                          Range            Where highest
=============================== ================ =========================
peak Vce at -20 dBm             1.252 to 1.538 V fast_cold, 1.65 V, -40 degC
peak Vce at compression         1.323 to 1.821 V fast_cold, 1.65 V, -40 degC
supply current at compression   4.05 to 9.14 mA  fast_cold, 1.65 V, 85 degC
mean base current at            1.99 to 23.63 uA slow_hot, 1.65 V, 85 degC
compression
base impedance at 1 kHz         1008 to 1221 ohm slow_hot
base impedance at 24 GHz        60.7 to 62.6 ohm real, 57.9 to 60.8 ohm
                                imaginary
=============================== ================ =========================

The peaks pass the 1.4 V minimum BVceo (1.6 V typical) at -20 dBm at every
1.65 V point (1.45 to 1.54 V), 6 of the 13 points, and at compression at 9
of them. BVceo is an open-base figure. The base sees
about 1.1 kohm at low frequency (the ballast and the reference's diode
behind C_bias) and about 62 + j59 ohm at 24 GHz, far from an open base, and
Q1's mean base current stays positive (at least 2.0 uA) at compression at
every point, so no point reaches the base-current reversal that an open
base would show. Every peak stays under half the 3.8 V minimum BVcbo
(4.8 V typical). The breakdown figures are those of the SG13G2 Process
Specification, Section 3.1. No row holds the peaks, because the
specification's row is on quiescent Vce (vce_max and vce_max_range,
Sections 4.1 and 4.2).

4.8 Margins before and after the pieces
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The least margins of the binding rows are given in the table below on the
bare schematic with the drawn pad, on the netlist with the pieces and
20 pH stand-in returns (both from the CI runs of the earlier trees), and on
the netlist of the layout as drawn, in the run of Section 4. A negative
margin is a miss.

================ ======= ================ ================ ================
Row              Limit   Bare             Pieces, 20 pH    Layout as drawn
                                          returns
================ ======= ================ ================ ================
s21_min          10 dB   +0.32 (slow_hot) -0.20 (slow_hot) -0.57 (slow_hot)
s21_min_mismatch 10 dB   +0.05 (slow_hot) -0.38 (slow_hot) -0.78 (slow_hot)
s11_max_range    -10 dB  +0.43 (fast_cold -0.19 (fast_cold +1.86 (slow_hot,
                         -40 degC,        -40 degC,        85 degC,
                         1.35 V)          1.35 V)          1.35 V)
s11_max_mismatch -10 dB                                    +1.22 (slow_hot,
                                                           sample 16)
nf_max           5 dB    +0.67 (slow_hot) +0.42 (slow_hot) +0.59 (slow_hot)
k_min_range      1       +0.027 (slow_hot +0.052 (tt,      +0.107 (tt,
                         -40 degC,        -40 degC,        -40 degC,
                         1.35 V)          1.35 V)          1.35 V)
ip1db_range      -20 dBm +4.09            +3.80            +3.01
================ ======= ================ ================ ================

Added to the previous step's tuned design without tuning, the layout's
wires and drawn returns took K under 1 (0.917 at tt, -40 degC and 1.35 V)
and S11 at slow_hot to -9.18 dB, with S21 there at 9.88 dB (sp bench on
this tree, 2026-12-26). W_col's 54 pH in the collector moves the output
match most. The search of attempt 7 (Section 6) recovered both.

In the previous step, added to the tuned bare schematic without tuning,
the pieces and cells took S21 at slow_hot from 10.32 to 7.61 dB and S11
from -11.59 to -7.84 dB (sp bench, ``python -m venstrip.lna.bench sp`` at
the corner, 2026-12-25). At slow_hot and 24 GHz the transitions alone took
S21 from 11.35 to 9.99 dB and the 20 pH ground pieces on to 8.53 dB.
Without each stand-in ground piece in turn, S21 at 24 GHz rose by 0.55 dB
(G_emit), 0.29 dB (G_dec), 0.20 dB (G_col and G_in), 0.15 dB (G_base),
0.11 dB (G_out) and at most 0.02 dB for the others. The extracted cells and the kit devices' parasitics alone took it
from 10.32 to 9.79 dB, most of it through C_in's 33 fF bottom plate at node
in, which also took S11 from -11.59 to -9.05 dB.

In a bench of the previous step that put both pads' grounds on its
reference, K fell under 1 from about 8 to 12 GHz at fast_cold, 0.18 at
10 GHz, through the loop of G_in, G_base, G_col and G_out. With the output port on its own pad's
ground (Section 2.1), K is 1.28 there untuned, and the same untuned netlist
gave S21 at fast_cold 1.0 dB higher, because the loop fed the output's
return current back into the input's ground.

--------------------
5 Second simulations
--------------------

Each kind of figure that signoff does not simulate again was compared once
with a second simulation, in ``tests/test_lna_second.py`` and, for the
p1db bench, ``tests/test_lna_compression.py``. The figures of the first
six rows and of the p1db rows were printed by those tests at tt on this
tree (``pytest -s`` with a plugin outside the repository that prints each
pytest.approx comparison, 2026-12-26). The rows of the ground returns, at
slow_hot, the attenuator and the via stack carry the figures of the tree
before Q1 was split (c3e0828), from the same tests' functions run from a
script. Every one of these tests passes on this tree, but the listed
miss.

========================================== ==================== ================
Figure                                     Against              Result
========================================== ==================== ================
S21 and S11 at 24 GHz, split netlist       xschem's simulation  12.713 against
                                           netlist in ngspice   12.720 dB, and
                                                                -21.720 against
                                                                -21.602 dB,
                                                                within 0.2 dB
NF at 24 GHz from .noise                   .sp with noise       2.448 and
                                                                2.444 dB, within
                                                                0.2 dB
K of the bench, 1 nH lead                  scikit-rf from the   equal, within
                                           written lna24.s2p    1e-6
icc of the op bench                        the sp bench's       equal at every
                                           operating point      corner (5.120,
                                                                3.721 and
                                                                6.795 mA)
icc of the op bench                        LVS netlist, every   5.120 against
                                           line shorted         5.222 mA (listed
                                                                miss)
TL_e's DC resistance                       hand calculation     0.06418 against
                                                                0.06416 ohm,
                                                                within 2 %
noise figure and S21 of a 6.02 dB          the attenuator's     6.02 dB each,
attenuator                                 loss                 within 0.01 dB
S21 at 24 GHz with 30 pH between TL_e's    the same deck        9.466 against
ladder ground and its ground node,         without it           10.817 dB, more
slow_hot                                                        than 0.5 dB down
the same with the ladders' ground port     the same deck        11.647 dB in
named gnd                                  without the 30 pH    both, within
                                                                0.01 dB, and
                                                                above 10.817 dB
S21 at 24 GHz with G_emit and G_col_w      the same deck as     10.405 against
raised to 20 pH, slow_hot                  drawn                10.817 dB, more
                                                                than 0.3 dB down
transition_m1's via stack R at the three   hand sum over the    0.4333, 0.2222
resistor corners                           levels' cuts         and 0.9111 ohm,
                                                                within 0.1 %
p1db bench's small-signal gain at 22, 24   S21 of the sp bench, 13.192 and
and 26 GHz                                 1 nH lead            13.239, 12.327
                                                                and 12.439,
                                                                11.293 and
                                                                11.408 dB,
                                                                within 0.3 dB
p1db bench's supply current at -30 dBm,    the op bench         5.138, 5.132 and
22, 24 and 26 GHz                          (5.120 mA)           5.130 mA, within
                                                                2 %
P1dB of the least tone (22 GHz)            twice as many time   -13.88 against
                                           steps                -13.78 dBm,
                                                                within 0.3 dB
the same                                   twice the settling   -13.85 against
                                           time (40 ns a step)  -13.78 dBm,
                                                                within 0.3 dB
Vce swing (peak less mean) at -20 dBm,     the AC swing of the  0.187 against
24 GHz                                     collector            0.201 V, within
                                                                10 %
base impedance at 1 kHz                    hand sum, 1054 +     1110.8 against
                                           (34.5 + 28.5) ||     1109 ohm,
                                           (378 + 61.5) ohm     within 3 %
========================================== ==================== ================

Finding 8 asks the op bench to agree within 0.5 % with the netlist in which
every line is a short. Before the transitions it gave 5.331 mA against
5.362 mA, 0.56 % apart, and shorting TL_e alone closed the difference.
TL_e's metal sits in Q1's emitter, where 0.4 mV of drop moves the current
by that much, so the difference is the line's own resistance and not a
leak. With the transitions, wires and ground pieces the op bench gives
5.120 mA at tt on this tree against 5.222 mA, 2.0 % apart, because V_emit's
via stack (0.308 ohm at the typical set), W_emit's 0.172 ohm and G_emit's
15 mohm join TL_e's 0.064 ohm in the emitter. Every other piece's ladder but the
wires and ground pieces, which conduct by design, is open at DC within
1 pA (test_lna_ladders_are_open_at_dc).
The case stays a listed miss, venstrip:miss:lna_op_shorted.

With the ladders' ground port named gnd, neither the 30 pH in TL_e's ground
return nor any ground piece has an effect, because ngspice ties that port
to the global ground inside each ladder (Section 1.1). With TL_e's two
drawn returns (G_emit at 1.58 pH and G_col_w at 2.45 pH on tree c3e0828)
raised to 20 pH, S21 at 24 GHz fell by 0.41 dB there. The design review's
sensitivity on the bare schematic was 0.71 dB for 20 pH (finding 20), and
the test's limit is 0.3 dB.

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
   and 10.22 dB at the slow corner, the design above, with the pad's
   estimate. With the drawn pad the same design gives 12.20 and 10.32 dB.

Eight emitters (two halves of four) gave 0.36 to 0.43 dB less MSG at about
the same current per emitter, and more current in Q1 would break the bias core's 7 mA
and 1.2 mA rows at the fast corner and 1.65 V.

The attempts below were made on the netlist with the pieces, ground
returns and extracted cells, each with the sp bench (``python -m
venstrip.lna.bench sp --design FILE`` at the points named, 2026-12-25 for
attempts 4 to 6 with the 20 pH stand-in returns, 2026-12-26 for attempt 7
with the drawn ones) and a Nelder-Mead search over the six line lengths for
the largest least margin. S21 at slow_hot, S11 at fast_cold, -40 degC and 1.35 V, and K at
-40 degC and 1.35 V bound the result together.

4. Lengths tuned for the largest least margin of S21, S11, S22 and
   K - 1.05 (weighted ten times) at slow_hot, fast_cold, and fast_cold at
   -40 degC and 1.35 V: S21 10.00 dB at slow_hot with S11 -10.03 dB at
   fast_cold, -40 degC, 1.35 V (TL_in 72, ST_in 155, TL_b 364, TL_e 91,
   ST_c 337, TL_out 22 um), with the MIMs' substrate capacitance still on
   VSS. With it on the ground nodes under them (Section 2.1) S21 was
   9.91 dB, and run at every supply and temperature, K fell to 1.023 at
   slow_hot, -40 degC and 1.35 V and NF at slow_hot was 4.76 dB.
5. The same search with K held at 1.05 (weighted a hundred times) at every
   point where it came near, the field-solution and raised-C points and NF
   at slow_hot added: 9.80 dB at slow_hot, S11 -9.81 dB at fast_cold,
   -40 degC, 1.35 V, K 1.052, NF 4.58 dB, the previous step's design (TL_e
   rounded up from 97 to 98 um to hold K at 1.05).
6. More current in Q1 and less loss, each tried at slow_hot by editing the
   bench's netlist: on the untuned netlist, R_ref 2 um in place of 2.7 um
   raised the supply current from 3.57 to 4.40 mA and S21 by 0.37 dB, but
   scales the reference current to about 1.58 mA at the fast corner, past
   the bias core's 1.2 mA row, and R_feed shortened from 2.1 to 0.4 um
   gained 0.08 dB. The design of attempt 4 at slow_hot and 1.5 V draws
   4.40 mA and gives 10.24 dB against 9.91 dB at 1.35 V, so a bias fed from
   a regulated node would gain at most about 0.3 dB there, and it is not
   built. On the same design, removing any one transition's via resistance
   gained at most 0.09 dB, and C_in's bottom plate cut to a quarter
   0.05 dB.
7. The layout's wires and drawn returns in the netlist (Section 2.2), the
   lengths searched again in the same way (2026-12-26). The first search,
   for the largest least margin of S21, S11, S22 and K - 1.05 (weighted ten
   times) at slow_hot, fast_cold and tt, fast_cold and tt at -40 degC and
   1.35 V, and NF at slow_hot, reached 9.92 dB at slow_hot, but with S11 of
   -10.00 dB and K of 1.043 at tt, -40 degC and 1.35 V and S11 of -9.02 dB
   at slow_hot with the lines' C at 0.872 times. The second counted S21
   from 9.6 dB and added slow_hot at -40 degC and 1.35 V and that
   field-solution point, and gave TL_in 96.8, ST_in 130.9, TL_b 367.3,
   TL_e 127.9, ST_c 304.5 and TL_out 27.9 um: 9.69 dB at slow_hot, S11 of
   -10.44 dB or less and K of 1.062 or more at every point run, and NF of
   4.59 dB. It gives up 0.23 dB of S21, which both miss, for
   S11 with margin at every supply and temperature and with the
   field-solution C. The lengths were then rounded so that no strip lies
   within 1.64 um of a transition's landing (Section 2.2).

The design of Section 2 keeps attempt 7's lengths but TL_e, which is
117.8 um, because Q1's six PCells (Section 1) put 7.5 pH more in W_emit
and 3.7 pH more in G_emit. s21_min, s21_min_mismatch, s21_min_range and s21_min_cfield
stay missed at slow_hot on the netlist with the layout's pieces, by 0.57,
0.78, 0.57 and 0.39 dB, each named with its figure in its row of
``signoff/pending``.

---------
7 Faults
---------

The specification's fault is an emitter length halved. The kit's npn13G2
has a fixed emitter of 0.07 by 0.9 um, and its model takes no emitter
length, so the fault is planted two ways, each a patch in ``tests/faults/``
that signoff applies to a copy of the tree.

emitter_halved gives Q1 three PCells of one emitter in place of six in the
design file, in the HBT pair's schematic and in the line map's counts of
Q1's terminals, which halves its total emitter length in every view, so LVS
passes and the spec rows must catch it. signoff's fault check names
s11_max, which fails at every corner. The rows that the fault breaks are
given below, from ``signoff sim signoff/lna24.toml op sp noise hbt_ratio
bias --schematic`` on a patched copy of this tree (2026-12-26). With the
layout in the configuration, s11_max is judged on the extraction, where it
fails without the fault too, so the fault can catch nothing there and
stands in ``signoff/pending`` until the extraction is annotated.

=================== =============== =============================
Row                 Limit           With the fault
=================== =============== =============================
s11_max             <= -10 dB       -3.28, -3.70 and -3.08 dB
                                    (tt, slow_hot, fast_cold)
s11_max_mismatch    <= -10 dB       -2.62 dB (fast_cold, sample
                                    19), all 60 samples above
s21_min             >= 10 dB        9.35 and 6.61 dB (tt,
                                    slow_hot); 11.66 dB at
                                    fast_cold holds
nf_max              <= 5 dB         5.03 and 6.53 dB (tt,
                                    slow_hot)
hbt_ratio_corners   5.7 to 6.9      3.10 to 3.12
hbt_ic_rf           4.0 to 5.2 mA   2.29 to 2.33 mA
mirror_ic           2.2 to 7.0 mA   1.86 mA at slow_hot, -40 degC
                                    and 1.35 V
mirror_iref         0.4 to 1.2 mA   1.42 mA at fast_cold, 85 degC
                                    and 1.65 V
=================== =============== =============================

Without the fault every one of these rows holds (Sections 4.1 and 4.2,
and the LNA device cells datasheet). With half the emitters the mirror's
ratio to the one-emitter reference halves. Less current then flows in
R_feed, VDEC rises and the reference takes more, so the sp bench's supply
current at tt falls only to 3.86 mA, but Q1's input resistance rises and
the match no longer holds, which takes S11 to about -3 dB. vce_max still
holds under the fault (1.357 V at fast_cold).

emitter_length_layout draws Q1's PCells with an emitter length of
0.45 um in the layout alone. The kit's PCell draws it without complaint,
but Magic's extraction recognises no npn13G2 in the shorter emitter, so
LVS of hbt_pair fails on missing devices rather than on a property
mismatch, and DRC fails as well (M2.c1, V1.c1 and V2.c1). signoff's fault
check names lvs:hbt_pair. The fault is caught, but not by the size
comparison that the specification's fault has in mind.

--------------------
8 Not covered yet
--------------------

The following items remain open, each listed in ``signoff/pending``.

- The rows on the extracted layout. The annotation of the extraction must
  place the lines' capacitance at the line map's nodes and each tee arm,
  transition, wire and pad feed as the schematic's benches do. Until then
  every LNA row and the emitter_halved fault stand open.
- The line LVS, which must cut every line's signal and match each piece's
  terminals to the line map, and the stub fault that it must catch.
- The four schematic items missed on the netlist with the layout's pieces
  (Section 6): s21_min, s21_min_mismatch, s21_min_range and
  s21_min_cfield, all at slow_hot.

The wires and ground pieces leave out the vias between their metals, G_dec
takes the nearest of C_dec's ground stacks alone, and the DC pads' VSS
strap is not in the line map. signoff's extraction holds capacitance
alone, so after the annotation the wires' and returns' L and R will still
come from the line map, not from the extraction.
