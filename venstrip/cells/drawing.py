# ============================================================================
# drawing.py    rectangles, labels and ports of one cell
# ============================================================================

from dataclasses import dataclass, field

import gdstk


@dataclass
class Drawing:
    """A cell as painted rectangles, erased rectangles and port labels.

    Rectangles are (x0, y0, x1, y1) in nanometres and belong to a layer
    named as in the layout rules. Erasures are applied after all paint.
    """
    name: str
    paint: list = field(default_factory=list)
    erase: list = field(default_factory=list)
    labels: list = field(default_factory=list)     # (text, layer, rect, port index)
    contacts: list = field(default_factory=list)   # (Magic contact type, rect)
    polygons: list = field(default_factory=list)   # (layer, ((x, y), ...)), 45 degree edges

    def add(self, layer, x0, y0, x1, y1):
        self.paint.append((layer, (x0, y0, x1, y1)))

    def contact(self, magic_type, x0, y0, x1, y1):
        """A contact or via area, whose cuts Magic places on output."""
        self.contacts.append((magic_type, (x0, y0, x1, y1)))

    def polygon(self, layer, points):
        """Paint bounded by straight edges; Magic takes Manhattan and 45 degree ones."""
        self.polygons.append((layer, tuple(points)))

    def cut(self, layer, x0, y0, x1, y1):
        self.erase.append((layer, (x0, y0, x1, y1)))

    def label(self, text, layer, x0, y0, x1, y1, port):
        self.labels.append((text, layer, (x0, y0, x1, y1), port))

    def layers(self):
        return sorted({layer for layer, _ in self.paint + self.polygons})

    def region(self, layer, gds=(0, 0)):
        """The layer's paint less its erasures, as gdstk polygons in um on GDS layer gds."""
        def boxes(items):
            return [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))
                    for name, (x0, y0, x1, y1) in items if name == layer]
        shapes = [gdstk.Polygon([(x / 1000, y / 1000) for x, y in points])
                  for name, points in self.polygons if name == layer]
        return gdstk.boolean(boxes(self.paint) + shapes, boxes(self.erase), "not",
                             layer=gds[0], datatype=gds[1])
