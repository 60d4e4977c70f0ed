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
| `tutam/` | the sizing tool `tutam` and its Tcl sources |
| `spec/` | design specifications |
| `xschem/` | schematics, symbols and the xschem set-up that reads the sizes |
| `layout/` | Magic generators |
| `benches/` | ngspice decks for the sign-off |
| `signoff/` | `tutam.toml`, the copy of the locked limits and `pending` |
| `tests/` | `cases/` written here, `fixtures/` taken from elsewhere, `faults/` planted bugs |
| `doc/` | design notes, the design review table and reports |

`signoff/tutam.limits.toml` is a copy of the locked specification. It is refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from a checkout that has the shared folder beside it.

The sizes come from the sizing tool. `tutam/tutam size spec/sca_bank16.tcl` reads the design specification and writes one parameter set to `build/sizes/sca_bank16.tcl`, which the schematic, the layout generator and the benches all read, together with its predictions and a report of every bound (see the design note "Sizing" in `doc/`). `make` runs it whenever the specification or the tool changes, which takes about two and a half minutes. After a sign-off, `make compare` sets each prediction beside the figure that the sign-off measured, and checks the figures that must agree with a second bench or a hand value.

The bank schematic follows b, f and b_bias of the parameter set, which xschem can't express, so `tutam/tutam bank build/sizes/sca_bank16.tcl -o build/xschem/bank` writes `sca_bank16`, `sca_leadin` and `sca_leadout` and the chain that the bank benches instantiate (design note "The 16-cell bank"). `make` runs it after the sizing. The copies in `xschem/` are committed, and the sign-off fails when they differ from the ones just written; after a new specification, copy the new files into `xschem/`.

`tutam size` also writes the CACE datasheet of the bank from the same parameter set, with every row of `signoff/tutam.toml` and of the locked limits whose bench has a CACE template in `cace/templates/`. The datasheet `cace/sca_bank16.yaml` sweeps the corners tt, ss and ff (each with its passives), 0, 27 and 85 °C and 3.0, 3.3 and 3.6 V, and runs 30 mismatch samples of the read and pedestal benches. `cace/sca_bank16_ci.yaml` holds the read bench at ss_hot_low alone. Both are committed, and the sign-off's rebuilt check compares them with the ones just written. The templates include the decks of `benches/` rather than copies of them. CACE is installed at a pinned version into `build/cace/venv` (`make build/cace/venv/bin/cace`). `make agreement` runs the one-corner datasheet and checks each figure against the last sign-off (`tutam agree`), which CI does after the sign-off. `make characterise` runs the whole datasheet outside CI, checks the five sign-off corners in it the same way, and writes its tables to `doc/cace_sweep.rst` and its plots to `doc/cace/` (design note "CACE characterisation"; the run of 2026-12-23 took about 133 minutes on 8 shared cores). CACE serves every bench of the bank and the cell that the datasheet holds, so none falls back to a Tcl control script of ngspice.

Benches too long for CI (the clocked hold, the two-bank chain, the bias turn-on with wire on `IREF` and the trnoise transient of the kT/C noise) are in `signoff/characterise.toml`, which also holds the crossings of the ranges as corners. Run one with `signoff sim signoff/characterise.toml BENCH --schematic --corner CORNER`. Their figures are in the design notes "Characterisation of the bank", "Two banks on one IREF source" and "kT/C noise of a held sample".

The bank is drawn from its slices (`layout/sca_slice.tcl`: `sr_cell`, `pc_cell` and `sca_cell` stacked), its left end (`bank_head`, `bias_enable`, `bank_bias`) and its right end (`bank_tail`) by `layout/sca_bank.tcl`, and `layout/sca_chip.tcl` abuts the lead-in, the bank and the lead-out as `sca_chip16`, a chip of one bank. `signoff run signoff/bank.toml` checks the bank and the chip in DRC and LVS and extracts the bank with R and C, and `make rings` counts the bank's 16 guard rings. The bank's benches in `signoff/tutam.toml` run on its schematic unless `-D bank_layout=build/gds/sca_bank16.gds` is given, which runs them on the RC-extracted bank (`signoff sim signoff/tutam.toml read -D bank_layout=build/gds/sca_bank16.gds --corner ss_hot_low`); CI does not, for the reason in `signoff/pending` (design note "The drawn bank").

The next release regenerates the bank for 100 fF to 400 fF of storage. `spec/sca_bank16_100f.tcl` and `spec/sca_bank16_400f.tcl` are the specifications at the two ends, and `spec/sizes/` holds the parameter sets that `tutam size` wrote from them (after a change to the tool or to either specification, run `tutam/tutam size spec/sca_bank16_400f.tcl -o build/range` and copy the result there). `make range` netlists and draws every drawn cell from both into `build/range/`, and `signoff run signoff/range.toml -D end=100f` (and `end=400f`) checks them in DRC, LVS and extraction, with the storage node at 100 fF or more at three corners. CI runs both. The generators in `layout/` share their drawing helpers in `layout/draw.tcl`, and each one stops with a message naming a size that is missing, not a number or not positive.

To open a schematic in xschem, run `make` once and start xschem from the repository root with `xschem --rcfile xschem/xschemrc xschem/sca_cell.sch`.
