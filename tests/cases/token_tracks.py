# Token tracks of a row of slices, sr_cell under pc_cell
#   token_tracks.py FOLDER B F B_BIAS [SLICES]
import sys

import klayout.db as db

from stack_nets import METALS, Unreadable, extract, identity, inside, label, read_cell


def check(folder, behind, ahead, behind_bias, count):
    layout = db.Layout()
    layout.dbu = 0.001
    register = read_cell(layout, folder, "sr_cell")
    enable = read_cell(layout, folder, "pc_cell")
    pitch = register.dbbox().width()
    enable_y = register.dbbox().top
    enable_top = enable_y + enable.dbbox().top
    length = count * pitch
    labels = {
        "Q": label(register, "Q", 70),
        "A": label(enable, "A", 70),
        "B": label(enable, "B", 70),
        "RST": label(enable, "RST", 70),
        "ALLON": label(enable, "ALLON", 70),
    }
    top = layout.create_cell("row")
    for cell, y in ((register, 0), (enable, enable_y)):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, round(y / layout.dbu)),
                                    db.Vector(round(pitch / layout.dbu), 0), db.Vector(0, 0), count, 1))
    top.flatten(-1, True)
    nets, layers = extract(layout, top)

    def net_at(name, k, layer="met3"):
        x, y = labels[name]
        y += enable_y if name != "Q" else 0
        return identity(nets.probe_net(layers[layer], db.DPoint(k * pitch + x, y)))

    # the own token of slice k leaves sr_cell on Q, which is D of slice k + 1
    token = [net_at("Q", k) for k in range(count)]
    which = {net: k for k, net in enumerate(token)}
    findings = []
    if None in token or len(which) != count:
        findings.append(f"the {count} tokens are {len(which)} nets")

    # pc_cell's metal3 at both ends of the row, but for RST and ALLON
    def at_edge(x):
        metal3 = db.Region(top.begin_shapes_rec(layout.layer(*METALS["met3"])))
        edge = db.Region(db.DBox(x - 0.01, enable_y, x + 0.01, enable_top).to_itype(layout.dbu))
        found = {identity(nets.probe_net(layers["met3"], inside(polygon)))
                 for polygon in metal3.interacting(edge).each()}
        return found - {net_at("RST", 0), net_at("ALLON", 0)}

    left = at_edge(0)
    right = at_edge(length)

    def name(net):
        if net in which:
            return f"token {which[net]}"
        return "a track from the left edge" if net in left else "a track from the right edge" \
            if net in right else "no token"

    # A of slice n carries token n - b, from TPREV in the first b slices; B token n + f
    for n in range(count):
        a = net_at("A", n)
        if n - behind >= 0 and a != token[n - behind]:
            findings.append(f"A of slice {n} carries {name(a)}, not token {n - behind}")
        if n - behind < 0 and (a in which or a not in left):
            findings.append(f"A of slice {n} carries {name(a)}, not a track from the left edge")
        b = net_at("B", n)
        if n + ahead < count and b != token[n + ahead]:
            findings.append(f"B of slice {n} carries {name(b)}, not token {n + ahead}")
        if n + ahead >= count and (b in which or b not in right):
            findings.append(f"B of slice {n} carries {name(b)}, not a track from the right edge")

    # The first f tokens leave at the left end (TFIRST) and the last b_bias at the
    # right (TLAST), beside b_bias tracks in (TPREV) and f tracks in (TNEXT).
    first = sorted(which[net] for net in left if net in which)
    last = sorted(which[net] for net in right if net in which)
    if first != list(range(ahead)):
        findings.append(f"the tokens at the left end are {first}, not 0 to {ahead - 1}")
    if last != list(range(count - behind_bias, count)):
        findings.append(f"the tokens at the right end are {last}, not {count - behind_bias} to {count - 1}")
    if len(left) != ahead + behind_bias + 1:
        findings.append(f"{len(left)} token tracks at the left end, not {ahead + behind_bias + 1}")
    if len(right) != ahead + behind_bias + 1:
        findings.append(f"{len(right)} token tracks at the right end, not {ahead + behind_bias + 1}")

    # one bias track the whole length, on no token and no port
    through = (left & right) - set(which)
    ports = {net_at(port, k) for port in ("A", "B", "RST", "ALLON") for k in range(count)}
    if len(through) != 1:
        findings.append(f"{len(through)} tracks run the length of the row, not the bias track alone")
    elif through & ports:
        findings.append("the bias track joins a port of pc_cell")
    return findings


def main(arguments):
    try:
        folder = arguments[0]
        behind, ahead, behind_bias = (int(value) for value in arguments[1:4])
        count = int(arguments[4]) if len(arguments) > 4 else 16
    except (IndexError, ValueError):
        print("usage: token_tracks.py FOLDER B F B_BIAS [SLICES]")
        return 2
    try:
        findings = check(folder, behind, ahead, behind_bias, count)
    except Unreadable as error:
        findings = [str(error)]
    for finding in findings:
        print(f"{folder}: {finding}")
    print(f"token tracks of b {behind}, f {ahead}, b_bias {behind_bias}: "
          + ("PASS" if not findings else f"FAIL ({len(findings)} findings)"))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
