# ============================================================================
# ladder.py    ngspice RLGC ladder of one line
# ============================================================================

from venstrip.lines import model, resistance

FIT_BRANCHES = 4

# The ground port must not be called gnd or 0. ngspice takes either name as
# the global ground inside every subcircuit, which would short out any
# inductance placed in the ladder's ground return.
GROUND = "ground"

# The silicon nodes lie between oxide capacitors, so each is held at the
# ground port at DC through a resistor far above those capacitors'
# impedance at 10 MHz.
SILICON_REFERENCE = 1e12       # ohm


def value(number):
    return f"{number:.9g}"


def fit(line):
    """Foster fit of the line's internal impedance per unit length."""
    frequencies = resistance.fit_frequencies()
    return resistance.fit_foster(frequencies, line.internal(frequencies), FIT_BRANCHES,
                                 negative_inductance=line.strips is not None)


def oxide(name, node, other, farad):
    """An oxide capacitance with its loss as a resistor in series, so that no
    line conducts at DC."""
    if farad == 0:
        return []
    middle = f"o{name}"
    return [f"C{name} {node} {middle} {value(farad)}",
            f"R{name} {middle} {other} {value(model.oxide_resistance(farad))}"]


def subckt(name, line, length, foster=None, count=None):
    """Subcircuit NAME with ports (a b ground): LENGTH metres of LINE in pi sections.

    Returns (text, foster fit). Each section holds the series Foster network
    and the inductance, and each node its share of the shunt branch, half at
    the two ends and whole inside. COUNT sections, or as many as the line's
    wavelength at 40 GHz asks.
    """
    foster = foster or fit(line)
    if not foster.l0 + line.inductance > 0:
        raise ValueError(f"{name}: the series inductance {foster.l0 + line.inductance!r} H/m "
                         f"is not positive")
    count = count or line.sections(length)
    step = length / count
    silicon_c, silicon_g = line.silicon
    c = line.capacitance

    lines = [f"* {name}: {length * 1e6:.3f} um in {count} sections, Foster fit error "
             f"{foster.error * 100:.3f} %",
             f".subckt {name} a b {GROUND}"]

    # series branches
    for index in range(count):
        left = "a" if index == 0 else f"n{index}"
        right = "b" if index == count - 1 else f"n{index + 1}"
        node = left
        if foster.r0 > 0:
            lines.append(f"R{index}_0 {node} s{index}_0 {value(foster.r0 * step)}")
            node = f"s{index}_0"
        for branch, (r_k, l_k) in enumerate(foster.branches, 1):
            if r_k > 0 and l_k > 0:
                after = f"s{index}_{branch}"
                lines.append(f"R{index}_{branch} {node} {after} {value(r_k * step)}")
                lines.append(f"L{index}_{branch} {node} {after} {value(l_k * step)}")
                node = after
        lines.append(f"L{index}_0 {node} {right} {value((foster.l0 + line.inductance) * step)}")

    # shunt branches
    for index in range(count + 1):
        node = "a" if index == 0 else "b" if index == count else f"n{index}"
        share = step * (0.5 if index in (0, count) else 1.0)
        lines += oxide(f"g{index}", node, GROUND, c.signal_ground * share)
        if c.signal_substrate > 0 and c.ground_substrate > 0:
            top, bottom = f"u{index}", f"w{index}"
            lines += oxide(f"s{index}", node, top, c.signal_substrate * share)
            lines.append(f"Ci{index} {top} {bottom} {value(silicon_c * share)}")
            lines.append(f"Ri{index} {top} {bottom} {value(1 / (silicon_g * share))}")
            lines += oxide(f"b{index}", bottom, GROUND, c.ground_substrate * share)
            lines.append(f"Rd{index} {bottom} {GROUND} {value(SILICON_REFERENCE)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", foster
