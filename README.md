# TUTAM

TUTAM sizes, draws and signs off analog memory on the SKY130 thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1 at 3.3 V). The first design is a 16-cell switched-capacitor-array bank with power-cycled readout buffers, and a 3T gain-cell eDRAM follows. Each cell is a schematic in `xschem/`, a Magic generator in `layout/` and benches in `benches/`, all read from one set of sizes, so that a new detector chip gets a new bank by rerunning the flow.

## Getting started

The machine needs the sky130A PDK under `$PDK_ROOT`, xschem, Magic, netgen, ngspice and KLayout, and the sign-off command `signoff`. On a fresh machine, run from the repository root:

```
make          # netlists every schematic and draws every layout into build/
make test     # the project's own tests
```

The sign-off is `signoff run signoff/tutam.toml` (or `make signoff`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of figures not yet met and of cells, benches and faults not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spec/` | sizes and design specifications |
| `xschem/` | schematics, symbols and the xschem set-up that reads the sizes |
| `layout/` | Magic generators |
| `benches/` | ngspice decks for the sign-off |
| `signoff/` | `tutam.toml`, the copy of the locked limits and `pending` |
| `tests/` | `cases/` written here, `fixtures/` taken from elsewhere, `faults/` planted bugs |
| `doc/` | design notes, the design review table and reports |

`signoff/tutam.limits.toml` is a copy of the locked specification. It is refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from a checkout that has the shared folder beside it.

The sizes in `spec/sca_cell_sizes.tcl` are hand-derived (see the design note "Storage cell sca_cell" in `doc/`). To open a schematic in xschem, start it from the repository root with `xschem --rcfile xschem/xschemrc xschem/sca_cell.sch`.
