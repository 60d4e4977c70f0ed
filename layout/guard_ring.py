#!/usr/bin/env python3
# Guard-ring rule of the storage node, run as $PYTHON_EXE layout/guard_ring.py GDS [CELL] [--nodes N]
import sys

# a missing KLayout must still end in the verdict line
try:
    import klayout.db as db
except ImportError as error:
    print(f"cannot load KLayout: {error}")
    print("guard ring: FAIL (1 findings)")
    sys.exit(1)

# sky130 GDS layers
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
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}

# Magic writes plain labels on datatype 5 and port labels on 16
LABELS = {
    "li1": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
    "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)],
    "met4": [(71, 5), (71, 16)],
    "met5": [(72, 5), (72, 16)],
}

GROUND = "VSS"
GDS_HEADER = b"\x00\x06\x00\x02"


class Fail(Exception):
    pass


def read_top(path, cell_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise Fail(f"cannot read {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise Fail(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Fail(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Fail(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise Fail(f"{path} needs a cell name, its top cells are: {names}")
    return layout, tops[0]


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(cell, index))


def top_labels(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Texts()
    iterator = layout.begin_shapes(cell, index)
    iterator.max_depth = 0
    return db.Texts(iterator)


def extract(layout, cell):
    region = {name: shapes(layout, cell, spec) for name, spec in LAYERS.items()}
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    layer = {}

    def register(name, value):
        l2n.register(value, name)
        layer[name] = value

    # conductors and vias
    register("sd", region["diff"] - region["poly"])
    register("tap", region["tap"])
    for name in ["poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2",
                 "met3", "met4", "via4", "met5", "capm"]:
        register(name, region[name])

    # The MIM bottom plate is met3 under capm, so a via3 that lands on capm
    # must reach only the top plate. Otherwise both plates would be one net.
    register("via3_capm", region["via3"] & region["capm"])
    register("via3_met3", region["via3"] - region["capm"])

    for name in ["sd", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "met5", "capm"]:
        l2n.connect(layer[name])
    for via, lower, upper in [
        ("licon", "sd", "li1"),
        ("licon", "tap", "li1"),
        ("licon", "poly", "li1"),
        ("mcon", "li1", "met1"),
        ("via", "met1", "met2"),
        ("via2", "met2", "met3"),
        ("via3_met3", "met3", "met4"),
        ("via3_capm", "capm", "met4"),
        ("via4", "met4", "met5"),
    ]:
        l2n.connect(layer[via], layer[lower])
        l2n.connect(layer[via], layer[upper])

    # net names from top-cell labels only
    for conductor, specs in LABELS.items():
        for spec in specs:
            texts = top_labels(layout, cell, spec)
            if not texts.is_empty():
                l2n.register(texts, f"{conductor}_label_{spec[1]}")
                l2n.connect(layer[conductor], texts)

    l2n.extract_netlist()
    return l2n, layer, region


def where(layout, polygon):
    center = polygon.bbox().center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})"


def net_names(net):
    return [name for name in net.name.split(",") if name] if net.name else []


def find_rings(l2n, layer, region, nets):
    tap_nets = []
    for net in nets:
        taps = l2n.shapes_of_net(net, layer["tap"], True)
        if not taps.is_empty():
            tap_nets.append((net, taps))

    # Kissing corners do not join diffusion, so they must not close a ring.
    ptap = (region["tap"] & region["psdm"]).merged(True, 0)
    rings = []
    for polygon in ptap.each():
        if polygon.holes() == 0:
            continue
        body = db.Region(polygon)
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(i))))
                 for i in range(polygon.holes())]
        names = set()
        for net, taps in tap_nets:
            if not body.interacting(taps).is_empty():
                names.update(net_names(net))
        rings.append({"polygon": polygon, "holes": holes, "names": sorted(names)})
    return rings


def inside(parts, hole):
    return (parts - hole).is_empty()


def check_node(layout, l2n, layer, region, net, rings):
    capm = l2n.shapes_of_net(net, layer["capm"], True).merged()
    diffusion = l2n.shapes_of_net(net, layer["sd"], True).merged()
    poly = l2n.shapes_of_net(net, layer["poly"], True).merged()
    names = net_names(net)
    node = "storage node " + (names[0] if names else f"at capm {where(layout, next(capm.each()))}")
    findings = []

    # a storage node without both cannot be traced, and would pass unseen
    if diffusion.is_empty():
        findings.append(f"{node}: reaches no diffusion (top-switch drain)")
    if poly.is_empty():
        findings.append(f"{node}: reaches no poly (follower gate)")

    # only NMOS junctions
    for polygon in (diffusion & region["nwell"]).merged().each():
        findings.append(f"{node}: diffusion in n-well at {where(layout, polygon)}")

    # innermost grounded ring that holds the whole node first
    candidates = [(ring, hole) for ring in rings for hole in ring["holes"] if inside(capm, hole)]
    candidates.sort(key=lambda pair: (GROUND not in pair[0]["names"],
                                      not inside(diffusion + poly, pair[1]),
                                      pair[1].area()))
    if not candidates:
        reason = "any closed p+ guard ring" if rings else "a closed p+ guard ring (none found)"
        for polygon in capm.each():
            findings.append(f"{node}: capm at {where(layout, polygon)} is not inside {reason}")
        return findings
    ring, hole = candidates[0]
    ring_at = where(layout, ring["polygon"])

    for kind, parts in [("diffusion", diffusion), ("poly", poly)]:
        for polygon in parts.each():
            if not inside(db.Region(polygon), hole):
                findings.append(f"{node}: {kind} at {where(layout, polygon)} "
                                f"is outside the guard ring at {ring_at}")

    if GROUND not in ring["names"]:
        ring_net = ",".join(ring["names"]) or "no labelled net"
        findings.append(f"{node}: guard ring at {ring_at} is on {ring_net}, not {GROUND}")

    for polygon in (region["nwell"] & hole).merged().each():
        findings.append(f"{node}: n-well at {where(layout, polygon)} "
                        f"inside the guard ring at {ring_at}")
    return findings


def check(path, cell_name, expected=None):
    layout, cell = read_top(path, cell_name)
    l2n, layer, region = extract(layout, cell)
    nets = list(l2n.netlist().circuit_by_name(cell.name).each_net())

    storage = [net for net in nets if not l2n.shapes_of_net(net, layer["capm"], True).is_empty()]
    if not storage:
        raise Fail(f"{cell.name} has no capm, so no storage node")

    rings = find_rings(l2n, layer, region, nets)
    findings = []
    if expected is not None and len(storage) != expected:
        findings.append(f"{cell.name} has {len(storage)} storage nodes, not {expected}")
    for net in storage:
        findings += check_node(layout, l2n, layer, region, net, rings)
    if not findings:
        # each node in a ring of its own: the smallest hole that holds it, held by no other
        owner = {}
        for net in storage:
            capm = l2n.shapes_of_net(net, layer["capm"], True)
            holes = [hole for ring in rings for hole in ring["holes"] if inside(capm, hole)]
            smallest = min(holes, key=lambda hole: hole.area())
            owner.setdefault(id(smallest), []).append(net)
        for nets_in_ring in owner.values():
            if len(nets_in_ring) > 1:
                names = ", ".join(net_names(net)[0] if net_names(net) else "?" for net in nets_in_ring)
                findings.append(f"storage nodes {names} share one guard ring")
        print(f"{len(storage)} storage nodes in {len(owner)} closed rings")
    return findings


def main(arguments):
    expected = None
    if "--nodes" in arguments:
        at = arguments.index("--nodes")
        count = arguments[at + 1] if at + 1 < len(arguments) else ""
        arguments = arguments[:at] + arguments[at + 2:]
        if count.isdigit() and int(count) > 0:
            expected = int(count)
        else:
            arguments = []
    if len(arguments) not in (1, 2):
        findings = ["usage: guard_ring.py GDS [CELL] [--nodes N]"]
    else:
        try:
            findings = check(arguments[0], arguments[1] if len(arguments) == 2 else None, expected)
        except Fail as error:
            findings = [str(error)]
        except Exception as error:
            findings = [f"check stopped: {type(error).__name__}: {error}"]

    for finding in findings:
        print(finding)
    if findings:
        print(f"guard ring: FAIL ({len(findings)} findings)")
        return 1
    print("guard ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
