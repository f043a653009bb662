"""Drawing on the kit's PCells: devices, rectangles, vias and pins."""
import hashlib
import os
import sys
from pathlib import Path

import gdstk

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"

# (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
METAL_NAME = {0: "GatPoly", 1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}


def _kit_db():
    for path in (KIT_PYTHON / "pycell4klayout-api/source/python", KIT_PYTHON):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import klayout.db
    # the kit's PCell code imports pya, which the standalone module provides as klayout.db
    sys.modules.setdefault("pya", klayout.db)
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    return klayout.db


class Devices:
    """The kit's PCells as gdstk cells, each drawn once for each set of parameters."""

    def __init__(self, library, folder):
        self.library = library
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = {}
        self.db = _kit_db()

    def __call__(self, kind, **params):
        key = kind + repr(sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        name = f"{kind}_{hashlib.sha1(key.encode()).hexdigest()[:8]}"

        layout = self.db.Layout()
        layout.dbu = 0.001
        device = layout.create_cell(kind, "SG13_dev", params)
        if device is None:
            raise ValueError(f"the kit has no PCell {kind}")
        top = layout.create_cell(name)
        top.insert(self.db.CellInstArray(device.cell_index(), self.db.Trans()))
        top.flatten(True)
        options = self.db.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        path = self.folder / f"{name}.gds"
        layout.write(str(path), options)

        cell = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name)
        if not cell.polygons:
            raise ValueError(f"PCell {kind} {params} drew nothing")
        self.library.add(cell)
        self.cells[key] = cell
        return cell

    def via(self, cell, x, y, bottom, top, columns=1, rows=1):
        """Via stack centred on (x, y), from metal level bottom (0 for poly) up to top."""
        stack = self(
            "via_stack", b_layer=METAL_NAME[bottom], t_layer=METAL_NAME[top],
            vn_columns=columns, vn_rows=rows,
        )
        (x0, y0), (x1, y1) = stack.bounding_box()
        cell.add(gdstk.Reference(stack, (x - (x0 + x1) / 2, y - (y0 + y1) / 2)))
        return stack


def place(cell, device, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection))


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def pin(cell, net, level, x0, y0, x1, y1):
    """A port: metal with its pin shape and the net's label at its centre."""
    rect(cell, METAL[level], x0, y0, x1, y1)
    rect(cell, PIN[level], x0, y0, x1, y1)
    layer, texttype = PIN[level]
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=texttype))


def write(cell, path):
    """The cell and everything under it, alone in a GDS."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
