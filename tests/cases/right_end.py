# Tokens and through lines of the bank's right end: bank_tail beside a row of slices
# (sr_cell under pc_cell under sca_cell)
#   right_end.py FOLDER B F B_BIAS [SLICES]
import sys

import klayout.db as db

from left_end import rail_extent, rail_top
from stack_nets import METALS, Unreadable, extract, identity, inside, label, read_cell


# metal3 nets that cross the vertical line at x between heights y0 and y1, from the bottom
def crossing(layout, top, nets, layers, x, y0, y1, skip):
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(*METALS["met3"])))
    line = db.Region(db.DBox(x - 0.01, y0, x + 0.01, y1).to_itype(layout.dbu))
    found = []
    for polygon in sorted(metal3.interacting(line).each(), key=lambda p: p.bbox().center().y):
        net = identity(nets.probe_net(layers["met3"], inside(polygon)))
        if net not in skip and net not in found:
            found.append(net)
    return found


def check(folder, behind, ahead, behind_bias, count):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: read_cell(layout, folder, name) for name in ("sr_cell", "pc_cell", "sca_cell", "bank_tail")}
    pitch = rail_extent(cells["sr_cell"]).width() * layout.dbu
    register = rail_top(cells["sr_cell"])
    storage = register + rail_top(cells["pc_cell"])
    if count < behind_bias + ahead:
        return [f"{count} slices are too few for b_bias + f = {behind_bias + ahead}"]

    # slices from x = 0, the tail after them
    base = {"sr_cell": 0, "pc_cell": register, "sca_cell": storage}
    tail_x = count * pitch
    probes = {
        "sr_cell": {name: (label(cells["sr_cell"], name, 70), "met3") for name in ("D", "Q", "CLK", "RST")},
        "pc_cell": {name: (label(cells["pc_cell"], name, 70), "met3") for name in ("A", "B", "RST", "ALLON")},
        "sca_cell": {name: (label(cells["sca_cell"], name, 70), "met3") for name in ("IN", "VR", "COL")},
        "bank_tail": {name: (label(cells["bank_tail"], name, 70), "met3") for name in ("IN", "VR", "COL", "TOUT")},
    }
    for name in ("VDD", "VSS"):
        probes["sr_cell"][name] = (label(cells["sr_cell"], name, 68), "met1")
        probes["bank_tail"][name] = (label(cells["bank_tail"], name, 68), "met1")

    # every label of the tail, read before the flattening removes the cell
    tail_labels = {}
    for index in layout.layer_indexes():
        for shape in cells["bank_tail"].shapes(index).each():
            if shape.is_text():
                tail_labels[(shape.text.string, layout.get_info(index).layer)] = (
                    shape.text.x * layout.dbu, shape.text.y * layout.dbu)

    top = layout.create_cell("right_end")
    for name, y in base.items():
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(0, round(y / layout.dbu)),
                                    db.Vector(round(pitch / layout.dbu), 0), db.Vector(0, 0), count, 1))
    top.insert(db.CellInstArray(cells["bank_tail"].cell_index(), db.Trans(round(tail_x / layout.dbu), 0)))
    top.flatten(-1, True)
    nets, layers = extract(layout, top, devices=True)
    circuit = nets.netlist().circuit_by_name("right_end")

    def net(cell, name, slice_index=None):
        (x, y), layer = probes[cell][name]
        if cell == "bank_tail":
            dx, dy = tail_x, 0
        else:
            dx, dy = slice_index * pitch, base[cell]
        return identity(nets.probe_net(layers[layer], db.DPoint(x + dx, y + dy)))

    # the net of a token label of the tail, which a wrong count may miss
    def token_label(name, layer, metal):
        if (name, layer) not in tail_labels:
            findings.append(f"bank_tail has no {name} label on layer {layer}")
            return None
        probes["bank_tail"][name] = (tail_labels[(name, layer)], metal)
        return net("bank_tail", name)

    token = [net("sr_cell", "Q", k) for k in range(count)]
    which = {n: k for k, n in enumerate(token)}
    findings = []
    if None in token or len(which) != count:
        findings.append(f"the {count} tokens are {len(which)} nets")

    # metal3 of the enable row at the right edge, from the bottom, but for the tracks at
    # the heights of RST and ALLON: the b_bias right-running tracks (TLAST) and the f
    # left-running ones (TNEXT)
    edge = tail_x + pitch
    passing = set()
    for row in ("RST", "ALLON"):
        (x, y), layer = probes["pc_cell"][row]
        passing.add(identity(nets.probe_net(layers[layer], db.DPoint(edge - 0.05, y + register))))
    right = crossing(layout, top, nets, layers, edge, register, storage, passing)
    if len(right) != behind_bias + ahead:
        findings.append(f"{len(right)} token tracks at the right edge, not b_bias + f = {behind_bias + ahead}")
        return findings
    tlast, tnext = right[:behind_bias], right[behind_bias:]

    def name(n):
        if n in which:
            return f"token {which[n]}"
        if n in tlast:
            return f"right track {tlast.index(n) + 1} at the right edge"
        if n in tnext:
            return f"left track {tnext.index(n) + 1} at the right edge"
        return "no token"

    # Gate nets of the transistors with a source or drain on a net: what drives it. Two
    # inverters back to front from TLAST give the token that it buffers.
    drivers = {}
    for device in circuit.each_device():
        gate = identity(device.net_for_terminal("G"))
        for terminal in ("S", "D"):
            drivers.setdefault(identity(device.net_for_terminal(terminal)), set()).add(gate)

    def buffered(n):
        return {second for first in drivers.get(n, ()) for second in drivers.get(first, ())}

    # right track j at the right edge is TLAST(b_bias - j), two inverters from the token
    # that comes in on right track j, token count - j, whose riser is T(b_bias - j)
    for j in range(1, behind_bias + 1):
        i = behind_bias - j
        expected = count - j
        out = token_label(f"TLAST{i}", 70, "met3")
        riser = token_label(f"T{i}", 71, "met4")
        if out is None or riser is None:
            continue
        if out != tlast[j - 1]:
            findings.append(f"TLAST{i} of bank_tail is on {name(out)}, not right track {j} at the right edge")
        if out in which:
            findings.append(f"TLAST{i} at the right edge carries {name(out)} itself, not a buffered token")
        sources = [which[n] for n in buffered(out) if n in which]
        if sources != [expected]:
            shown = ", ".join(f"token {k}" for k in sorted(sources)) or "no token"
            findings.append(f"TLAST{i} at the right edge buffers {shown}, not token {expected}")
        if riser != token[expected]:
            findings.append(f"the T{i} riser of bank_tail carries {name(riser)}, not token {expected}")

    # left track j at the right edge is TNEXT(j - 1), which B of slice count - 1 - f + j
    # takes, and left track f feeds the bias track, the top token track at the left edge
    left = crossing(layout, top, nets, layers, 0, register, storage,
                    {net("pc_cell", "RST", 0), net("pc_cell", "ALLON", 0)})
    bias = left[-1] if len(left) == behind_bias + ahead + 1 else None
    if bias is None:
        findings.append(f"{len(left)} token tracks at the left edge of slice 0, not b_bias + f + 1 = {behind_bias + ahead + 1}")
    for j in range(1, ahead + 1):
        track = tnext[j - 1]
        if token_label(f"TNEXT{j - 1}", 70, "met3") not in (None, track):
            findings.append(f"TNEXT{j - 1} of bank_tail is not on left track {j} at the right edge")
        if track in which or track in tlast:
            findings.append(f"left track {j} at the right edge carries {name(track)}")
        reader = count - 1 - ahead + j
        if net("pc_cell", "B", reader) != track:
            findings.append(f"left track {j} at the right edge does not reach B of slice {reader}")
    if bias is not None and bias != tnext[ahead - 1]:
        findings.append(f"the bias track carries {name(bias)}, not left track {ahead} at the right edge")

    # the register row and the storage row run on from the last slice to the right edge
    if net("bank_tail", "TOUT") != token[count - 1]:
        findings.append(f"TOUT of bank_tail does not continue Q of slice {count - 1}")
    for row in ("CLK", "RST"):
        (x, y), layer = probes["sr_cell"][row]
        if net("sr_cell", row, count - 1) != identity(nets.probe_net(layers[layer], db.DPoint(edge - 0.05, y))):
            findings.append(f"{row} of slice {count - 1} does not reach the right edge")
    for row in ("RST", "ALLON"):
        (x, y), layer = probes["pc_cell"][row]
        if net("pc_cell", row, count - 1) != identity(nets.probe_net(layers[layer], db.DPoint(edge - 0.05, y + register))):
            findings.append(f"{row} of the enable row of slice {count - 1} does not reach the right edge")
    lines = {row: net("bank_tail", row) for row in ("IN", "VR", "COL")}
    for row, n in lines.items():
        if n != net("sca_cell", row, count - 1):
            findings.append(f"{row} of bank_tail does not continue {row} of slice {count - 1}")
    if len(set(lines.values())) != len(lines):
        findings.append("IN, VR and COL of bank_tail are not three nets")
    for supply in ("VDD", "VSS"):
        if net("bank_tail", supply) != net("sr_cell", supply, count - 1):
            findings.append(f"{supply} of bank_tail is not on {supply} of slice {count - 1}")
    return findings


def main(arguments):
    try:
        folder = arguments[0]
        behind, ahead, behind_bias = (int(value) for value in arguments[1:4])
        count = int(arguments[4]) if len(arguments) > 4 else 16
    except (IndexError, ValueError):
        print("usage: right_end.py FOLDER B F B_BIAS [SLICES]")
        return 2
    try:
        findings = check(folder, behind, ahead, behind_bias, count)
    except Unreadable as error:
        findings = [str(error)]
    for finding in findings:
        print(f"{folder}: {finding}")
    print(f"right end of b {behind}, f {ahead}, b_bias {behind_bias}: "
          + ("PASS" if not findings else f"FAIL ({len(findings)} findings)"))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
