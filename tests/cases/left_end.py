# Tokens and enables of the bank's left end: bank_head, bias_enable and bank_bias beside
# a row of slices (sr_cell under pc_cell)
#   left_end.py FOLDER B F B_BIAS [SLICES]
import sys

import klayout.db as db

from stack_nets import METALS, Unreadable, extract, identity, inside, label, read_cell


# Extent of a row cell's metal1, whose rails run edge to edge; Magic's implants reach
# past the edges
def rail_extent(cell):
    layout = cell.layout()
    index = layout.find_layer(*METALS["met1"])
    if index is None:
        raise Unreadable(f"{cell.name} has no metal1")
    return db.Region(cell.begin_shapes_rec(index)).bbox()


def rail_top(cell):
    return rail_extent(cell).top * cell.layout().dbu


def check(folder, behind, ahead, behind_bias, count):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: read_cell(layout, folder, name)
             for name in ("sr_cell", "pc_cell", "bank_head", "bias_enable", "bank_bias")}
    pitch = rail_extent(cells["sr_cell"]).width() * layout.dbu
    register = rail_top(cells["sr_cell"])
    enable = register + rail_top(cells["pc_cell"])
    if abs(rail_top(cells["bank_head"]) - register) > 1e-3:
        return [f"bank_head is {rail_top(cells['bank_head'])} um tall, sr_cell {register} um"]
    if abs(rail_top(cells["bias_enable"]) - rail_top(cells["pc_cell"])) > 1e-3:
        return [f"bias_enable is {rail_top(cells['bias_enable'])} um tall, pc_cell {rail_top(cells['pc_cell'])} um"]

    # where each cell stands, and the labels that are probed in it
    origin = {"bank_head": (0, 0), "bias_enable": (0, register), "bank_bias": (0, enable)}
    probes = {
        "sr_cell": {name: (label(cells["sr_cell"], name, 70), "met3") for name in ("D", "Q", "CLK", "RST")},
        "pc_cell": {name: (label(cells["pc_cell"], name, 70), "met3") for name in ("A", "B", "RST", "ALLON")},
        "bank_head": {name: (label(cells["bank_head"], name, 70), "met3") for name in ("TIN", "CLK", "RST")},
        "bias_enable": {name: (label(cells["bias_enable"], name, 70), "met3") for name in ("A", "B", "RST", "ALLON")},
        "bank_bias": {"BEN": (label(cells["bank_bias"], "BEN", 71), "met4")},
    }
    probes["bias_enable"]["EN"] = (label(cells["bias_enable"], "EN", 71), "met4")
    for k in range(ahead):
        for name in (f"T{k}", f"TFIRST{k}"):
            probes["bias_enable"][name] = (label(cells["bias_enable"], name, 71), "met4")

    top = layout.create_cell("left_end")
    for name, (x, y) in origin.items():
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(round(x / layout.dbu), round(y / layout.dbu))))
    for name, y in (("sr_cell", 0), ("pc_cell", register)):
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(round(pitch / layout.dbu), round(y / layout.dbu)),
                                    db.Vector(round(pitch / layout.dbu), 0), db.Vector(0, 0), count, 1))
    top.flatten(-1, True)
    nets, layers = extract(layout, top)

    def net(cell, name, slice_index=None):
        (x, y), layer = probes[cell][name]
        if slice_index is None:
            dx, dy = origin[cell]
        else:
            dx, dy = (slice_index + 1) * pitch, 0 if cell == "sr_cell" else register
        return identity(nets.probe_net(layers[layer], db.DPoint(x + dx, y + dy)))

    token = [net("sr_cell", "Q", k) for k in range(count)]
    which = {n: k for k, n in enumerate(token)}
    findings = []
    if None in token or len(which) != count:
        findings.append(f"the {count} tokens are {len(which)} nets")

    # metal3 of the enable row at the left edge, from the bottom, but for RST and ALLON:
    # the b_bias right-running tracks (TPREV) and the f buffered tokens (TFIRST)
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(*METALS["met3"])))
    edge = db.Region(db.DBox(-0.01, register, 0.01, enable).to_itype(layout.dbu))
    passing = {net("bias_enable", "RST"), net("bias_enable", "ALLON")}
    left = []
    for polygon in sorted(metal3.interacting(edge).each(), key=lambda p: p.bbox().center().y):
        found = identity(nets.probe_net(layers["met3"], inside(polygon)))
        if found not in passing and found not in left:
            left.append(found)
    if len(left) != behind_bias + ahead:
        findings.append(f"{len(left)} token tracks at the left edge, not b_bias + f = {behind_bias + ahead}")
        return findings
    tprev, tfirst = left[:behind_bias], left[behind_bias:]

    def name(n):
        if n in which:
            return f"token {which[n]}"
        if n in tprev:
            return f"right track {tprev.index(n) + 1} from the left edge"
        if n in tfirst:
            return f"left track {tfirst.index(n) + 1} at the left edge"
        return "no token"

    # A of the bias enable is token -b_bias, on right track b_bias from the left edge
    a = net("bias_enable", "A")
    if a != tprev[behind_bias - 1]:
        findings.append(f"A of bias_enable carries {name(a)}, not right track {behind_bias} from the left edge")
    for n in range(min(behind, count)):
        a = net("pc_cell", "A", n)
        if a != tprev[behind - n - 1]:
            findings.append(f"A of slice {n} carries {name(a)}, not right track {behind - n} from the left edge")

    # B of the bias enable is on the bias track, which no slice takes and no token joins
    b = net("bias_enable", "B")
    slices = {net("pc_cell", port, n) for port in ("A", "B") for n in range(count)}
    right = db.Region(db.DBox((count + 1) * pitch - 0.01, register, (count + 1) * pitch + 0.01, enable).to_itype(layout.dbu))
    at_right = {identity(nets.probe_net(layers["met3"], inside(p))) for p in metal3.interacting(right).each()}
    if b in which or b in slices or b not in at_right or b in left:
        findings.append(f"B of bias_enable carries {name(b)}, not the bias track alone")

    # token k falls to its buffer on T(k), and TFIRST(k) comes back on left track k + 1
    for k in range(min(ahead, count)):
        t = net("bias_enable", f"T{k}")
        if t != token[k]:
            findings.append(f"the T{k} riser of bias_enable carries {name(t)}, not token {k}")
        first = net("bias_enable", f"TFIRST{k}")
        if first != tfirst[k] or first in which:
            findings.append(f"the TFIRST{k} riser of bias_enable carries {name(first)}, not left track {k + 1} at the left edge")

    # the register row runs on from bank_head into slice 0, and EN rises into bank_bias
    for head, row in (("TIN", "D"), ("CLK", "CLK"), ("RST", "RST")):
        if net("bank_head", head) != net("sr_cell", row, 0):
            findings.append(f"{head} of bank_head does not reach {row} of slice 0")
    if net("bias_enable", "EN") != net("bank_bias", "BEN"):
        findings.append("EN of bias_enable does not reach BEN of bank_bias")
    if net("bias_enable", "RST") != net("pc_cell", "RST", 0):
        findings.append("RST of bias_enable does not reach RST of slice 0")
    return findings


def main(arguments):
    try:
        folder = arguments[0]
        behind, ahead, behind_bias = (int(value) for value in arguments[1:4])
        count = int(arguments[4]) if len(arguments) > 4 else 16
    except (IndexError, ValueError):
        print("usage: left_end.py FOLDER B F B_BIAS [SLICES]")
        return 2
    try:
        findings = check(folder, behind, ahead, behind_bias, count)
    except Unreadable as error:
        findings = [str(error)]
    for finding in findings:
        print(f"{folder}: {finding}")
    print(f"left end of b {behind}, f {ahead}, b_bias {behind_bias}: "
          + ("PASS" if not findings else f"FAIL ({len(findings)} findings)"))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
