.. ===========================================================================
.. table1_study.rst    Table I sizing trend on SG13G2
.. ===========================================================================

=============================
Venstrip Table I sizing study
=============================

Table I of the High-Q Slow-Wave Coplanar Waveguides paper (Section III.A)
gives, for each total width W from 45 to 270 um, the slow-wave cross-section
of highest Q with Z0 near 40 ohm, 250 um long, in a 0.18 um CMOS process. This
study asks the same of the Venstrip line model on SG13G2 for two strip
columns: Metal5 strips 1 um long at 3 um spacing, the library's default, and
TopMetal1 strips at their smallest legal size, 1.64 um at 1.64 um (TM1.a,
TM1.b). The paper's Fig. 2 gives SL = SS = 3 um for its Table I. The code is
``venstrip.lines.study``, and ``venstrip.lines.study_report`` prints the
tables below and draws the plot.

--------
1 Method
--------

For each W and column the search varies the signal width Ws, the gap S and
the ground width Wg, with W = Ws + 2 S + 2 Wg. It takes the candidate of
highest Q at 24 GHz with Z0 within 2 ohm of 40 ohm, at tt and 27 degC.
Every candidate goes through the steps below.

- It is drawn by the cell generators at 250 and 500 um, with every layout
  rule held. Slits are drawn in any conductor over 30 um (Slt.c), the gap
  is at least 5 um (TM2.bR) and the signal at least 2 um.
- Magic extracts both lengths with the raised side halo of the
  characterisation (the line model datasheet, Section 1.1), and their
  difference gives C per unit length.
- The line model gives Z0, Q, the effective permittivity and vp/c, with
  the strip loss of the line model datasheet, Section 1.4.

The search is bounded by a count of candidates, not by time. For each
ground width of a coarse grid (5, 10, 15, 25 and 35 um, where they fit), it
tries at most four gaps. The first is the smallest gap, the second twice
that, and the rest step by the secant on ln S toward 40 ohm, by regula falsi
once 40 ohm is bracketed, and at most four times wider per step. A gap
within 0.5 ohm of 40 ohm ends that ground width. Then two ground widths
halfway between the best one and its neighbours get the same search. So a
search has at most 28 candidates, and the study held 225 in all.

Each (W, column) search runs in its own folder, and the searches share the
workers, one thread each (OMP, OpenBLAS and MKL held to one thread, and
Magic single-threaded). ``make study`` ran all twelve searches on two
workers, pinned to two cores with ``taskset -c 0,1``, in 436 s of wall time
(2026-12-25); the longest search, W = 270 um on Metal5, took 126 s. The
W = 90 um width alone took 64 s in ``make check-study``. These times are a
benchmark of this machine, not a limit of any test.

The data are the generated files ``design/table1/w045.toml`` to
``w270.toml``, one per width. Each holds the pick of each column and every
candidate tried, with its C per unit length. CI re-runs W = 90 um with
``make check-study``, and signoff's rebuilt check holds the fresh file equal
to the committed one.

--------------------
2 Optimum per width
--------------------

The optimum of each width and column is given in the table below beside the
paper's Table I. Lengths are in um and Z0 in ohm, and the figures come from
the committed study files (``python -m venstrip.lines.study_report``,
2026-12-25).

=== ============= ============== ==== ==== ===== ================= ==== ==== =====
W   Paper         Metal5         Z0   Q    vp/c  TopMetal1         Z0   Q    vp/c
    Ws/S/Wg       Ws/S/Wg                        Ws/S/Wg
=== ============= ============== ==== ==== ===== ================= ==== ==== =====
45  10/7.5/10     none (49.7)                    25/5/5            40.7 10.1 0.456
90  28/21/10      65/5/7.5       41.6 14.1 0.540 55/10/7.5         40.6 14.4 0.399
135 18/38.5/20    103/6/10       40.1 15.8 0.524 77.5/18.75/10     41.8 17.0 0.354
180 20/55/25      147/6.5/10     39.9 16.9 0.518 110.5/22.25/12.5  38.2 18.6 0.329
225 22/76.5/25    191/7/10       40.0 17.6 0.514 105/40/20         38.1 20.7 0.284
270 24/98/25      225/10/12.5    41.7 18.2 0.495 147.5/46.25/15    40.8 21.6 0.292
=== ============= ============== ==== ==== ===== ================= ==== ==== =====

No Metal5 candidate of W = 45 um reaches 40 ohm. The lowest Z0 drawn is
49.7 ohm, at 25/5/5 um, which leaves no room for a wider signal or a
narrower gap. That width stands as the row venstrip:miss:table1_w45_metal5.
The pick favours the edges of the 38 to 42 ohm window where Q rises across
it, so the optima lie anywhere from 38.1 to 41.8 ohm.

-------------------
3 Q and vp against W
-------------------

Q and vp/c of each optimum against W are plotted below (``doc/table1_study.png``,
drawn by ``python -m venstrip.lines.study_report --plot`` from the committed
files).

.. image:: table1_study.png

Q rises with W in both columns, from 14.1 to 18.2 on Metal5 and from 10.1
to 21.6 on TopMetal1. Over TopMetal1 strips vp/c falls from 0.46 to 0.28,
against 0.54 to 0.50 over Metal5. So from W = 90 um the TopMetal1 line is
26 to 45 % shorter for the same phase, and its Q is higher at every width.

---------------------------
4 Features of the trend
---------------------------

The three features of the paper's trend are set against the study in the
table below.

================================ ============= =======================================
Feature of Table I               Study         Row
================================ ============= =======================================
interior optimum of Q in W       not           venstrip:miss:table1_q_optimum
(highest at W = 180 um)          reproduced
S growing with W                 reproduced    none
Wg saturating near 25 um         not           venstrip:miss:table1_wg_saturation
                                 reproduced
================================ ============= =======================================

- **Interior optimum of Q.** Q rises up to the widest W in both columns.
  The paper puts the fall beyond 180 um on the eddy-current and dielectric
  loss that grow with the width (Section III.B). The model holds the
  strips' eddy loss, but not the eddy currents in the substrate, nor any
  growth of the conductor loss with width beyond the Owyang and Wheeler
  form. So nothing in it makes a wider line worse at fixed Z0.
- **S growing with W.** In both columns the optimum gap widens with W, on
  Metal5 from 5 to 10 um and on TopMetal1 from 5 to 46 um, against 7.5 to
  98 um in the paper. The sense is reproduced and the size is not. The
  signal takes most of the width, 65 to 225 um on Metal5, where the paper's
  stays at 10 to 28 um. On SG13G2 the Metal5 strips couple mostly to the
  substrate (the line model datasheet, Section 3), so 40 ohm needs the
  capacitance of a wide signal across a narrow gap.
- **Wg saturating near 25 um.** The optimum ground stays at 7.5 to 12.5 um
  on Metal5 and at 5 to 20 um on TopMetal1, well under 25 um. The model's
  conductor loss is the closed form for infinite grounds, which leaves out
  the extra loss of grounds narrower than about twice the signal (the line
  model datasheet, Section 7). So a narrow ground costs the model nothing,
  and its width goes to the signal.

---------
5 Checks
---------

The tests of the study are in ``tests/test_study.py``. They cover:

- the pick of the highest Q with unequal values in both orders, with a
  higher Q just outside the window (42.01 ohm), and ties, where the Z0
  nearer 40 ohm and then the first evaluated wins;
- a window that no candidate meets, which fails with the lowest Z0 drawn,
  and a non-finite figure, which fails;
- the gap search on stand-in lines with Z0 known by hand: the gaps it
  tries, its four-times step and its stop at the widest gap;
- the count bound of a whole search;
- C per unit length by difference of two hand-written netlists, and a
  garbled, a missing or an equal pair, each of which fails;
- the study file read back, and the report's length per degree by hand;
- the features of Section 4 on the committed files: the gap growing with W
  passes, and the other three (every width at 40 ohm, an interior optimum
  of Q, Wg near 25 um) are listed misses, each with its row.

All passed, the listed misses failing as listed, in the run of this
release. The rebuilt check of the W = 90 um
file passed in the same ``make signoff``.

-----------------------------------
6 Cross-sections proposed for the LNA
-----------------------------------

The cross-sections proposed for the LNA's lines are given in the next
table at the three corners, from the committed study files
(``python -m venstrip.lines.study_report --propose``, 2026-12-25). Each is
modelled with its Magic C, its strip loss and the corner's TopMetal2 sheet
resistance. One degree is the length of 1 degree of phase at 24 GHz.

================== ================ ========= ======== ==== ==========
Use                Ws/S/Wg (um)     Corner    Z0 (ohm) Q    um per
                   TopMetal1 strips                          degree
================== ================ ========= ======== ==== ==========
series lines       110.5/22.25/12.5 tt        38.2     18.6 11.41
TL_in, TL_b,       (W = 180 um)     slow_hot  38.3     16.9 11.39
TL_out, TL_e                        fast_cold 38.2     20.6 11.43
stubs              77.5/18.75/10    tt        41.8     17.0 12.27
ST_in, ST_c        (W = 135 um)     slow_hot  41.9     15.2 12.25
                                    fast_cold 41.8     19.2 12.30
================== ================ ========= ======== ==== ==========

- **Series lines.** The W = 180 um TopMetal1 optimum. It has the highest Q
  of the widths up to 180 um, and at vp/c = 0.33 a quarter wave is 1.03 mm
  long. W = 225 and 270 um add 11 and 16 % to Q for 25 and 50 % more width,
  and their gaps of 40 um and more widen every tee.
- **Stubs.** The W = 135 um TopMetal1 optimum. A stub leaves a series line
  at a tee, and the narrower stub keeps the tee and the stub's bend
  compact, for 9 % less Q than the series lines. Its Z0 lies 3.6 ohm above
  theirs, which the match takes in its lengths.
- Metal5 strips are not proposed. From W = 90 um their line is 35 to 81 %
  longer per degree, and its Q is lower.

The corners move Q by -9 to -11 % (slow_hot) and +11 to +13 % (fast_cold),
and Z0 by under 0.3 %, because the model takes C and L as fixed and only R
moves with the corner.

Both cross-sections are drawn in the line library as swcpw_tm1_s110 and
swcpw_tm1_s77, at 250 and 500 um with slit signals, and their line benches
are given in the line model datasheet, Section 2.
