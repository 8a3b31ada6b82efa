# ============================================================================
# swcpw.py    slow-wave CPW over floating shield strips
# ============================================================================
"""The CPW of cpw.py over floating strips that run across the whole width.
SL is a strip's extent along the line and SS the space between strips."""

from venstrip.cells import cpw
from venstrip.cells.drawing import Drawing
from venstrip.cells.rules import RuleError, check_space, check_width, metal, nm

SWCPW_KEYS = cpw.CPW_KEYS | {"strip_length", "strip_spacing", "strip_layer"}
DEFAULT_STRIP_LAYER = "Metal5"


def strip_count(length, strip_length, strip_spacing):
    """Strips that fit a line, leaving at least SS/2 at each end (nm)."""
    return length // (strip_length + strip_spacing)


def strip_spans(length, strip_length, strip_spacing):
    """Along-line spans (x0, x1) of the strips, centred in the cell."""
    pitch = strip_length + strip_spacing
    count = strip_count(length, strip_length, strip_spacing)
    start = (length - (count * pitch - strip_spacing)) // 2 // 5 * 5
    return [(start + index * pitch, start + index * pitch + strip_length)
            for index in range(count)]


def shield(params):
    """Validated (layer, SL, SS) in nm."""
    for key in ("strip_length", "strip_spacing"):
        if key not in params:
            raise RuleError(f"missing parameter {key}")
    layer = params.get("strip_layer", DEFAULT_STRIP_LAYER)
    if not isinstance(layer, str):
        raise RuleError(f"strip_layer = {layer!r} must be a layer name")
    metal(layer)
    if layer == cpw.LINE_LAYER:
        raise RuleError("strips cannot be drawn on TopMetal2, the layer of the signal")
    strip_length = nm(params["strip_length"], "strip length SL")
    strip_spacing = nm(params["strip_spacing"], "strip spacing SS")
    check_width(layer, strip_length, "strip length SL")
    check_space(layer, strip_spacing, strip_length, strip_length, "strip spacing SS")
    return layer, strip_length, strip_spacing


def draw(name, params):
    section = cpw.cross_section(params, SWCPW_KEYS)
    layer, strip_length, strip_spacing = shield(params)
    if strip_count(section.length, strip_length, strip_spacing) < 1:
        raise RuleError(f"no strip fits: length of {section.length / 1000:g} um is under "
                        f"SL + SS = {(strip_length + strip_spacing) / 1000:g} um")

    drawing = Drawing(name)
    cpw.draw_lines(drawing, section)
    for x0, x1 in strip_spans(section.length, strip_length, strip_spacing):
        drawing.add(layer, x0, 0, x1, section.width)
    return drawing
