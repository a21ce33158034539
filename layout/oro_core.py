import argparse
import importlib
import os
import sys

import klayout.db as db

KIT_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
LEAVES = ["oro_pair", "oro_loop", "oro_trim"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_PURPOSE = 2


def load_kit():
    """Registers the kit's PCell library (SG13_dev) in this Python."""
    sys.path.insert(0, os.path.join(KIT_KLAYOUT, "python"))
    sys.path.insert(0, os.path.join(KIT_KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
    if db.Technology.has_technology("sg13g2"):
        tech = db.Technology.technology_by_name("sg13g2")
    else:
        tech = db.Technology.create_technology("sg13g2")
    tech.load(os.path.join(KIT_KLAYOUT, "tech", "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)


class Drawing:
    """One layout with the few drawing steps the leaves share. Units are um."""

    def __init__(self):
        self.ly = db.Layout()
        self.ly.technology_name = "sg13g2"
        self._vias = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.ly.layer(number, datatype if purpose is None else purpose)

    def pcell(self, name, **params):
        """A kit PCell variant. Give lengths as strings such as '2u'."""
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        return cell

    def place(self, parent, cell, x, y, rotation=0, mirror=False):
        """Places cell with its origin at (x, y); returns the placed bounding box."""
        trans = db.DTrans(rotation, mirror, x, y)
        parent.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans * cell.dbbox()

    def box(self, parent, layer, x1, y1, x2, y2):
        parent.shapes(self.layer(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, parent, layer, points, width):
        """Straight segments with square ends that reach half a width past each point."""
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        parent.shapes(self.layer(layer)).insert(path.polygon())

    def via(self, parent, x, y, bottom, top, columns=1, rows=1):
        """The kit's via stack from bottom to top metal, centred on (x, y)."""
        key = (bottom, top, columns, rows)
        if key not in self._vias:
            self._vias[key] = self.pcell("via_stack", b_layer=bottom, t_layer=top,
                                         vn_columns=columns, vn_rows=rows)
        return self.place(parent, self._vias[key], x, y)

    def pin(self, parent, layer, name, x1, y1, x2, y2):
        """A port: metal, its pin shape and a label on the pin purpose."""
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        parent.shapes(self.layer(layer)).insert(box)
        parent.shapes(self.layer(layer, PIN_PURPOSE)).insert(box)
        parent.shapes(self.layer(layer, PIN_PURPOSE)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))


def write_png(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT_KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--png", default="", help="folder for layout_CELL.png")
    parser.add_argument("cells", nargs="*", default=LEAVES)
    args = parser.parse_args()

    load_kit()
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(args.gds, exist_ok=True)
    for name in args.cells:
        drawing = Drawing()
        cell = importlib.import_module(name).draw(drawing)
        if cell.name != name:
            raise RuntimeError(f"{name}.draw made a top cell named {cell.name}")
        gds = os.path.join(args.gds, f"{name}.gds")
        drawing.ly.write(gds)
        print(f"{gds}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
        if args.png:
            write_png(gds, os.path.join(args.png, f"layout_{name}.png"))


if __name__ == "__main__":
    main()
