# Nets of drawn cells placed together, for slice_columns.py and token_tracks.py
import klayout.db as db

METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
DEVICE_LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "nsdm": (93, 44), "psdm": (94, 20)}
CUTS = [("mcon", (67, 44), "li1", "met1"), ("via", (68, 44), "met1", "met2"),
        ("via2", (69, 44), "met2", "met3"), ("via3", (70, 44), "met3", "met4")]


class Unreadable(Exception):
    pass


# cell name of FOLDER/name.gds, copied into layout
def read_cell(layout, folder, name):
    path = f"{folder}/{name}.gds"
    source = db.Layout()
    try:
        source.read(path)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {str(error).splitlines()[0]}")
    if not source.has_cell(name):
        raise Unreadable(f"{path} has no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


# position of a label that the cell itself holds on a GDS layer
def label(cell, name, layer):
    layout = cell.layout()
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != layer:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == name:
                return shape.text.x * layout.dbu, shape.text.y * layout.dbu
    raise Unreadable(f"{cell.name} has no {name} label on layer {layer}")


# Nets of a flat cell on li1 to met4. A probe, a pair of GDS layers, adds its metal,
# joined to met4, and its cut from that metal down to met3. With devices, the
# transistors are extracted too (terminals S, G and D), their gates and diffusions
# joined to li1 through licon.
def extract(layout, top, probe=None, devices=False):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in METALS.items()}
    if devices:
        diff, poly, licon, nsdm, psdm = (l2n.make_polygon_layer(layout.layer(*pair), name)
                                         for name, pair in DEVICE_LAYERS.items())
        for kind, implant in (("N", nsdm), ("P", psdm)):
            source_drain = (diff - poly) & implant
            l2n.register(source_drain, f"{kind}sd")
            gate = diff & poly & implant
            l2n.register(gate, f"{kind}gate")
            l2n.extract_devices(db.DeviceExtractorMOS3Transistor(f"{kind}MOS"),
                                {"SD": source_drain, "G": gate, "P": poly})
            l2n.connect(source_drain, licon)
        l2n.connect(poly)
        l2n.connect(poly, licon)
        l2n.connect(licon, layers["li1"])
    for layer in layers.values():
        l2n.connect(layer)
    for name, pair, lower, upper in CUTS:
        cut = l2n.make_layer(layout.layer(*pair), name)
        l2n.connect(layers[lower], cut)
        l2n.connect(cut, layers[upper])
    if probe:
        metal = layers["probe"] = l2n.make_layer(layout.layer(*probe[0]), "probe")
        cut = l2n.make_layer(layout.layer(*probe[1]), "probe_cut")
        l2n.connect(metal)
        l2n.connect(metal, layers["met4"])
        l2n.connect(metal, cut)
        l2n.connect(cut, layers["met3"])
    l2n.extract_netlist()
    return l2n, layers


# a net's number, which stays the same over probes
def identity(net):
    return None if net is None else net.cluster_id


# a point inside a polygon: the mean of the corners of a convex piece of it
def inside(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
