# Token tracks at the ends of the lead rows: sca_leadin abutted left of bank_head under
# bias_enable, and sca_leadout alone
#   lead_rows.py FOLDER F B_BIAS [--gap UM]
import sys

import klayout.db as db

from stack_nets import METALS, Unreadable, extract, identity, inside, label, read_cell


# extent of a cell's metal1, whose rails run edge to edge
def rails(cell):
    layout = cell.layout()
    index = layout.find_layer(*METALS["met1"])
    if index is None:
        raise Unreadable(f"{cell.name} has no metal1")
    box = db.Region(cell.begin_shapes_rec(index)).bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


# nets of the metal3 that reaches 10 nm right of x between heights y0 and y1, from the bottom
def crossing(top, nets, layers, x, y0, y1):
    layout = top.layout()
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(*METALS["met3"])))
    line = db.Region(db.DBox(x + 0.005, y0, x + 0.01, y1).to_itype(layout.dbu))
    found = []
    for polygon in sorted(metal3.interacting(line).each(), key=lambda p: p.bbox().center().y):
        net = identity(nets.probe_net(layers["met3"], inside(polygon)))
        if net not in found:
            found.append(net)
    return found


def lead_in(folder, behind_bias, gap):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: read_cell(layout, folder, name)
             for name in ("sca_leadin", "leadin_enable", "bank_head", "bias_enable", "sr_cell")}
    pitch, register = rails(cells["sr_cell"])
    boundary = rails(cells["sca_leadin"])[0]
    if abs(boundary - behind_bias * pitch) > 1e-3:
        return [f"sca_leadin is {boundary} um wide, not b_bias = {behind_bias} pitches"]
    enable = register + rails(cells["bias_enable"])[1]
    place = {"sca_leadin": (0, 0), "bank_head": (boundary + gap, 0), "bias_enable": (boundary + gap, register)}
    probes = {(cell, name): label(cells[cell], name, layer) for cell, name, layer in
              [("sca_leadin", f"T[{k}]", 70) for k in range(behind_bias)]
              + [("bias_enable", name, 70) for name in ("RST", "ALLON", "A")] + [("bank_head", "TIN", 70)]}
    top = layout.create_cell("chip_left")
    for name, (x, y) in place.items():
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(round(x / layout.dbu), round(y / layout.dbu))))
    top.flatten(-1, True)
    nets, layers = extract(layout, top)

    def net(cell, name):
        x, y = probes[cell, name]
        dx, dy = place[cell]
        return identity(nets.probe_net(layers["met3"], db.DPoint(x + dx, y + dy)))

    tokens = [net("sca_leadin", f"T[{k}]") for k in range(behind_bias)]
    which = {n: k for k, n in enumerate(tokens)}
    findings = []
    if None in tokens or len(which) != behind_bias:
        findings.append(f"the {behind_bias} tokens of sca_leadin are {len(which)} nets")

    # right track j at bias_enable's left edge carries TPREV[b_bias - j], the lead-in's T[b_bias - j]
    passing = {net("bias_enable", "RST"), net("bias_enable", "ALLON")}
    tracks = [n for n in crossing(top, nets, layers, boundary + gap, register, enable) if n not in passing]
    for j in range(1, behind_bias + 1):
        want = behind_bias - j
        have = tracks[j - 1] if j <= len(tracks) else None
        if have != tokens[want]:
            have = f"T[{which[have]}]" if have in which else "no token of sca_leadin"
            findings.append(f"right track {j} at bias_enable's left edge carries {have}, not T[{want}]")
    if len(tracks) > behind_bias and set(tracks[behind_bias:]) & set(tokens):
        findings.append("a TFIRST track of bias_enable meets a token of sca_leadin")
    if net("bias_enable", "A") != tokens[0]:
        findings.append("A of bias_enable does not carry T[0] of sca_leadin")

    # the last stage's token enters the bank's register row as TIN
    if net("bank_head", "TIN") != tokens[-1]:
        findings.append(f"TIN of bank_head does not carry T[{behind_bias - 1}] of sca_leadin")
    return findings


def lead_out(folder, ahead):
    layout = db.Layout()
    layout.dbu = 0.001
    row = read_cell(layout, folder, "sca_leadout")
    piece = read_cell(layout, folder, "leadout_enable")
    register = rails(read_cell(layout, folder, "sr_cell"))[1]
    height = rails(row)[1]
    probes = {name: label(row, name, 70) for name in [f"T[{k}]" for k in range(ahead)]}
    for name in ("RST", "ALLON"):
        x, y = label(piece, name, 70)
        probes[name] = (x, y + register)
    top = layout.create_cell("chip_right")
    top.insert(db.CellInstArray(row.cell_index(), db.Trans()))
    top.flatten(-1, True)
    nets, layers = extract(layout, top)

    def net(name):
        return identity(nets.probe_net(layers["met3"], db.DPoint(*probes[name])))

    tokens = [net(f"T[{k}]") for k in range(ahead)]
    findings = []
    if None in tokens or len(set(tokens)) != ahead:
        findings.append(f"the {ahead} tokens of sca_leadout are {len(set(tokens))} nets")

    # left track j at the left edge carries TNEXT[j - 1], the lead-out's T[j - 1]
    passing = {net("RST"), net("ALLON")}
    tracks = [n for n in crossing(top, nets, layers, 0, register, height) if n not in passing]
    if len(tracks) != ahead:
        findings.append(f"{len(tracks)} token tracks at the left edge of sca_leadout, not f = {ahead}")
    for j in range(1, min(ahead, len(tracks)) + 1):
        if tracks[j - 1] != tokens[j - 1]:
            have = f"T[{tokens.index(tracks[j - 1])}]" if tracks[j - 1] in tokens else "no token"
            findings.append(f"left track {j} at the left edge of sca_leadout carries {have}, not T[{j - 1}]")
    return findings


def main(arguments):
    try:
        gap = 0.0
        if "--gap" in arguments:
            at = arguments.index("--gap")
            gap = float(arguments[at + 1])
            arguments = arguments[:at] + arguments[at + 2:]
        folder = arguments[0]
        ahead, behind_bias = (int(value) for value in arguments[1:3])
    except (IndexError, ValueError):
        print("usage: lead_rows.py FOLDER F B_BIAS [--gap UM]")
        return 2
    try:
        findings = lead_in(folder, behind_bias, gap) + lead_out(folder, ahead)
    except Unreadable as error:
        findings = [str(error)]
    for finding in findings:
        print(f"{folder}: {finding}")
    print(f"lead rows of f {ahead}, b_bias {behind_bias}: "
          + ("PASS" if not findings else f"FAIL ({len(findings)} findings)"))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
