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
and the resistance from the TopMetal2 sheet resistance of the corner. A
two-dimensional field solution of the plain cross-sections on the kit's
stack is the second simulation of L and C. The code is in
``venstrip/lines``.

--------
1 Model
--------

The sources of the four quantities are listed in the table below.

=========== ================================================================
Quantity    Source
=========== ================================================================
C           Magic's extraction of the cell at 250 and 500 um, by difference
L           finite-ground conformal mapping with a sidewall thickness term
R(f)        TopMetal2 sheet resistance of the corner, DC and skin effect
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

=========== ========= ========= ========== ========== ========== ==========
Cross-      pex       pex       pex        full       full       full
section     direct    strips    S-sub      S-GND      S-sub      GND-sub
=========== ========= ========= ========== ========== ========== ==========
swcpw_w90   0.1253    0.0868    0.2006     0.0325     0.1733     0.1971
swcpw_w180  0.1059    0.0711    0.1663     0.0202     0.1524     0.3654
swcpw_w45   0.0860    0.0375    0.0665     0.0570     0.0665     0.1757
cpw_w90     0.1816    0         0.1331     0.0484     0.1323     0.2096
cpw_w180    0.1270    0         0.1270     0.0080     0.1161     0.2755
cpw_w170    0.1593    0         0.1593     0.0097     0.1462     0.2732
=========== ========= ========= ========== ========== ========== ==========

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
no longitudinal current, so a slow-wave line has the L of its plain CPW.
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
grounds, so it gives too little loss for grounds narrower than about twice
the signal (swcpw_w90 and swcpw_w45).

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

1.4 Conductance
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

1.5 Ladder
~~~~~~~~~~

``venstrip.lines.ladder`` writes one ngspice subcircuit per line with ports
(a, b, gnd), in pi sections of at most 1/40 of the guided wavelength at
40 GHz, taking the low-frequency capacitance for the wavelength. Each
section holds the external inductance and a Foster network (R0 and L0 in
series with four parallel R-L branches) fitted to Z_int from 10 MHz to
60 GHz with fixed log-spaced branch corners. The fit error, the largest
deviation of the network from Z_int over the band, is written in the
subcircuit's first line and printed by every line bench. It lay between
0.14 and 0.73 % in the sign-off run of section 2.

The silicon nodes of the substrate branch lie between two oxide
capacitors, so each is tied to gnd through 1 Tohm, which gives ngspice an
operating point and lies far above the impedance of those capacitors at
10 MHz. No port of a ladder has a DC path to gnd.

------------------
2 Line figures
------------------

The figures below were printed by the line benches in ``make signoff`` on
this tree, with the oxide loss in series (signoff 1.6c, 2026-12-25), at
24 GHz and the tt corner. Q is given at all three corners. They agree with
the run before the oxide loss was moved to the digits shown. Each line bench simulates the ladder's
S-parameters and takes Z0 and the propagation constant from its ABCD matrix.

================ ======= ======= ====== ========= ===== ===== ===== =====
Cell             Z0      eps_eff vp/c   alpha     Q     Q     Q     Rows
                 (ohm)                  (dB/mm)   tt    slow  fast  Z0
================ ======= ======= ====== ========= ===== ===== ===== =====
swcpw_w90_l250   75.8    3.81    0.512  0.273     15.6  13.7  18.2  met
swcpw_w180_l250  99.5    4.39    0.477  0.329     13.9  12.7  15.3  met
swcpw_w45_l250   65.8    3.38    0.544  0.388     10.4  8.4   13.8  met
cpw_w90_l250     52.6    2.89    0.588  0.273     13.6  11.5  16.8  met
cpw_w180_l250    115.3   3.27    0.553  0.292     13.5  12.4  14.9  met
cpw_w170_l250    98.0    3.28    0.553  0.282     14.0  13.0  15.3  met
================ ======= ======= ====== ========= ===== ===== ===== =====

The 500 um cells agree with their 250 um twins to within 0.6 % in Z0. An
own row holds each cell's Z0 within 3 % of its target at every corner. The
target is the model's Z0 of the cross-section at tt and 27 degC from the
committed table, and the corners move Z0 by less than 1.5 %.

None of the slow-wave cells reaches the 40 ohm of its row in Table I of the
High-Q Slow-Wave Coplanar Waveguides paper. In SG13G2 the bottom of
TopMetal2 lies 10.8 um above the silicon, and the Metal5 strips lie 4.7 to
5.2 um above it and 5.65 um below TopMetal2 (SG13G2 Process Specification,
Section 2.16), so the strips sit halfway between the signal and the
substrate.

-----------------
3 Q comparison
-----------------

The q bench compares the LNA's slow-wave cross-section, swcpw_w180 (the
W = 180 um row of Table I with 1 um strips at 3 um spacing on Metal5), with
cpw_w170, a plain CPW of 30/45/25 um sized by the model to the same Z0.
The results of the same run are given below.

=========== ========== ========== ============== =======
Corner      Q slow     Q plain    Z0 mismatch    Ratio
=========== ========== ========== ============== =======
tt          13.90      14.33      0.47 %         0.971
slow_hot    12.74      13.22      0.50 %         0.963
fast_cold   15.33      15.65      0.43 %         0.979
=========== ========== ========== ============== =======

An own row holds the Z0 mismatch under 2 %. The locked stretch row q_ratio
asks for at least 1.5 and is not met. In the extraction each Metal5 strip of
swcpw_w180_l250 couples 0.30 fF to the signal and 0.70 fF to the grounds,
but 3.89 fF to the substrate, so the strips hold the substrate's potential
rather than the grounds', and the shield adds capacitance without taking the
signal's field off the lossy silicon. Strips on TopMetal1, 2.8 um below
TopMetal2, are the next cross-section to try. They must be at least 1.64 um
long (TM1.a). The model does not yet hold the strips' own loss, so the
ratio above is higher than the drawn line would give. The row stands in
``signoff/pending`` as venstrip:stretch:q_ratio with its best figure.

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
                                        for all 12 cells, while the ladder with
                                        parallel oxide loss stays under 10 Mohm
                                        (test_line_model)
oxide loss in series                    the same ladder with parallel loss, every
                                        S-parameter at 24 GHz within 0.01, three
                                        cells (test_line_model)
field solution                          parallel plate and two dielectrics in
                                        series within 2 %, zero-thickness CPW in
                                        vacuum against 4 eps0 K(k)/K(k') within
                                        1.5 %, halved grid within 1 % (test_field)
L of every plain cross-section          field solution within 5 % (test_line_model)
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
Cross-      C       C field dC (%)  C field dC (%)  S-GND   S-GND   S-GND
section     Magic   top             bottom          Magic   top     bottom
=========== ======= ======= ======= ======= ======= ======= ======= =======
cpw_w90     0.1807  0.2027  -10.9   0.1788  +1.0    0.0484  0.0655  0.0433
cpw_w180    0.1241  0.1278  -2.9    0.1155  +7.5    0.0080  0.0028  0.0024
cpw_w170    0.1559  0.1610  -3.2    0.1488  +4.8    0.0097  0.0046  0.0038
=========== ======= ======= ======= ======= ======= ======= ======= =======

With the gaps filled to the top, the field solution gives 3 to 12 % more
signal capacitance than Magic, most for the 7.5 um gap, whose sidewalls
face each other through oxide. With the gaps empty, it gives 1 to 7 % less.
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
=========== ======= =========== ====== ======= ======== ======= =======

Agreement on L within 5 % was expected, and none of the three meets it.
Each stays in the tests as a listed miss (venstrip:miss:skrf_l_cpw_w90,
skrf_l_cpw_w180 and skrf_l_cpw_w170 in signoff/pending). The field solution
of section 5 settles the side. The model lies 2.6 to 4.2 % above it, and
scikit-rf 10 to 27 % below, so the misses lie in scikit-rf's CPW media and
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

The model leaves out the eddy currents in the shield strips and in the
substrate, the extra conductor loss of grounds narrower than twice the
signal, the spread of the substrate resistivity (37.5 to 62.5 ohm cm) and
the change of L and C with the line-width delta, which moves only R here.
