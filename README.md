# Venstrip

Venstrip is a library of slow-wave coplanar transmission-line cells on IHP
SG13G2, and a 24 GHz common-emitter npn13G2 low-noise amplifier matched with
these lines alone. A slow-wave line is a TopMetal2 coplanar
waveguide over floating strips on Metal5 or TopMetal1, which raise the
capacitance per unit length while the inductance stays nearly the same, so
the line is shorter. In the sign-off run its Q at 24 GHz is 1.18 to 1.26
times that of a plain CPW of the same impedance over TopMetal1 strips at
40 ohm, and 0.95 to 0.97 times over Metal5 strips (Venstrip line model,
Section 3). Every cell is drawn by a Python generator that writes a Magic
Tcl script, and Magic writes its .mag, GDS and LEF.

The line cells, the line model, the pieces from which the LNA's lines are
assembled (GSG and DC pads, bends, tees and via transitions, each
characterised in two parts) and the LNA's device cells (the HBT pair, the
bias core with its power-down switch, the decoupling array and the kit's
MIM capacitors and rppd resistors at the LNA's sizes) are built and signed
off. The LNA's schematic, with the drawn pad, meets every binding row that
its op, op_off, sp, noise and p1db benches serve at every corner, supply and
temperature (Venstrip 24 GHz LNA). Each line is modelled by its R, L, G and C per unit length, with C
from Magic's extraction, whose part to the substrate is placed in series
with the silicon (Venstrip line model, Section 1.5), and simulated as an
ngspice ladder at every corner.
A two-dimensional field solution of each cross-section on the kit's ITF
stack, written with scipy.sparse, is the second simulation of L and C, and
its fields give the eddy-current and charging loss of the shield strips.
The LNA is laid out whole by a KLayout generator from the same design
file, clean in the kit's DRC, in LVS against its schematic and in
signoff's extraction. Its rows are not yet judged after extraction, because
the extraction's line capacitance is not yet placed at the line map's
nodes, and `signoff/pending` lists each open item. `signoff/lna24.toml`
therefore ends SIGNOFF OPEN.

## Set-up

Two commands, run from a clone:

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages in `build/venv`, builds every layout, LEF and schematic netlist from `design/rflib.toml`, draws the device cells of `design/lna24.toml` through KLayout, draws the LNA's layout (`make lna-layout`) and schematic from the same file, exports the xschem netlists, runs the strip count, the rule measurements, the line characterisation and one width of the Table I study, and runs `signoff run` on every configuration |
| `make test` | the same set-up with the device cells, the LNA's layout and signoff's extraction of the device cells, then pytest, then the same sign-off |

The machine must have Magic, Netgen, KLayout, xschem, ngspice, GNU make and
patch on the PATH, Python 3.11 as `python3`, and `PDK_ROOT` pointing at the folder
that holds `ihp-sg13g2`. The Python packages (numpy, scipy, scikit-rf, gdstk,
klayout and pytest) are all installed from PyPI by the commands above.

The project also needs `signoff`, the sign-off command installed on the
machine. It judges what the project built and builds nothing itself. Only a run whose
last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

## Specification

The corners and rows of the specification are locked. The project keeps
equal copies of `signoff/rflib.limits.toml` and `signoff/lna24.limits.toml`,
refreshed from the shared lock with

    rsync -rl --exclude pending ../shared/lock/ .

`signoff/pending` was copied from the lock once and is edited in the project
only, to drop rows as they are met.

## Table I study

`make study` runs the whole Table I sizing study (six widths, two strip
columns) on `STUDY_WORKERS` workers (2 by default), one thread each, into
`build/study/table1`; its files are copied to `design/table1` when the study
changes. `make check-study` runs the W = 90 um width alone, as CI does.
`python -m venstrip.lines.study_report --plot doc/table1_study.png` prints the
study's tables and draws its plot; it needs matplotlib, which
`build/venv/bin/pip install -e ".[plot]"` adds.

## LNA report

`python -m venstrip.lna.report` runs the sp and noise benches on the
schematic at the three locked corners, prints their figures and draws
`doc/lna24_response.png` (matplotlib, as for the study's plot).
`python -m venstrip.lna.report --crossings` runs the op and sp benches at
slow devices with fast passives and the reverse, at both supplies and both
temperature extremes, and `--mismatch` runs the sp bench on the kit's
mismatch samples 1 to 20 at each locked corner and prints the highest S11
and the lowest S21, which a test holds to the S11 limit. The input
compression bench runs under signoff alone
(`signoff sim signoff/lna24.toml p1db --schematic`), about two and a half
minutes a corner on one core. `python -m venstrip.lna.layout_plot` draws
`doc/lna24_layout.png` from `build/gds/lna24.gds`.

## Repository

The folders are listed below.

| folder | content |
|---|---|
| `venstrip/cells/` | layout generators, the Magic and KLayout runs, and the device cells' benches |
| `venstrip/lines/` | line model, characterisation of lines and pieces, ladder, field solution, the pad's and the via stack's figures, and line and piece benches |
| `venstrip/rules/` | the strip count, and the LU.b and wide-line spacing measurements |
| `venstrip/lna/` | the LNA's design file reader, schematic and layout generators, line piece ladders, benches (the P1dB bench in `p1db.py`) and report |
| `venstrip/rf/` | Rollett K (through scikit-rf), the mu factor and the input compression search |
| `venstrip/annotate.py` | the split of line nets at the LNA's line map |
| `xschem/` | xschem schematics and symbols of the device cells, the LNA and its line pieces |
| `benches/` | ngspice decks of the device cells' benches, and the bias probes of the plan's review |
| `design/` | cell sizes (`rflib.toml`, `lna24.toml`), the generated capacitance tables of lines and pieces (`line_capacitance.toml`, `piece_capacitance.toml`), the generated parasitics of the kit devices (`device_parasitics.toml`) and the generated Table I study (`table1/`) |
| `signoff/` | sign-off configuration, locked limits and pending list |
| `tests/` | pytest, hand-written inputs in `cases/`, fault patches in `faults/` |
| `doc/` | datasheets of the line cells, the line model, the device cells (`cells.rst`), the LNA (`lna24.rst`) and the Table I study with their plots, and the design review table |
