"""Rectangles and pins on the kit's layers, snapped to the manufacturing grid."""

import gdstk

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, cell, layer_map):
        self.cell = cell
        self.layer_map = layer_map

    def box(self, layer, x0, y0, x1, y1, purpose="drawing"):
        number, datatype = self.layer_map[(layer, purpose)]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def pin(self, layer, name, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1, "pin")
        number, texttype = self.layer_map[(layer, "label")]
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=number, texttype=texttype))
