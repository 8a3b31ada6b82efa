# ============================================================================
# kit.py    GDS layer numbers from the kit's layer map
# ============================================================================

import os
from pathlib import Path


class KitError(LookupError):
    """An unknown kit or layer, or a layer map that cannot be read."""


def layer_map_path(kit):
    root = os.environ.get("PDK_ROOT", "")
    tech = Path(root) / kit / "libs.tech" / "klayout" / "tech"
    maps = sorted(tech.glob("*.map")) if root and tech.is_dir() else []
    if len(maps) != 1:
        raise KitError(f"no single KLayout layer map for kit '{kit}' under PDK_ROOT='{root}'")
    return maps[0]


def layer_map(kit):
    """{(name, purpose): (layer, datatype)} from a kit's stream map.

    Drawing shapes are under purpose NET and labels under NAME, keyed by
    the metal's name, as the SG13G2 map lists them.
    """
    table = {}
    path = layer_map_path(kit)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or line.lstrip().startswith("#"):
            continue
        if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            raise KitError(f"{path}:{number}: unreadable map line '{line.strip()}'")
        name, purposes, layer, datatype = fields[0], fields[1], int(fields[2]), int(fields[3])
        if name == "NAME":
            table.setdefault((purposes.split("/")[0], "NAME"), (layer, datatype))
        else:
            for purpose in purposes.split(","):
                table.setdefault((name, purpose), (layer, datatype))
    return table


def gds_layer(kit, name, purpose="NET"):
    table = layer_map(kit)
    if (name, purpose) not in table:
        raise KitError(f"layer '{name}' with purpose {purpose} is not in the map of kit '{kit}'")
    return table[(name, purpose)]
