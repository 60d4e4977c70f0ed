# Synthetic storage cells for tests/cases/guard_ring.sh, drawn into the folder given
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "met1.pin": (68, 16),
    "met4.label": (71, 5),
}

CUTS = ["licon", "mcon", "via", "via2", "via3"]


class Drawing:
    def __init__(self, name="sca_cell"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cut(self, layer, x, y):
        self.box(layer, x, y, x + 0.17, y + 0.17)

    def stack(self, x, y, bottom, top):
        # pads and cuts from conductor bottom up to conductor top at one spot
        conductors = ["li1", "met1", "met2", "met3", "met4"]
        for name in conductors[conductors.index(bottom):conductors.index(top) + 1]:
            self.box(name, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        for name in CUTS[conductors.index(bottom) + 1:conductors.index(top) + 1]:
            self.cut(name, x - 0.085, y - 0.085)

    def save(self, path):
        self.layout.write(path)


def ring(drawing, left, bottom, right, top, gap=None, overlap=None, contact=True, net="VSS"):
    # p-tap ring one micron wide, the top bar in two pieces when gap or overlap is set
    bars = [
        (left, bottom, right, bottom + 1),
        (left, bottom, left + 1, top),
        (right - 1, bottom, right, top),
    ]
    middle = (left + right) / 2
    if gap is not None:
        bars += [(left, top - 1, middle - gap / 2, top), (middle + gap / 2, top - 1, right, top)]
    elif overlap is not None:
        bars += [(left, top - 1, middle + overlap / 2, top), (middle - overlap / 2, top - 1, right, top)]
    else:
        bars.append((left, top - 1, right, top))
    for bar in bars:
        drawing.box("tap", *bar)
    drawing.box("psdm", left - 0.125, bottom - 0.125, right + 0.125, bottom + 1.125)
    drawing.box("psdm", left - 0.125, bottom - 0.125, left + 1.125, top + 0.125)
    drawing.box("psdm", right - 1.125, bottom - 0.125, right + 0.125, top + 0.125)
    drawing.box("psdm", left - 0.125, top - 1.125, right + 0.125, top + 0.125)

    # contact on the bottom bar, met1 strap out to the label
    x = middle
    if contact:
        drawing.cut("licon", x - 0.085, bottom + 0.415)
    drawing.box("li1", x - 0.5, bottom + 0.2, x + 0.5, bottom + 0.8)
    drawing.cut("mcon", x - 0.085, bottom + 0.415)
    drawing.box("met1", x - 0.5, bottom - 3, x + 0.5, bottom + 0.8)
    if net:
        drawing.label("met1.pin", net, x, bottom - 2.5)


def storage(drawing, x, y, name="TP", poly_end=None, diffusion_end=None):
    # top-switch drain, follower gate and MIM top plate of one node, origin at (x, y)
    drawing.box("diff", x + 4, y + 3, x + 10, y + 5)
    drawing.box("poly", x + 6, y + 2, x + 6.5, y + 6)
    drawing.cut("licon", x + 8, y + 3.9)

    drawing.box("diff", x + 14, y + 3, x + 20, y + 5)
    drawing.box("poly", x + 16, y + 2, x + 16.5, y + 8.4)
    drawing.box("poly", x + 15.8, y + 7.5, x + 16.7, y + 8.4)
    drawing.cut("licon", x + 16.1, y + 7.9)

    drawing.box("li1", x + 7.9, y + 3.8, x + 8.3, y + 8.2)
    drawing.box("li1", x + 7.9, y + 7.8, x + 22.5, y + 8.2)
    drawing.stack(x + 22.5, y + 8.5, "li1", "met4")

    # met4 to the via3 array on the top plate, bottom plate met3 larger than capm
    drawing.box("met4", x + 22, y + 8, x + 23, y + 20.5)
    drawing.box("met4", x + 10, y + 19.5, x + 23, y + 20.5)
    drawing.box("met3", x + 4, y + 13, x + 17, y + 26)
    drawing.box("capm", x + 5, y + 14, x + 16, y + 25)
    drawing.cut("via3", x + 10.2, y + 19.9)
    drawing.cut("via3", x + 10.6, y + 19.9)
    if name:
        drawing.label("met4.label", name, x + 11, y + 20)

    # Bottom plate out to a diffusion beyond the ring, so via3 on capm that also
    # touched met3 would drag that diffusion into the storage node.
    drawing.box("met3", x + 17, y + 13, x + 33.5, y + 14)
    drawing.stack(x + 33, y + 13.5, "li1", "met3")
    drawing.box("diff", x + 32, y + 12.5, x + 35, y + 14.5)
    drawing.cut("licon", x + 32.9, y + 13.4)

    # optional storage poly and diffusion stretched toward the right ring bar
    if poly_end is not None:
        drawing.box("poly", x + 16.5, y + 7.5, x + poly_end, y + 7.9)
    if diffusion_end is not None:
        drawing.box("diff", x + 25, y + 10, x + diffusion_end, y + 11)
        drawing.cut("licon", x + 25.2, y + 10.4)
        drawing.box("li1", x + 22, y + 10.2, x + 25.6, y + 10.8)
        drawing.box("li1", x + 22, y + 8, x + 23, y + 10.8)


def clean(**ring_options):
    drawing = Drawing()
    ring(drawing, 0, 0, 30, 30, **ring_options)
    storage(drawing, 0, 0)
    drawing.box("nwell", 36, 18, 44, 28)
    return drawing


def variants():
    yield "clean", clean()
    yield "gap", clean(gap=0.005)
    yield "cut", clean(gap=0.5)
    yield "touch", clean(overlap=0.0)
    yield "overlap", clean(overlap=0.5)
    yield "floating", clean(contact=False)
    yield "unlabelled", clean(net=None)
    yield "other_net", clean(net="VDD")

    drawing = Drawing()
    storage(drawing, 0, 0)
    yield "no_ring", drawing

    drawing = clean()
    drawing.box("nwell", 20, 20, 26, 26)
    yield "nwell", drawing

    drawing = clean()
    drawing.box("nwell", 3, 2, 11, 6)
    yield "drain_in_nwell", drawing

    # the hole ends at x = 29
    for end, case in [(29.0, "edge"), (29.005, "out")]:
        drawing = Drawing()
        ring(drawing, 0, 0, 30, 30)
        storage(drawing, 0, 0, poly_end=end)
        yield f"poly_{case}", drawing

        drawing = Drawing()
        ring(drawing, 0, 0, 30, 30)
        storage(drawing, 0, 0, diffusion_end=end)
        yield f"diffusion_{case}", drawing

    # two nodes, the second one beyond the ring, drawn in both orders
    for order in ["inner_first", "outer_first"]:
        drawing = Drawing()
        if order == "outer_first":
            storage(drawing, 50, 0, name="TP2")
        ring(drawing, 0, 0, 30, 30)
        storage(drawing, 0, 0)
        if order == "inner_first":
            storage(drawing, 50, 0, name="TP2")
        yield f"two_caps_{order}", drawing

    drawing = Drawing()
    for x in [0, 50]:
        ring(drawing, x, 0, x + 30, 30)
        storage(drawing, x, 0, name=f"TP{x}")
    yield "two_rings", drawing

    # neighbours whose rings share a leg, as slices of the bank do
    drawing = Drawing()
    for x in [0, 29]:
        ring(drawing, x, 0, x + 30, 30)
        storage(drawing, x, 0, name=f"TP{x}")
    yield "shared_leg", drawing

    drawing = clean()
    capm = drawing.layout.layer(*LAYERS["capm"])
    drawing.cell.shapes(capm).clear()
    yield "no_capm", drawing

    drawing = clean()
    drawing.layout.rename_cell(drawing.cell.cell_index(), "other_cell")
    yield "wrong_cell", drawing


if __name__ == "__main__":
    folder = sys.argv[1]
    for name, drawing in variants():
        drawing.save(os.path.join(folder, f"{name}.gds"))
