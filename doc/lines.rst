.. ===========================================================================
.. lines.rst    line model and figures of the line cells
.. ===========================================================================

===================
Venstrip line model
===================

Every line cross-section of the library is modelled by its resistance,
inductance, conductance and capacitance per unit length, and every line is
simulated as an ngspice ladder of that model. The capacitance comes from
Magic's extraction of the drawn cells, the inductance from conformal mapping,
and the resistance from the TopMetal2 sheet resistance of the corner and,
for a slow-wave line, the loss of its shield strips. A two-dimensional
field solution of the cross-sections on the kit's stack is the second
simulation of L and C, and it gives the fields from which the strip loss is
computed. The code is in ``venstrip/lines``.

--------
1 Model
--------

The sources of the four quantities are listed in the table below.

=========== ================================================================
Quantity    Source
=========== ================================================================
C           Magic's extraction of the cell at 250 and 500 um, by difference
L           finite-ground conformal mapping with a sidewall thickness term
R(f)        TopMetal2 sheet resistance of the corner, DC and skin effect,
            plus the shield strips' eddy-current and charging loss
G(f)        oxide capacitance to the substrate in series with the silicon
=========== ================================================================

1.1 Capacitance
~~~~~~~~~~~~~~~

Each cross-section is drawn at 250 and 500 um, and the capacitance per unit
length is the difference of the two extractions over 250 um, which removes
the end effects. Both cells are extracted twice. The first run is
``signoff extract``, the extraction that signoff characterises and that the
benches read. The second is Magic with the kit's magicrc and its side halo
raised to twice the gap (at least 50 um), because the default halo of 8 um
drops the lateral coupling across a wide gap. In the default extraction the
55 um gap of cpw_w180 holds no capacitance from signal to ground at all.

Magic keeps every floating strip as its own node. The strips carry no DC
current, so they are eliminated exactly by the Schur complement of the
capacitance matrix, which leaves three pair capacitances per unit length:
signal to ground, signal to substrate and ground to substrate. The signal's
capacitance in the default extraction is also split into its direct part
(C_pex_direct, signal straight to ground and substrate) and the part through
the strips. The table ``design/line_capacitance.toml`` holds these figures.
It is written by ``python -m venstrip.lines.characterise``, and signoff's
rebuilt check holds it equal to a fresh build on every run.

The values per unit length are given below (fF/um, from the committed table).
"pex" is signoff's extraction and "full" the raised halo.

============== ========= ========= ========== ========== ========== ==========
Cross-         pex       pex       pex        full       full       full
section        direct    strips    S-sub      S-VSS      S-sub      VSS-sub
============== ========= ========= ========== ========== ========== ==========
swcpw_w90      0.1253    0.0868    0.2006     0.0325     0.1733     0.1971
swcpw_w180     0.1059    0.0711    0.1663     0.0202     0.1524     0.3654
swcpw_w45      0.0860    0.0375    0.0665     0.0570     0.0665     0.1757
cpw_w90        0.1816    0         0.1331     0.0484     0.1323     0.2096
cpw_w180       0.1270    0         0.1270     0.0080     0.1161     0.2755
cpw_w170       0.1593    0         0.1593     0.0097     0.1462     0.2732
swcpw_tm1_w180 0.0996    0.1972    0.2271     0.0802     0.2085     0.5082
swcpw_tm1_w170 0.2320    0.4271    0.5117     0.1662     0.4826     0.4253
cpw_w130       0.1937    0         0.1937     0.0208     0.1667     0.2602
cpw_w204       0.5289    0         0.4778     0.0511     0.4742     0.2409
swcpw_tm1_s110 0.2390    0.6567    0.7382     0.1803     0.6997     0.2497
swcpw_tm1_s77  0.1832    0.4857    0.5455     0.1489     0.5071     0.2194
============== ========= ========= ========== ========== ========== ==========

A line bench takes the pair capacitances of its own cell's extraction, ends
included, and adds what the raised halo adds per unit length. For the 7.5 um
gaps the two runs agree within 1 %, because the default halo already spans
the gap.

1.2 Inductance
~~~~~~~~~~~~~~

The external inductance is L = mu0 eps0 / C_air, where C_air is the
capacitance of the conductors in vacuum. C_air is the finite-ground
conformal mapping of the line, 4 eps0 K(k)/K(k'), with the modulus of the
Finite Ground Coplanar Waveguide paper (section "Methods of Analysis"), plus
the parallel-plate capacitance of the conductor sidewalls, eps0 t / S for
each gap. The sidewall term is the model's own thickness correction. The
substrate does not change L (Quasi-TEM Model for Coplanar Waveguide on
Silicon, section "Inductance and Resistance"), and the floating strips carry
no longitudinal current, so a slow-wave line has the L of its plain CPW,
less the small part that their eddy currents push out (Section 1.4).
Finite grounds raise L by 7 to 11 % over infinite ones for these
cross-sections.

1.3 Resistance
~~~~~~~~~~~~~~

The DC resistance is that of the signal in series with the two grounds in
parallel, each width changed by the corner's line-width delta. Above the
crossover, the conductor loss is the Owyang and Wheeler closed form for CPW,
R_hf = Rs / (8 K(k)^2 (1 - k^2)) times the edge terms, with the surface
resistance Rs taken from the skin depth of the corner's sheet resistance
(0.59 um at 24 GHz and 11 mohm/sq). The internal impedance joins the two as
Z_int = R_dc sqrt(1 + j f / f_c), whose real part tends to R_hf at high
frequency, where it equals omega L_int. The closed form assumes infinite
grounds, so it gives too little loss where the grounds are narrow beside
the signal. It falls furthest short for the LNA's cross-sections,
swcpw_tm1_s110 and swcpw_tm1_s77, whose grounds of 12.5 and 10 um are about
a tenth of their signals' 110.5 and 77.5 um.

The corners are mapped as given in the table below (SG13G2 Process
Specification, Section 2.13). The sheet resistance follows temperature with
TC1 = 3800 ppm/K about 300 K.

========= ========================= ================= ==================
Corner    signoff's resistor corner Sheet (mohm/sq)   Width delta (nm)
========= ========================= ================= ==================
tt        typ                       11                -140
slow_hot  wcs                       14.5              -340
fast_cold bcs                       7.5               +140
========= ========================= ================= ==================

1.4 Strip loss
~~~~~~~~~~~~~~

``venstrip.lines.strips`` computes the loss of the floating strips from the
field solution of Section 5, with nothing fitted to a measurement. Each
strip runs across the whole cell, SL long along the line and t thick, and
its conductivity and thickness are the ITF's (Metal5 0.49 um at
88 mohm/sq, TopMetal1 2.0 um at 18 mohm/sq, so skin depths of 0.68 and
0.62 um at 24 GHz).

- The magnetic field at the strips is that of the quasi-TEM air solution of
  the plain cross-section. H is E rotated by 90 degrees and divided by the
  free-space impedance, which for 1 A on the line is E per volt times
  eps0 / C_air; the dielectrics do not change it. |H|^2 along the strip and
  normal to it is integrated over the strip's extent and averaged over five
  heights across its thickness.
- The field along the strip drives currents that circle in the SL by t
  cross-section. Inside a long bar in a uniform axial field H obeys
  laplace(H) = j omega mu0 sigma H with H equal to the outside field on the
  surface, and the solution is summed as a double sine series. It tends to
  sigma omega^2 mu0^2 H^2 J / 8 per metre of strip at low frequency (J the
  torsion constant of the section) and to R_s H^2 / 2 over the perimeter
  when the bar is many skin depths thick.
- The field normal to the strip plane drives currents along the strip, one
  way on each side of its middle. The SL by t section is divided into
  filaments (three per skin depth, 16 to 24 per side), each coupled to the
  others of its own strip and of the neighbouring strips, one pitch apart,
  by the two-dimensional partial inductance, and the strip carries no net
  current. The loss tends to sigma omega^2 mu0^2 H^2 t SL^3 / 24 per metre
  at low frequency, so per unit length of line it grows as SL^2 at fixed
  coverage. A row of strips keeps the mean normal flux through its plane,
  so a strip that is several skin depths across crowds the flux at its
  edges.
- The charging current runs along each strip between the part under the
  signal and the parts under the grounds. The cross-section is solved a
  second time with the strip layer as one floating sheet across the cell,
  and the charge that lands on the sheet at each position, times the strip
  pitch, is the charge that one strip collects. The current at x is
  j omega V times that charge summed up to x, and it flows through the
  strip's own resistance 1 / (sigma SL t) per metre.

Both losses enter the series branch as an impedance per unit length. The
eddy currents give a resistance and a small negative reactance (the flux
they push out). The charging loss is a shunt loss in nature, and it is
carried as the series resistance that gives the same loss on a matched
line, |Z0|^2 times its conductance. The Foster fit of Section 1.6 is then
made to the sum of Z_int and the strip impedance, with its L0 allowed to go
below zero, which the eddy reactance and the f^2 rise of the charging loss
need; the ladder's series inductance stays positive.

The strip loss at 24 GHz, tt and 27 degC is given in the table below, in
ohm/m beside the TopMetal2 conductor resistance, with the change of L and
the model's Q without and with it. The figures were printed by
``python -m venstrip.lines.summary`` on this tree (2026-12-25).

============== ========= ========== ====== ====== ========== ====== ======= ====
Cross-section  Strips    SL/SS (um) R TM2  R eddy R charging dL (%) Q       Q
                                                                    without with
============== ========= ========== ====== ====== ========== ====== ======= ====
swcpw_w90      Metal5    1/3        2168   40     6          -0.0   15.9    15.7
swcpw_w180     Metal5    1/3        2334   50     33         -0.0   14.1    14.0
swcpw_w45      Metal5    1/3        5025   23     1          -0.0   10.4    10.4
swcpw_tm1_w180 TopMetal1 1.64/3.36  2334   911    10         -0.7   18.2    15.6
swcpw_tm1_w170 TopMetal1 1.64/5     1142   400    10         -0.5   21.6    18.8
swcpw_tm1_s110 TopMetal1 1.64/1.64  970    855    4          -1.0   25.7    18.6
swcpw_tm1_s77  TopMetal1 1.64/1.64  1244   932    2          -1.1   23.4    17.0
============== ========= ========== ====== ====== ========== ====== ======= ====

The Metal5 strips, thinner than a skin depth and 1 um long, add 0.5 to 4 %
to the conductor resistance, and their Q falls by about 1 %. The TopMetal1
strips are 3.2 skin depths thick and 1.64 um long, 2.8 um under the signal,
where the integral of |H|^2 across the cell is 1.26 times that at Metal5. For swcpw_tm1_w180 the axial part is
294 ohm/m and the normal part 618 ohm/m, against 950 ohm/m for the normal
part at the low-frequency limit, so the strips already push part of the
flux out. Their eddy loss is 39 % of the conductor resistance, and it takes
away most of what their capacitance gives. The LNA's two cross-sections
have their strips at the densest legal pitch of 3.28 um, and the eddy loss
reaches 88 % of the conductor resistance for swcpw_tm1_s110 and 75 % for
swcpw_tm1_s77, which takes their Q from 25.7 to 18.6 and from 23.4 to 17.0.

The charging part rests on the floating sheet, which couples to the signal
more than the drawn strips do. The sheet floats at 0.106 V for 1 V on the
signal of 20/55/25 um over Metal5 and at 0.162 V over TopMetal1. Signoff's
extraction puts each strip of swcpw_w180_l250 at 0.060 V (0.30 fF to the
signal, 0.70 fF to the grounds and 4.01 fF to the substrate) and each strip
of swcpw_tm1_w180_l250 at 0.127 V (1.13, 2.66 and 5.11 fF), read from the
strip nodes of the extracted netlists. The charging loss is therefore an
upper bound, and it is under 1.5 % of the conductor resistance.

1.5 Conductance
~~~~~~~~~~~~~~~

Magic's capacitance to the substrate is the oxide part. In the model it is
placed in series with the silicon branch of the Quasi-TEM Model for
Coplanar Waveguide on Silicon (section "Capacitance and Conductance"),
Cs = eps_si F and Gs = sigma F, where F is the half-space factor of the
same conformal mapping, eps_si = 11.9 and sigma = 2 S/m (the process
specification's nominal 50 ohm cm). The path runs from the signal through
its oxide capacitance, the silicon branch and the grounds' oxide capacitance
to ground. The process specification gives no loss tangent for the oxide,
so 1e-3 is assumed. Each oxide capacitance C carries its loss as a resistor
in series, R = tan delta / (omega0 C) with omega0 at 24 GHz, so no line
conducts at DC. A resistor in parallel gives the same loss at 24 GHz but
puts about 19 uS per mm of line from the signal to ground at DC, which on
the LNA's base net would take a large part of Q1's bias current.

1.6 Ladder
~~~~~~~~~~

``venstrip.lines.ladder`` writes one ngspice subcircuit per line with ports
(a, b, ground), in pi sections of at most 1/40 of the guided wavelength at
40 GHz, taking the low-frequency capacitance for the wavelength. Each
section holds the external inductance and a Foster network (R0 and L0 in
series with four parallel R-L branches) fitted to Z_int from 10 MHz to
60 GHz, with the strip impedance added for a slow-wave line (Section 1.4).
The branch corners are log-spaced, and the ends of their span are picked
from a grid. The fit error, the largest deviation of the network from its
target over the band, is written in the subcircuit's first line and
printed by every line bench. It lay between 0.03 and 0.91 % in the
sign-off run of Section 2.

The silicon nodes of the substrate branch lie between two oxide
capacitors, so each is tied to the ground port through 1 Tohm, which gives
ngspice an operating point and lies far above the impedance of those
capacitors at 10 MHz. Neither a nor b has a DC path to the ground port.

The ground port must never be named gnd or 0. ngspice takes a node of
either name as the global ground inside every subcircuit, whatever the
instance connects to it, so an inductance in the ladder's ground return
would be shorted out and leave S21 unchanged.

------------------
2 Line figures
------------------

The figures below were printed by the line benches in
``signoff run signoff/rflib.toml`` on this tree, after
``make layouts schematics check-strips characterise check-study``, with the
strip loss of Section 1.4 (signoff 1.6c, 2026-12-25), at 24 GHz and the tt
corner. Q is given at all three corners. Each line bench simulates the
ladder's S-parameters and takes Z0 and the propagation constant from its
ABCD matrix. The Q of swcpw_tm1_s110 and swcpw_tm1_s77 rests on the
closed-form conductor loss of Section 1.3, which is low for their narrow
grounds, so their Q in both tables is high.

=================== ======= ======= ====== ========= ===== ===== ===== =====
Cell                Z0      eps_eff vp/c   alpha     Q     Q     Q     Rows
                    (ohm)                  (dB/mm)   tt    slow  fast  Z0
=================== ======= ======= ====== ========= ===== ===== ===== =====
swcpw_w90_l250      75.8    3.81    0.512  0.276     15.5  13.6  17.9  met
swcpw_w180_l250     99.5    4.39    0.477  0.333     13.7  12.6  15.2  met
swcpw_w45_l250      65.8    3.38    0.544  0.390     10.3  8.3   13.7  met
cpw_w90_l250        52.6    2.89    0.588  0.273     13.6  11.5  16.8  met
cpw_w180_l250       115.3   3.27    0.553  0.292     13.5  12.4  14.9  met
cpw_w170_l250       98.0    3.28    0.553  0.282     14.0  13.0  15.3  met
swcpw_tm1_w180_l250 71.3    8.45    0.344  0.413     15.4  14.0  17.2  met
swcpw_tm1_w170_l250 39.6    9.09    0.332  0.358     18.4  16.7  20.5  met
cpw_w130_l250       70.4    3.09    0.569  0.257     14.9  13.4  16.9  met
cpw_w204_l250       39.2    3.19    0.560  0.267     14.6  13.0  17.0  met
swcpw_tm1_s110_l250 38.3    9.22    0.329  0.362     18.3  16.6  20.2  met
swcpw_tm1_s77_l250  41.9    7.98    0.354  0.368     16.8  15.0  18.9  met
=================== ======= ======= ====== ========= ===== ===== ===== =====

Each slow-wave bench also simulates its ladder without the strip loss. Q
without and with it, from the same run, is given in the next table for
every slow-wave cell at its 250 um length.

=================== ========= ======= ===== ======= ===== ======= =====
Cell                Strips    tt            slow          fast
                              without with  without with  without with
=================== ========= ======= ===== ======= ===== ======= =====
swcpw_w90_l250      Metal5    15.6    15.5  13.7    13.6  18.2    17.9
swcpw_w180_l250     Metal5    13.9    13.7  12.7    12.6  15.3    15.2
swcpw_w45_l250      Metal5    10.4    10.3  8.4     8.3   13.8    13.7
swcpw_tm1_w180_l250 TopMetal1 17.9    15.4  16.0    14.0  20.3    17.2
swcpw_tm1_w170_l250 TopMetal1 21.1    18.4  18.9    16.7  23.9    20.5
swcpw_tm1_s110_l250 TopMetal1 25.2    18.3  22.0    16.6  29.0    20.2
swcpw_tm1_s77_l250  TopMetal1 22.9    16.8  19.7    15.0  26.9    18.9
=================== ========= ======= ===== ======= ===== ======= =====

The 500 um cells agree with their 250 um twins to within 0.6 % in Z0. An
own row holds each cell's Z0 within 3 % of its target at every corner. The
target is the model's Z0 of the cross-section at tt and 27 degC from the
committed table, and the corners move Z0 by less than 1.5 %. For
swcpw_tm1_s110 and swcpw_tm1_s77 the target is the Z0 of the Table I
study's pick, 38.2 and 41.8 ohm, which is the same figure because the study
takes its C from the same raised-halo extraction.

None of the Metal5 slow-wave cells reaches the 40 ohm of its row in Table I
of the High-Q Slow-Wave Coplanar Waveguides paper. In SG13G2 the bottom of
TopMetal2 lies 10.8 um above the silicon, and the Metal5 strips lie 4.7 to
5.2 um above it and 5.65 um below TopMetal2 (SG13G2 Process Specification,
Section 2.16), so the strips sit halfway between the signal and the
substrate. Over TopMetal1 strips, 2.8 um under the signal, the 70/25/25 um
cross-section of swcpw_tm1_w170 reaches 39.6 ohm with an effective
permittivity of 9.1, and the LNA's swcpw_tm1_s110 and swcpw_tm1_s77 reach
38.3 and 41.9 ohm with 9.2 and 8.0.

-----------------
3 Q comparison
-----------------

Three q benches compare a slow-wave cross-section with the plain CPW of the
library that the line model sizes to its Z0, each with both lines 250 um
long: swcpw_w180 (Metal5 strips) with cpw_w170, swcpw_tm1_w180 (the same
20/55/25 um over TopMetal1 strips) with cpw_w130, and swcpw_tm1_w170 (sized
toward 40 ohm over TopMetal1 strips) with cpw_w204. The bench q, which the
locked stretch row q_ratio reads, holds the pair of the highest ratio in
the model, and a test holds it there. The results of the sign-off run of
Section 2 are given below, with the strip loss in the slow-wave ladders.

============== ========= ========== ======= ======= ========== =======
Bench          Strips    Corner     Q slow  Q plain Z0 mis-    Ratio
                                                    match (%)
============== ========= ========== ======= ======= ========== =======
q_metal5_w180  Metal5    tt         13.75   14.33   0.46       0.960
q_metal5_w180  Metal5    slow_hot   12.60   13.22   0.50       0.953
q_metal5_w180  Metal5    fast_cold  15.16   15.65   0.43       0.969
q_tm1_w180     TopMetal1 tt         15.38   15.27   0.15       1.007
q_tm1_w180     TopMetal1 slow_hot   13.97   13.69   0.10       1.021
q_tm1_w180     TopMetal1 fast_cold  17.16   17.35   0.21       0.989
q              TopMetal1 tt         18.40   14.98   0.28       1.228
q              TopMetal1 slow_hot   16.73   13.24   0.46       1.263
q              TopMetal1 fast_cold  20.53   17.40   0.07       1.180
============== ========= ========== ======= ======= ========== =======

An own row holds each Z0 mismatch under 2 %. The locked stretch row q_ratio
asks for at least 1.5 and is not met: its best figure is 1.263, at
slow_hot. The row stands in ``signoff/pending`` as venstrip:stretch:q_ratio
with that figure and the three cross-sections tried, which are the attempts
below.

1. Metal5 strips under 20/55/25 um: 0.953 to 0.969. Each strip of
   swcpw_w180_l250 couples 0.30 fF to the signal and 0.70 fF to the grounds,
   but 4.01 fF to the substrate, so the strips hold the substrate's
   potential rather than the grounds', and the shield adds capacitance
   without taking the signal's field off the lossy silicon. Their own loss
   takes a further 1 % of Q.
2. TopMetal1 strips under the same 20/55/25 um: 0.989 to 1.021. Against
   cpw_w180, the same lines without strips, the strips raise the effective
   permittivity from 3.3 to 8.5 and, without their own loss, Q from 13.5 to
   17.9 at tt, but their eddy loss of 911 ohm/m takes it back to 15.4. The
   plain CPW of the same 71 ohm, 40/20/25 um, has a wider signal and about
   the same Q.
3. TopMetal1 strips under 70/25/25 um, toward 40 ohm: 1.180 to 1.263. A
   plain CPW reaches 40 ohm only with a gap of about 7 um beside a signal
   over 100 um wide, and its Q stays near 15. cpw_w204, 140/7/25 um, is
   204 um wide, against the slow-wave line's 170 um.

The strip spacings and the plain partners were chosen in a study run of
the line model at tt on Magic's extraction of candidate cells at 250 and
500 um, in a copy of this tree (2026-12-25, not committed). Of the spacings
1.64, 3.36, 5 and 8 um under 20/55/25 um, 3.36 um gave the highest Q
(15.2, 15.6, 15.5 and 15.0). Of the plain 40 ohm lines tried (120/6.5,
130/6.5, 140/7, 150/7.5 and 160/8 um with 25 um grounds), Q rose by about
0.2 per 10 um of signal width (14.6 to 15.4), and 140/7/25 um is the widest
whose Z0 lies within 2 % of the slow-wave line's. Of the plain 71 ohm lines
(20/12, 30/15 and 40/20 um with 25 um grounds), 40/20/25 um gave the
highest Q (13.9, 15.0 and 15.3), and 30/15/25 um missed the 2 % window.

The strips' eddy loss is what holds the ratio down. Without it, the same
benches would give 21.1 over 14.98 for the bench q at tt, 1.41. A thinner
strip layer close to the signal is the next thing to try; SG13G2 has none
between Metal5 and TopMetal1.

---------
4 Checks
---------

The checks of the model are tests in ``tests/``, each comparing one kind of
figure with a hand calculation or a second simulation. They are listed in
the table below, and all passed in the same run.

======================================= ==========================================
Figure                                  Compared with
======================================= ==========================================
skin depth, 24 GHz, 11 mohm/sq          0.590 um by hand (test_resistance)
DC resistance of a 250 um line          hand calculation (test_resistance)
L at 20/55/25 um                        K(k) by the arithmetic-geometric mean,
                                        and L = mu0/4 at k = 1/sqrt(2)
                                        (test_conformal)
floating-node elimination               series formula by hand, two and three
                                        terminals (test_line_bench)
capacitance at S                        ngspice AC run on the same netlist
                                        (test_line_bench, and every line bench)
ladder S-parameters, 1 to 40 GHz        analytic ABCD of the same RLGC line:
                                        each S-parameter within 0.01, Z0 and
                                        beta within 1 % (test_line_model)
Q from the ladder's S-parameters        beta / (2 alpha) of the analytic line
                                        within 1 % (test_line_model)
alpha, eps_eff, Z0 and vp/c printed     alpha = beta / (2 Q) times 20 / ln 10 by
by the bench                            hand within 0.1 %, eps_eff = c^2 L C and
                                        Z0 = sqrt(L / C) from the series and shunt
                                        branches within 1 % (test_line_model)
Foster fit error printed by the bench   the network summed by hand from the first
                                        section's element values (test_line_model)
DC resistance of every ladder           ngspice .op from each port, above 1 Tohm
                                        for all 24 cells with their strip loss,
                                        while the ladder with parallel oxide
                                        loss stays under 10 Mohm
                                        (test_line_model)
oxide loss in series                    the same ladder with parallel loss, every
                                        S-parameter at 24 GHz within 0.01, three
                                        cells (test_line_model)
field solution                          parallel plate and two dielectrics in
                                        series within 2 %, zero-thickness CPW in
                                        vacuum against 4 eps0 K(k)/K(k') within
                                        1.5 %, halved grid within 1 % (test_field)
L of every plain cross-section          field solution within 5 % (test_line_model)
H from the rotated E field              Ampere's law around the signal of
                                        20/55/25 um, 1 A within 2 % (test_strips)
eddy loss, field normal to a strip      sigma omega^2 mu0^2 H^2 t SL^3 / 24 by
                                        hand, 1 um Metal5 strip at 24 GHz and
                                        1e4 A/m, within 10 % (test_strips)
eddy loss, field along a strip          sigma omega^2 mu0^2 H^2 J / 8 with the
                                        torsion constant J by hand, the same
                                        strip, within 10 %, and R_s H^2 / 2 over
                                        the perimeter of a 20 by 10 um bar at
                                        100 GHz within 10 % (test_strips)
charging loss of a strip                I^2 R by hand for charges of +q and -q
                                        50 um apart, within 1e-12, and the same
                                        charges mirrored (test_strips)
strip loss against SL                   rises from SL = 1 to 2 to 4 um at a
                                        quarter coverage (test_strips)
Foster fit with a negative L0           a shorted secondary, -j w k plus k in
                                        parallel with R, fitted within 1 % with
                                        L0 within 5 % of -k (test_strips)
======================================= ==========================================

------------------
5 Field solution
------------------

``venstrip.lines.field`` solves Laplace's equation in the cross-section by
finite volumes on a graded rectangular grid with scipy.sparse. The grid
steps are finest at the conductor edges (1/48 of the smallest conductor
feature) and grow with the distance from them, and the box reaches twelve
times the conductors' span beyond them, where the normal field is zero.
Heights, thicknesses and permittivities are read from the kit's typical
ITF stack (``libs.tech/parasitics/itf/sg13g2_typ.itf``). The substrate node
is the plane under the lowest layer of the stack, the trench layer. The
solution gives the pair capacitances per unit length between signal,
grounds and substrate, the air capacitance with every dielectric and the
substrate removed (L = mu0 eps0 / C_air), and the potential on the grid.
One cross-section takes about 2 s.

The ITF fills the gaps up to the top of TopMetal2 with oxide. The second
fill leaves them empty from the bottom of TopMetal2 to its top, with the
passivation above as the ITF gives it. The drawn line is expected to lie
between the two.

The model's L is compared with the field solution in the table below. The
figures were printed by ``python -m venstrip.lines.summary`` on this tree
(2026-12-25), with L in nH/mm and the differences taken against the field
solution.

=========== ======= ======= ======= ======= ===========
Cross-      L       L       dL (%)  L       dL skrf (%)
section     model   field           skrf
=========== ======= ======= ======= ======= ===========
cpw_w90     0.2828  0.2755  +2.6    0.2008  -27.1
cpw_w180    0.6808  0.6536  +4.2    0.5858  -10.4
cpw_w170    0.5806  0.5610  +3.5    0.4981  -11.2
cpw_w130    0.4017  0.3901  +3.0    0.3427  -12.2
cpw_w204    0.2259  0.2202  +2.6    none    none
=========== ======= ======= ======= ======= ===========

A test holds the model's L within 5 % of the field solution for every plain
cross-section. At zero thickness the two agree within 0.9 % for 20/55/25 um
(test_field holds 1.5 %), so
the difference lies in the model's thickness term, which adds only the
parallel-plate capacitance of the facing sidewalls.

The signal capacitance per unit length (to ground and substrate together)
of Magic's raised-halo extraction is compared with the field solution for
both fills in the next table, from the same run. C is in fF/um, and dC is
Magic's deviation from the field solution.

=========== ======= ======= ======= ======= ======= ======= ======= =======
Cross-      C       C field dC (%)  C field dC (%)  S-VSS   S-VSS   S-VSS
section     Magic   top             bottom          Magic   top     bottom
=========== ======= ======= ======= ======= ======= ======= ======= =======
cpw_w90     0.1807  0.2027  -10.9   0.1788  +1.0    0.0484  0.0655  0.0433
cpw_w180    0.1241  0.1278  -2.9    0.1155  +7.5    0.0080  0.0028  0.0024
cpw_w170    0.1559  0.1610  -3.2    0.1488  +4.8    0.0097  0.0046  0.0038
cpw_w130    0.1875  0.1964  -4.5    0.1831  +2.4    0.0208  0.0211  0.0148
cpw_w204    0.5254  0.5468  -3.9    0.5214  +0.8    0.0511  0.0726  0.0488
=========== ======= ======= ======= ======= ======= ======= ======= =======

With the gaps filled to the top, the field solution gives 3 to 12 % more
signal capacitance than Magic (dC of -2.9 to -10.9 %), most for the 7.5 um
gap, whose sidewalls face each other through oxide. With the gaps empty, it
gives 1 to 7 % less (dC of +0.8 to +7.5 %).
Magic puts more of the wide-gap lines' capacitance between signal and
ground and less to the substrate than the field solution does. The ladders
keep Magic's values. The LNA rows will also be held with every line's C
raised by 17 % (Venstrip architecture, Section 2), which covers the filled
case, and those rows come with the LNA.

---------------------------
6 Comparison with scikit-rf
---------------------------

The plain CPW cross-sections were compared with scikit-rf's CPW media
(quasi-static, lossless, no backside, with the conductor thickness of
3 um). scikit-rf has infinite grounds and takes the line as lying on a
half space, so it was given eps_r = 2 eps_eff - 1 with the model's own
effective permittivity, which gives both the same permittivity. The
figures below were printed by ``python -m venstrip.lines.summary`` on this
tree. L is in nH/mm, and the differences are (model - scikit-rf) /
scikit-rf.

=========== ======= =========== ====== ======= ======== ======= =======
Cross-      L       L model,    L      dL (%)  Z0       Z0      dZ0 (%)
section     model   wg = inf    skrf           model    skrf
=========== ======= =========== ====== ======= ======== ======= =======
cpw_w90     0.2828  0.2638      0.2008 +40.8   51.7     39.6    +30.7
cpw_w180    0.6808  0.6157      0.5858 +16.2   115.2    101.7   +13.3
cpw_w170    0.5806  0.5208      0.4981 +16.5   98.1     86.5    +13.5
cpw_w130    0.4017  0.3667      0.3427 +17.2   70.2     62.4    +12.5
=========== ======= =========== ====== ======= ======== ======= =======

scikit-rf gives no value for cpw_w204: its impedance is not a number for a
140 um signal, 3 um thick, in a 7 um gap, because Gupta's widening
(below) exceeds the gap. The comparison refuses the line with that reason
rather than print a figure, and a test holds the refusal.

Agreement on L within 5 % was expected, and none of the four meets it.
Each stays in the tests as a listed miss (venstrip:miss:skrf_l_cpw_w90,
skrf_l_cpw_w180, skrf_l_cpw_w170 and skrf_l_cpw_w130 in signoff/pending).
The field solution of Section 5 settles the side. The model lies 2.6 to
4.2 % above it, and scikit-rf 10 to 27 % below, so the misses lie in scikit-rf's CPW media and
not in the model. Two of its assumptions account for them. It has infinite
grounds, which alone lowers L by 7 to 11 % (the column with wg = inf). It
also widens the signal by Gupta's Delta = 1.25 t / pi (1 + ln(4 pi W / t)),
which is 7.2 um for the 35 um signal of cpw_w90 and nearly closes its
7.5 um gap. Gupta's correction is meant for conductors much thinner than
the gap, and t/S is 0.4 for cpw_w90. The Z0 differences follow from those
in L, since both sides take the same permittivity.

----------------
7 Not modelled
----------------

The model leaves out the eddy currents in the substrate, the extra
conductor loss of grounds narrower than twice the signal, the spread of the
substrate resistivity (37.5 to 62.5 ohm cm) and the change of L and C with
the line-width delta, which moves only R here. The strip loss of Section
1.4 takes the ITF's typical sheet resistance of the strip layer at every
corner and temperature, and it takes the strips' eddy currents as those of
a strip in a field that is uniform across it, which holds where the field
changes little over SL. Near the edges of the signal the field at TopMetal1
changes over a few um, about twice SL.
