# ============================================================================
# study.py    Table I sizing study: highest Q at 40 ohm for each total width
# ============================================================================
"""python -m venstrip.lines.study [--width W ...] [--workers N] [--build DIR] [--out DIR]

For each total width W and strip column, searches the signal width Ws, gap S
and ground width Wg (W = Ws + 2 S + 2 Wg) for the highest Q at 24 GHz with
Z0 within 2 ohm of 40 ohm, at tt and 27 degC, 250 um long. Every candidate
is drawn by the cell generators at 250 and 500 um, extracted by Magic with
the raised side halo of the characterisation, and modelled with its strip
loss, so its C is Magic's. The search is bounded by a count of candidates:
for each ground width of a coarse grid, at most four gaps, found by the
secant on ln S toward 40 ohm, and then two ground widths between the best
one and its neighbours. Each (W, column) search runs in its own folder
in one worker, one thread each, and one file per width is written."""

import argparse
import math
import multiprocessing
import os
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from venstrip.cells import build
from venstrip.cells.rules import RuleError
from venstrip.lines import characterise, extracted, halo, itf, model, strips

GENERATOR = "venstrip.lines.study"
WIDTHS = (45, 90, 135, 180, 225, 270)
COLUMNS = {"metal5": ("Metal5", 1.0, 3.0), "topmetal1": ("TopMetal1", 1.64, 1.64)}
TARGET_OHM = 40.0
WINDOW_OHM = 2.0
FREQUENCY = 24e9
LENGTHS_UM = (250, 500)

# ----------------------------------------------------------------------------
# Search bounds
# ----------------------------------------------------------------------------
# Gaps and ground widths lie on a 0.25 um grid, so Ws lies on 0.5 um. The
# smallest gap is TM2.bR's 5 um beside a line over 5 um wide, and the
# smallest signal 2 um (TM2.a).

STEP_UM = 0.25
GAP_MIN_UM = 5.0
SIGNAL_MIN_UM = 2.0
GROUNDS_UM = (5.0, 10.0, 15.0, 25.0, 35.0)
GAPS_PER_GROUND = 4
REFINED_GROUNDS = 2
CLOSE_OHM = 0.5                # a gap this close to 40 ohm ends its ground's search
GROWTH = 4.0                   # the most that one unbracketed step widens the gap


class StudyError(RuntimeError):
    """A search that found no candidate, or a candidate that cannot be modelled."""


@dataclass(frozen=True)
class Candidate:
    width: float               # um
    column: str
    signal_width: float
    gap: float
    ground_width: float
    z0: float = math.nan       # ohm
    q: float = math.nan
    eps_eff: float = math.nan
    vp_ratio: float = math.nan
    capacitance: tuple = ()    # F/m: signal-ground, signal-substrate, ground-substrate
    refused: str = ""          # the rule that refused it, or empty

    @property
    def drawn(self):
        return not self.refused


# ----------------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------------

def in_window(candidate, target=TARGET_OHM, window=WINDOW_OHM):
    return candidate.drawn and abs(candidate.z0 - target) <= window


def pick(candidates, target=TARGET_OHM, window=WINDOW_OHM):
    """The candidate of highest Q with Z0 within WINDOW of TARGET.

    Of equal Q, the one nearer the target wins, and then the one evaluated
    first. With none in the window, a StudyError names the lowest Z0 drawn.
    """
    for candidate in candidates:
        if candidate.drawn and not (math.isfinite(candidate.z0) and math.isfinite(candidate.q)):
            raise StudyError(f"candidate {candidate} has no finite Z0 and Q")
    inside = [(index, c) for index, c in enumerate(candidates) if in_window(c, target, window)]
    if not inside:
        drawn = [c for c in candidates if c.drawn]
        if not drawn:
            raise StudyError("no candidate could be drawn")
        lowest = min(drawn, key=lambda c: c.z0)
        raise StudyError(f"no candidate within {window:g} ohm of {target:g} ohm; the lowest Z0 "
                         f"reached is {lowest.z0:.2f} ohm at {lowest.signal_width:g}/"
                         f"{lowest.gap:g}/{lowest.ground_width:g} um")
    _, best = min(inside, key=lambda item: (-item[1].q, abs(item[1].z0 - target), item[0]))
    return best


# ----------------------------------------------------------------------------
# One candidate
# ----------------------------------------------------------------------------

def params(candidate, length):
    layer, strip_length, strip_spacing = COLUMNS[candidate.column]
    slits = max(candidate.signal_width, candidate.ground_width) > 30
    return {"kind": "swcpw", "length": length, "signal_width": candidate.signal_width,
            "gap": candidate.gap, "ground_width": candidate.ground_width,
            "strip_length": strip_length, "strip_spacing": strip_spacing,
            "strip_layer": layer, "slits": slits}


def capacitance(folder, name):
    """Per unit length from the two lengths' raised-halo extractions, model.Capacitance."""
    short, long = (characterise.figures(folder / "halo" / f"{name}_l{length}.spice",
                                        f"{name}_l{length}") for length in LENGTHS_UM)
    per_um = characterise.per_length(short, long, LENGTHS_UM[1] - LENGTHS_UM[0])
    values = [per_um[part] * 1e-9 for part in ("signal_ground", "signal_substrate",
                                               "ground_substrate")]
    if not all(math.isfinite(v) and v >= 0 for v in values) or values[0] + values[1] <= 0:
        raise StudyError(f"{name}: the extractions give capacitances {values} F/m")
    return model.Capacitance(*values)


def evaluate(candidate, folder, name, stack):
    """CANDIDATE drawn, extracted and modelled in FOLDER, or refused by a rule."""
    entries = [{"name": f"{name}_l{length}", **params(candidate, length)}
               for length in LENGTHS_UM]
    try:
        drawings = build.drawings(entries)
    except build.DesignError as error:
        return Candidate(**{**candidate.__dict__, "refused": str(error).splitlines()[-1].strip()})
    side = characterise.halo_um(entries[0])
    for drawing in drawings:
        build.build_cell(drawing, folder)
        halo.extract(folder / "mag" / f"{drawing.name}.mag", drawing.name, side,
                     folder / "halo" / f"{drawing.name}.spice")

    layer, strip_length, strip_spacing = COLUMNS[candidate.column]
    um = 1e-6
    loss = strips.strip_loss(candidate.signal_width * um, candidate.gap * um,
                             candidate.ground_width * um,
                             strips.Shield(layer, strip_length * um, strip_spacing * um), stack)
    geometry = model.Geometry(candidate.signal_width * um, candidate.gap * um,
                              candidate.ground_width * um)
    per_metre = capacitance(folder, name)
    line = model.Line.at_corner(geometry, per_metre, "typ", 27.0, loss)
    figures = line.figures(FREQUENCY)
    return Candidate(candidate.width, candidate.column, candidate.signal_width, candidate.gap,
                     candidate.ground_width, figures["z0_ohm"], figures["q"],
                     figures["eps_eff"], figures["vp_ratio"],
                     (per_metre.signal_ground, per_metre.signal_substrate,
                      per_metre.ground_substrate))


# ----------------------------------------------------------------------------
# Search of one width and column
# ----------------------------------------------------------------------------

def on_grid(value):
    return round(value / STEP_UM) * STEP_UM


def shape(width, column, gap, ground):
    return Candidate(float(width), column, on_grid(width - 2 * gap - 2 * ground), gap, ground)


def largest_gap(width, ground):
    return math.floor((width - 2 * ground - SIGNAL_MIN_UM) / 2 / STEP_UM) * STEP_UM


def grounds(width):
    return [g for g in GROUNDS_UM if largest_gap(width, g) >= GAP_MIN_UM]


def gap_search(width, column, ground, run):
    """At most GAPS_PER_GROUND gaps toward 40 ohm at one ground width.

    RUN(candidate) returns the evaluated candidate. Z0 rises with the gap,
    so the search starts at the smallest gap, doubles it, and then steps by
    the secant on ln S, by regula falsi once 40 ohm is bracketed.
    """
    top = largest_gap(width, ground)
    tried, low, high = [], None, None
    gap = GAP_MIN_UM
    for _ in range(GAPS_PER_GROUND):
        candidate = run(shape(width, column, gap, ground))
        tried.append(candidate)
        if not candidate.drawn:
            break
        if abs(candidate.z0 - TARGET_OHM) <= CLOSE_OHM:
            break
        if candidate.z0 < TARGET_OHM:
            low = candidate
        else:
            high = candidate
        if low is None:
            break                            # the smallest gap is already above 40 ohm
        if high is not None:
            # regula falsi on ln S between the bracketing gaps
            first, second = low, high
        elif len(tried) >= 2 and tried[-1].gap != tried[-2].gap:
            first, second = tried[-2], tried[-1]    # secant on ln S, not yet bracketed
        else:
            first = second = None
        if first is None or second.z0 <= first.z0:
            following = min(top, on_grid(low.gap * 2))
        else:
            a, b = math.log(first.gap), math.log(second.gap)
            share = (TARGET_OHM - first.z0) / (second.z0 - first.z0)
            reach = math.exp(a + share * (b - a))
            following = min(top, on_grid(min(reach, GROWTH * low.gap)))
        if following in {c.gap for c in tried} or following > top:
            break
        gap = following
    return tried


def search(width, column, run):
    """Every candidate tried for one width and column, in order."""
    tried = []
    coarse = grounds(width)
    best_ground = {}
    for ground in coarse:
        found = gap_search(width, column, ground, run)
        tried += found
        inside = [c for c in found if in_window(c)]
        if inside:
            best_ground[ground] = max(c.q for c in inside)
    if best_ground:
        centre = max(best_ground, key=best_ground.get)
        index = coarse.index(centre)
        neighbours = [coarse[i] for i in (index - 1, index + 1) if 0 <= i < len(coarse)]
        for other in neighbours[:REFINED_GROUNDS]:
            middle = on_grid((centre + other) / 2)
            if middle not in coarse and largest_gap(width, middle) >= GAP_MIN_UM:
                tried += gap_search(width, column, middle, run)
    return tried


def search_task(task):
    """Worker: one width and column in its own folder. Returns (tried, seconds)."""
    width, column, root = task
    folder = Path(root) / f"w{width:03d}_{column}"
    shutil.rmtree(folder, ignore_errors=True)        # nothing of an earlier run is read
    folder.mkdir(parents=True)
    stack = itf.read()
    count = [0]

    def run(candidate):
        count[0] += 1
        return evaluate(candidate, folder, f"c{count[0]:02d}", stack)

    start = time.perf_counter()
    tried = search(width, column, run)
    return width, column, tried, time.perf_counter() - start


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}" if math.isfinite(value) else "nan"


def table(width, results):
    """TOML text of one width: the pick of each column and every candidate."""
    lines = ["# " + "=" * 76,
             f"# w{width:03d}.toml    Table I study at W = {width} um",
             "# " + "=" * 76,
             f"# Generated by python -m {GENERATOR}; do not edit. Lengths in um, Z0",
             f"# in ohm, figures at 24 GHz, tt and 27 degC, target {TARGET_OHM:g} ohm "
             f"within {WINDOW_OHM:g} ohm.",
             ""]
    for column, tried in results:
        layer, strip_length, strip_spacing = COLUMNS[column]
        lines += ["[[column]]", f'name          = "{column}"', f'strip_layer   = "{layer}"',
                  f"strip_length  = {strip_length:g}", f"strip_spacing = {strip_spacing:g}",
                  f"candidates    = {len(tried)}"]
        try:
            best = pick(tried)
            lines += ["found         = true", f"signal_width  = {best.signal_width:g}",
                      f"gap           = {best.gap:g}", f"ground_width  = {best.ground_width:g}",
                      f"z0_ohm        = {number(best.z0)}", f"q             = {number(best.q)}",
                      f"eps_eff       = {number(best.eps_eff)}",
                      f"vp_ratio      = {number(best.vp_ratio)}"]
        except StudyError as error:
            drawn = [c for c in tried if c.drawn]
            lowest = min((c.z0 for c in drawn), default=math.nan)
            lines += ["found         = false", f"lowest_z0_ohm = {number(lowest)}",
                      f'reason        = "{error}"']
        lines.append("")
    for column, tried in results:
        for c in tried:
            lines += ["[[candidate]]", f'column        = "{column}"',
                      f"signal_width  = {c.signal_width:g}", f"gap           = {c.gap:g}",
                      f"ground_width  = {c.ground_width:g}"]
            if c.drawn:
                lines += [f"z0_ohm        = {number(c.z0)}", f"q             = {number(c.q)}",
                          f"eps_eff       = {number(c.eps_eff)}"]
                lines += [f"{'c_' + part + '_ff_um':<13} = {number(value * 1e9)}"
                          for part, value in zip(("sg", "ss", "gs"), c.capacitance)]
            else:
                lines.append(f'refused       = "{c.refused}"')
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--width", type=int, action="append", choices=WIDTHS)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--build", type=Path, default=Path("build/study"))
    parser.add_argument("--out", type=Path, default=Path("build/study/table1"))
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    widths = args.width or list(WIDTHS)

    # one thread per run
    for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[variable] = "1"
    tasks = [(width, column, str(args.build)) for width in widths for column in COLUMNS]
    start = time.perf_counter()
    try:
        with multiprocessing.get_context("spawn").Pool(args.workers) as pool:
            done = pool.map(search_task, tasks, chunksize=1)
    except (StudyError, RuleError, RuntimeError, ValueError, FileNotFoundError,
            extracted.NetlistError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1
    elapsed = time.perf_counter() - start

    args.out.mkdir(parents=True, exist_ok=True)
    for width in widths:
        results = [(column, tried) for w, column, tried, _ in done if w == width]
        path = args.out / f"w{width:03d}.toml"
        path.write_text(table(width, results))
        print(f"wrote {path}")
    for width, column, tried, seconds in done:
        print(f"W = {width} um, {column}: {len(tried)} candidates in {seconds:.0f} s")
    print(f"study of {len(tasks)} searches on {args.workers} workers: {elapsed:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
