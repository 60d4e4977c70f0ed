# VBIAS must run between two VSS tracks. A shield that floats has no device, so lvs
# passes it; this finds the metal3 tracks next to VBIAS and asks for VSS on both.
#   vbias_shields.py GDS CELL
import sys

import klayout.db as db

LAYERS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
CUTS = [((67, 44), "li1", "met1"), ((68, 44), "met1", "met2"), ((69, 44), "met2", "met3"),
        ((70, 44), "met3", "met4"), ((71, 44), "met4", "met5")]


def top_label(layout, cell, text):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in (5, 16):
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == text:
                for name, pair in LAYERS.items():
                    if pair[0] == info.layer:
                        return name, db.Point(shape.text.x, shape.text.y)
    return None


def check(path, name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        return [f"{path} has no cell {name}"]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {key: l2n.make_layer(layout.layer(*pair), key) for key, pair in LAYERS.items()}
    for key in LAYERS:
        l2n.connect(layers[key])
    for pair, lower, upper in CUTS:
        cut = l2n.make_layer(layout.layer(*pair), f"cut{pair[0]}")
        l2n.connect(cut, layers[lower])
        l2n.connect(cut, layers[upper])
    l2n.extract_netlist()

    found = {}
    for text in ("VSS", "VBIAS"):
        spot = top_label(layout, cell, text)
        if spot is None:
            return [f"{name} has no {text} label"]
        found[text] = l2n.probe_net(layers[spot[0]], spot[1])
    vss, vbias = found["VSS"], found["VBIAS"]

    # the metal3 of VBIAS, and the tracks just below and above each piece of it
    findings = []
    metal3 = db.Region(layout.begin_shapes(cell, layout.layer(*LAYERS["met3"]))).merged()
    wires = l2n.shapes_of_net(vbias, layers["met3"], True).merged()
    dbu = layout.dbu
    for wire in wires.each():
        box = wire.bbox()
        if box.width() < 10 / dbu:
            continue
        for side, dy in (("below", -1), ("above", 1)):
            # a probe 0.75 um (one track pitch) off the middle of the wire
            y = box.center().y + dy * int(0.75 / dbu)
            x = box.center().x
            if (metal3 & db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
                findings.append(f"no track {side} VBIAS at ({x * dbu:.2f}, {y * dbu:.2f})")
                continue
            shield = l2n.probe_net(layers["met3"], db.Point(x, y))
            if shield is None or shield.cluster_id != vss.cluster_id:
                findings.append(f"the track {side} VBIAS at ({x * dbu:.2f}, {y * dbu:.2f}) is not on VSS")
    if wires.is_empty():
        findings.append(f"{name} has no VBIAS on metal3")
    return findings


if __name__ == "__main__":
    findings = check(sys.argv[1], sys.argv[2])
    for finding in findings:
        print(finding)
    print(f"vbias shields of {sys.argv[2]}: " + ("PASS" if not findings else f"FAIL ({len(findings)} findings)"))
    sys.exit(1 if findings else 0)
