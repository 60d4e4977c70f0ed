# Resistance of COL from the bank's port to the read switch of slice 0, on the netlist
# that signoff/bank.toml extracts with R and C, against column_wire_res of the sizing's
# specification (within the 25 % of a prediction) and the 50 ohm of the strap.
#   col_resistance.py NETLIST SPEC
import re
import sys

import numpy as np


def column_resistance(path, slice_index):
    resistors, terminals = [], set()
    with open(path) as stream:
        lines = stream.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) < 4:
            continue
        if words[0][0] in "Rr" and (words[1].startswith("COL") or words[2].startswith("COL")):
            resistors.append((words[1], words[2], float(words[3])))
        if words[0][0] == "X" and re.match(rf"xslice{slice_index}_xcell_rd[nb]", words[2]):
            terminals.update(name for name in (words[1], words[3]) if name.startswith("COL"))
    if not resistors or not terminals:
        raise ValueError(f"{path} has no COL resistors or no read switch of slice {slice_index} on COL")

    # nodal analysis with the switch's own terminals joined and the port grounded
    nodes = sorted({a for a, _, _ in resistors} | {b for _, b, _ in resistors})
    index = {name: i for i, name in enumerate(nodes)}
    joined = sorted(terminals)
    conductance = np.zeros((len(nodes), len(nodes)))
    pairs = [(a, b, 1 / max(value, 1e-6)) for a, b, value in resistors]
    pairs += [(joined[0], other, 1e9) for other in joined[1:]]
    for a, b, g in pairs:
        i, j = index[a], index[b]
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    keep = [i for i in range(len(nodes)) if i != index["COL"]]
    current = np.zeros(len(keep))
    current[keep.index(index[joined[0]])] = 1
    voltage = np.linalg.solve(conductance[np.ix_(keep, keep)], current)
    return voltage[keep.index(index[joined[0]])]


def main(netlist, spec):
    text = open(spec).read()
    found = re.search(r"^\s*column_wire_res\s+(\S+)", text, re.M)
    if not found:
        print(f"{spec} has no column_wire_res")
        return 1
    assumed = float(found.group(1))
    far = column_resistance(netlist, 0)
    near = column_resistance(netlist, 15)
    print(f"COL port to the read switch of slice 0: {far:.1f} ohm, of slice 15: {near:.1f} ohm; the sizing assumes {assumed:g} ohm")
    findings = []
    if far > 1.25 * assumed:
        findings.append(f"{far:.1f} ohm is more than 25 % above column_wire_res = {assumed:g}")
    if far > 50:
        findings.append(f"{far:.1f} ohm is above the 50 ohm of the COL strap")
    for finding in findings:
        print(finding)
    print("column resistance: " + ("PASS" if not findings else f"FAIL ({len(findings)} findings)"))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
