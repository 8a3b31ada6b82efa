# ============================================================================
# ladder.py    ngspice RLGC ladder of one line
# ============================================================================

import numpy as np

from venstrip.lines import model, resistance

FIT_BRANCHES = 4


def value(number):
    return f"{number:.9g}"


def fit(line):
    """Foster fit of the line's internal impedance per unit length."""
    frequencies = resistance.fit_frequencies()
    return resistance.fit_foster(frequencies, line.internal(frequencies), FIT_BRANCHES)


def subckt(name, line, length, foster=None):
    """Subcircuit NAME with ports (a b gnd): LENGTH metres of LINE in pi sections.

    Returns (text, foster fit). Each section holds the series Foster network
    and the inductance, and each node its share of the shunt branch, half at
    the two ends and whole inside. Conductances are written as resistors.
    """
    foster = foster or fit(line)
    count = line.sections(length)
    step = length / count
    silicon_c, silicon_g = line.silicon
    c = line.capacitance
    loss = 2 * np.pi * model.LOSS_FREQUENCY * model.OXIDE_LOSS_TANGENT

    lines = [f"* {name}: {length * 1e6:.3f} um in {count} sections, Foster fit error "
             f"{foster.error * 100:.3f} %",
             f".subckt {name} a b gnd"]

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
        lines.append(f"Cg{index} {node} gnd {value(c.signal_ground * share)}")
        lines.append(f"Rg{index} {node} gnd {value(1 / (c.signal_ground * share * loss))}")
        if c.signal_substrate > 0 and c.ground_substrate > 0:
            top, bottom = f"u{index}", f"w{index}"
            lines.append(f"Cs{index} {node} {top} {value(c.signal_substrate * share)}")
            lines.append(f"Rs{index} {node} {top} {value(1 / (c.signal_substrate * share * loss))}")
            lines.append(f"Ci{index} {top} {bottom} {value(silicon_c * share)}")
            lines.append(f"Ri{index} {top} {bottom} {value(1 / (silicon_g * share))}")
            lines.append(f"Cb{index} {bottom} gnd {value(c.ground_substrate * share)}")
            lines.append(f"Rb{index} {bottom} gnd {value(1 / (c.ground_substrate * share * loss))}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", foster
