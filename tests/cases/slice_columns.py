# EN and RD of stacked slices go straight up on metal4 to their tracks in sca_cell
#   slice_columns.py FOLDER... [--move NET=DX] [--at NET=X]
import sys

import klayout.db as db

from stack_nets import METALS, Unreadable, extract, identity, inside, label, read_cell

COLUMN, COLUMN_VIA = (1000, 0), (1001, 0)
SLICES = 3
SPACE = 0.3


def check(folder, moves, places):
    layout = db.Layout()
    layout.dbu = 0.001
    register = read_cell(layout, folder, "sr_cell")
    enable = read_cell(layout, folder, "pc_cell")
    storage = read_cell(layout, folder, "sca_cell")
    pitch = register.dbbox().width()
    enable_y = register.dbbox().top
    storage_y = enable_y + enable.dbbox().top

    # where each net leaves its lower cell and where its track is in sca_cell
    ends = {
        "EN": (enable, label(enable, "EN", 71), enable_y + enable.dbbox().top),
        "RD": (register, label(register, "RD", 71), enable_y),
    }
    top = layout.create_cell("stack")
    for k in range(SLICES):
        for cell, y in ((register, 0), (enable, enable_y), (storage, storage_y)):
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(k * pitch, y)))

    # straight metal4 from the lower cell's top edge to the track, and via3 onto it
    columns = []
    for net, (cell, (x, _), start) in ends.items():
        x = places.get(net, x + moves.get(net, 0.0))
        _, track = label(storage, net, 70)
        for k in range(SLICES):
            xk = k * pitch + x
            top.shapes(layout.layer(*COLUMN)).insert(
                db.DBox(xk - 0.2, start - 0.4, xk + 0.2, storage_y + track + 0.2))
            top.shapes(layout.layer(*COLUMN_VIA)).insert(
                db.DBox(xk - 0.1, storage_y + track - 0.1, xk + 0.1, storage_y + track + 0.1))
            columns.append((net, k, xk, cell.name, start, storage_y + track))
    top.flatten(-1, True)

    bare, bare_layers = extract(layout, top)
    joined, layers = extract(layout, top, (COLUMN, COLUMN_VIA))
    dbu = layout.dbu
    metal4 = (db.Region(top.begin_shapes_rec(layout.layer(*METALS["met4"])))
              + db.Region(top.begin_shapes_rec(layout.layer(*COLUMN)))).merged()

    findings = []
    clearance = {}
    for net, k, x, cell, start, track in columns:
        where = f"{net} column of slice {k} at x {x - k * pitch:.3f}"
        point = db.DPoint(x, (start + track) / 2)
        column_net = joined.probe_net(layers["probe"], point)

        # the nets of the bare stack that the column joins: its own two and no other
        wanted = {
            identity(bare.probe_net(bare_layers["met4"], db.DPoint(x, start - 0.2))): f"{cell}'s {net}",
            identity(bare.probe_net(bare_layers["met3"], db.DPoint(x, track))): f"sca_cell's {net} track",
        }
        found = {}
        for name in reversed(METALS):
            layer = layers[name]
            for polygon in joined.shapes_of_net(column_net, layer, True).each():
                net_found = identity(bare.probe_net(bare_layers[name], inside(polygon)))
                if net_found is not None and net_found not in found:
                    found[net_found] = (name, inside(polygon))
        for wanted_net, what in wanted.items():
            if wanted_net is None or wanted_net not in found:
                findings.append(f"{where}: does not reach {what}")
        others = [place for net_found, place in found.items() if net_found not in wanted]
        if others:
            name, p = others[0]
            findings.append(f"{where}: joins {len(others)} other net(s), one at "
                            f"({p.x * dbu:.3f}, {p.y * dbu:.3f}) on {name}")

        # metal4 of other nets keeps the spacing from the column
        own = joined.shapes_of_net(column_net, layers["met4"], True) \
            + joined.shapes_of_net(column_net, layers["probe"], True)
        near = metal4.not_interacting(own).separation_check(
            db.Region(db.Box(round((x - 0.2) / dbu), round(start / dbu),
                             round((x + 0.2) / dbu), round((track + 0.2) / dbu))), round(2.0 / dbu))
        gap = min((pair.distance() * dbu for pair in near.each()), default=2.0)
        clearance[net] = min(clearance.get(net, 2.0), gap)
        if gap < SPACE - 1e-6:
            findings.append(f"{where}: {gap:.3f} um from metal4 of another net, under {SPACE} um")

    xs = {net: f"{x - k * pitch:.3f}" for net, k, x, *_ in columns if k == 0}
    summary = ", ".join(f"{net} at x {xs[net]} ({clearance[net]:.2f} um clear)" for net in ends)
    return findings, summary


def main(arguments):
    folders, moves, places = [], {}, {}
    while arguments:
        argument = arguments.pop(0)
        if argument in ("--move", "--at") and arguments:
            net, value = arguments.pop(0).split("=")
            (moves if argument == "--move" else places)[net] = float(value)
        elif argument.startswith("-"):
            folders = []
            break
        else:
            folders.append(argument)
    if not folders:
        print("usage: slice_columns.py FOLDER... [--move NET=DX] [--at NET=X]")
        return 2

    failed = 0
    for folder in folders:
        try:
            findings, summary = check(folder, moves, places)
        except Unreadable as error:
            findings, summary = [str(error)], ""
        for finding in findings:
            print(f"{folder}: {finding}")
        if not findings:
            print(f"{folder}: {summary}")
        failed += len(findings)
    print("slice columns: PASS" if not failed else f"slice columns: FAIL ({failed} findings)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
