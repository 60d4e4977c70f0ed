# bank_bias against sca_cell at the right edge, for bank_bias_alignment.sh
import sys
import klayout.db as db

NWELL, TAP, MET1, MET3 = (64, 20), (65, 44), (68, 20), (70, 20)


class Cell:
    def __init__(self, folder, name):
        self.layout = db.Layout()
        self.layout.read(f"{folder}/{name}.gds")
        self.top = self.layout.cell(name)
        if self.top is None:
            raise RuntimeError(f"{folder}/{name}.gds has no cell {name}")
        self.dbu = self.layout.dbu
        self.box = self.top.dbbox()
        # Magic's implants reach past the cell's edges, and the rails run edge to edge
        index = self.layout.find_layer(*MET1)
        self.right = 0 if index is None else db.Region(self.top.begin_shapes_rec(index)).bbox().right * self.dbu

    # y spans of the merged shapes of a layer that cross the vertical line at x
    def spans(self, layer, x):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        shapes = db.Region(self.top.begin_shapes_rec(index)).merged()
        line = db.Region(db.Box(round(x / self.dbu), -10**9, round(x / self.dbu) + 1, 10**9))
        return sorted((round(p.bbox().bottom * self.dbu, 3), round(p.bbox().top * self.dbu, 3))
                      for p in (shapes & line).each())

    def label(self, text):
        for index in self.layout.layer_indexes():
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text.string == text:
                    return shape.text.x * self.dbu, shape.text.y * self.dbu
        raise SystemExit(f"sca_cell has no label {text}")


# whether every span of one list overlaps a span of the other
def meet(spans, others):
    return all(any(a0 < b1 and b0 < a1 for b0, b1 in others) for a0, a1 in spans)


if len(sys.argv) < 2:
    sys.exit("usage: bank_bias_alignment.py FOLDER...")
failed = 0
for folder in sys.argv[1:]:
    try:
        bias = Cell(folder, "bank_bias")
        storage = Cell(folder, "sca_cell")
    except RuntimeError as error:
        print(f"bank_bias in {folder}: cannot read it: {str(error).splitlines()[0]}")
        failed = 1
        continue
    edge = bias.right - 0.01
    found = []

    if abs(bias.right - storage.right) > 1e-3:
        found.append(f"right edge at {bias.right}, not at sca_cell's pitch of {storage.right}")
    if abs(bias.box.top - storage.box.top) > 1e-3:
        found.append(f"top edge at {bias.box.top}, sca_cell's at {storage.box.top}")
    if bias.spans(NWELL, edge) != storage.spans(NWELL, 0.01):
        found.append(f"n-well {bias.spans(NWELL, edge)}, sca_cell's {storage.spans(NWELL, 0.01)}")

    # The tails' VSS track is the lowest of the channel, VBIAS carries its label, and its
    # shields are the tracks on either side of it.
    tracks = storage.spans(MET3, 0.35)
    _, y = storage.label("VBIAS")
    at = [k for k, span in enumerate(tracks) if span[0] < y < span[1]]
    wanted = [tracks[0]] + (tracks[at[0] - 1:at[0] + 2] if at and at[0] > 1 else [])
    if bias.spans(MET3, edge) != wanted:
        found.append(f"metal3 at the right edge {bias.spans(MET3, edge)}, "
                     f"sca_cell's VSS, VBIAS and shield tracks {wanted}")

    # The rails, and the right tap column with the left leg of sca_cell's guard ring: each
    # piece at the right edge meets one of sca_cell's at its left edge, and the other way.
    for name, layer in (("metal1", MET1), ("tap", TAP)):
        ours, theirs = bias.spans(layer, edge), storage.spans(layer, 0.01)
        if not ours or not meet(ours, theirs) or not meet(theirs, ours):
            found.append(f"{name} at the right edge {ours}, sca_cell's at its left edge {theirs}")

    for finding in found:
        print(f"bank_bias in {folder}: {finding}")
    failed |= bool(found)
print("bank_bias alignment: FAIL" if failed else "bank_bias alignment: PASS")
sys.exit(failed)
