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
                                   │                                   B_st ─ R_st ─ C_st ─ GND
                                 bias ── C_bias ── GND                           ST_c
                                   │                                              │
  VCC ── bias core (R_ref, Qref, R_ballast, PD switch)   VCC ── R_feed ── VDEC ── C_dec (mim_array) ── GND
                                                         emitter ── TL_e ── GND

C_in and C_dc are cap_cmim DC blocks, so neither RF port touches a bias
node. ST_in ends on C_bias, an RF short, and the bias core's ballast feeds
the base through ST_in from there, so the ballast's noise is shorted at RF.
ST_c ends on the decoupling array C_dec, which R_feed feeds from the VCC
pad. The stabilising R-C (R_st and C_st) sits at the collector, where the
device sees it at 24 GHz. TL_e degenerates the emitter and sets the real
part of the input impedance.

Q1 has six emitters at 4.49 mA at tt, 1.5 V and 27 degC. The bias core
feeds the diode-connected reference from VCC through R_ref, so Q1's current
follows (VCC - Vbe) / R_ref, from 2.9 mA at the slow corner and 1.35 V to
6.6 mA at the fast corner and 1.65 V. R_feed drops the collector supply so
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
GND    ground of the pads, the lines and every device
====== ==================================================================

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

