# ============================================================================
# itf.py    layer stack read from the kit's ITF file
# ============================================================================

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

UM = 1e-6
ITF_FILE = Path("ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")

ENTRY = re.compile(r"\b(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}")
TECHNOLOGY = re.compile(r"\bTECHNOLOGY\s*=\s*\w+")
SETTING = re.compile(r"^(\w+)=(\S+)$")


class ItfError(ValueError):
    """An ITF file that cannot be read, or a layer that it does not hold."""


@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom: float              # m above the silicon surface
    top: float
    permittivity: float


@dataclass(frozen=True)
class Conductor:
    name: str
    bottom: float              # m above the silicon surface
    top: float
    sheet: float               # ohm/sq

    @property
    def thickness(self):
        return self.top - self.bottom

    @property
    def conductivity(self):
        return 1 / (self.sheet * self.thickness)


@dataclass(frozen=True)
class Stack:
    path: Path
    dielectrics: tuple         # bottom first
    conductors: dict

    def conductor(self, name):
        if name not in self.conductors:
            raise ItfError(f"{self.path}: no conductor {name!r}; the stack holds "
                           f"{', '.join(self.conductors)}")
        return self.conductors[name]


def default_path(environ=None):
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise ItfError("PDK_ROOT is not set, so the kit's ITF stack cannot be found")
    return Path(root) / ITF_FILE


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def settings(body, where):
    found = {}
    for item in body.split():
        match = SETTING.match(item)
        if not match:
            raise ItfError(f"{where}: setting {item!r} is not KEY=VALUE")
        found[match.group(1).upper()] = match.group(2)
    return found


def number(found, key, where):
    if key not in found:
        raise ItfError(f"{where}: {key} is missing")
    try:
        value = float(found[key])
    except ValueError:
        raise ItfError(f"{where}: {key}={found[key]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ItfError(f"{where}: {key}={found[key]} must be positive")
    return value


def read(path=None):
    """The stack of PATH (the kit's typical ITF by default), heights in m.

    The file lists its layers from the top down. Dielectrics stack on the
    silicon surface, and every conductor sits on the dielectric listed just
    below it and is embedded in those above.
    """
    path = Path(path) if path is not None else default_path()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ItfError(f"cannot read ITF file {path}: {error}") from None
    text = "\n".join(line.split("$")[0] for line in text.splitlines())

    # Whatever the entry patterns leave behind is unparsed.
    entries = [(*match.groups(), text.count("\n", 0, match.start()) + 1)
               for match in ENTRY.finditer(text)]
    rest = TECHNOLOGY.sub(" ", ENTRY.sub(lambda match: "\n" * match.group(0).count("\n"), text))
    for line_number, line in enumerate(rest.splitlines(), 1):
        if line.strip():
            raise ItfError(f"{path}:{line_number}: unparsed line {line.strip()!r}")
    layers = [entry for entry in entries if entry[0] != "VIA"]
    if not any(kind == "DIELECTRIC" for kind, *_ in layers):
        raise ItfError(f"{path}: no DIELECTRIC layer")

    # Heights from the bottom up
    dielectrics, conductors, height, pending = [], {}, 0.0, []
    for kind, name, body, line in reversed(layers):
        where = f"{path}:{line}: {kind} {name}"
        found = settings(body, where)
        thickness = number(found, "THICKNESS", where) * UM
        if kind == "DIELECTRIC":
            permittivity = number(found, "ER", where)
            if permittivity < 1:
                raise ItfError(f"{where}: ER={found['ER']} is below 1")
            dielectrics.append(Dielectric(name, height, height + thickness, permittivity))
            height += thickness
            for conductor in pending:
                conductors[conductor.name] = conductor
            pending = []
        else:
            if name in conductors or any(c.name == name for c in pending):
                raise ItfError(f"{where}: conductor listed twice")
            sheet = number(found, "RPSQ", where)
            pending.append(Conductor(name, height, height + thickness, sheet))
    if pending:
        raise ItfError(f"{path}: conductor {pending[0].name} has no dielectric above it")
    for conductor in conductors.values():
        if conductor.top > height + 1e-12:
            raise ItfError(f"{path}: conductor {conductor.name} reaches above the stack")
    return Stack(path, tuple(dielectrics), conductors)
