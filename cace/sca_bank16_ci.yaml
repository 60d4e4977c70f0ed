# Written by tutam size from spec/sca_bank16.tcl and signoff/tutam.toml; do not edit
name: sca_bank16
description: "16-cell switched-capacitor-array bank with power-cycled readout buffers"
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  netlist: build/cace/netlist
  templates: cace/templates
  scripts: cace/scripts
  runs: build/cace/agreement
  documentation: build/cace/documentation

pins:
  VDD:
    description: "supply"
    type: power
    direction: inout
  VSS:
    description: "ground"
    type: ground
    direction: inout
  IN:
    description: "sample input, written into the cell whose WT is high"
    type: analog
    direction: input
    Vmin: 0
    Vmax: 3.6
  WT[15:0]:
    description: "write strobe of each cell"
    type: digital
    direction: input
    Vmin: 0
    Vmax: 3.6
  VR:
    description: "top-plate reset level"
    type: analog
    direction: input
    Vmin: 0
    Vmax: 3.6
  IREF:
    description: "bias branch of the chip's IREF source, which carries 51.04 uA into the bank (ibias of the parameter set, a quarter of the tail current). The bank needs the branch's current within 0.1 % of its settled value at every time from 25 ns after another branch on its gate line steps from zero to full current or back to zero until the next clock edge, and at most 0.9 pF of wire from IREF to ground"
    type: analog
    direction: input
    Vmin: 0
    Vmax: 3.6
  CLK:
    description: "readout clock"
    type: digital
    direction: input
    Vmin: 0
    Vmax: 3.6
  RST:
    description: "clears the readout tokens and the enables"
    type: digital
    direction: input
    Vmin: 0
    Vmax: 3.6
  ALLON:
    description: "holds every buffer and the bias on. It changes only between readouts, because a read in progress when ALLON falls fails the settling row (settle_error_mv)"
    type: digital
    direction: input
    Vmin: 0
    Vmax: 3.6
  TPREV[1:0]:
    description: "the previous bank's last tokens (its TLAST)"
    type: digital
    direction: input
    Vmin: 0
    Vmax: 3.6
  TIN:
    description: "readout token into cell 0"
    type: digital
    direction: input
    Vmin: 0
    Vmax: 3.6
  TNEXT[0]:
    description: "the next bank's first tokens (its TFIRST)"
    type: digital
    direction: input
    Vmin: 0
    Vmax: 3.6
  TOUT:
    description: "readout token out of cell 15"
    type: digital
    direction: output
    Vmin: 0
    Vmax: 3.6
  TLAST[1:0]:
    description: "copies of the last tokens, for the next bank's TPREV"
    type: digital
    direction: output
    Vmin: 0
    Vmax: 3.6
  TFIRST[0]:
    description: "copies of the first tokens, for the previous bank's TNEXT"
    type: digital
    direction: output
    Vmin: 0
    Vmax: 3.6
  COL:
    description: "column, the read cell's buffer output"
    type: analog
    direction: output
    Vmin: 0
    Vmax: 3.6

default_conditions:
  corner:
    display: Corner
    description: "tt with typical resistors and capacitors, ss with high resistors and capacitors, ff with low resistors and capacitors"
    enumerate: [tt, ss, ff]
  temperature:
    display: Temperature (°C)
    minimum: 0
    typical: 27
    maximum: 85
  vdd:
    display: Supply (V)
    minimum: 3.0
    typical: 3.3
    maximum: 3.6
  mc:
    display: Mismatch
    typical: 0
  seed:
    display: Seed
    typical: 1

parameters:
  read:
    display: "read bench at ss_hot_low"
    spec:
      settle_error_mv:
        display: "readout error 30 ns after the read edge (mV)"
        description: "sign-off row settle_error_mv"
        maximum:
          value: 2
      turn_on_ns:
        display: "buffer turn-on time (ns)"
        description: "sign-off row turn_on_ns"
        maximum:
          value: 66.7
      inl_pct:
        display: "endpoint INL over 0.5 V to 2.5 V (%)"
        description: "sign-off row inl_pct"
        maximum:
          value: 1
      misread_cells:
        display: "cells misread in the 16-cell write-and-read pattern test"
        description: "sign-off row misread_cells"
        maximum:
          value: 0
      read_settle_ns:
        display: "from a read edge of the bank until the column stays within 1 mV, for the comparison with column16 (ns)"
        description: "sign-off row read_settle_ns, stretch"
        typical:
          value: any
    tool:
      ngspice:
        template: read.sch
        format: ascii
        suffix: .data
        jobs: 1
        variables: [settle_error_mv, read_settle_ns, turn_on_ns, inl_pct, misread_cells]
    conditions:
      corner:
        enumerate: [ss]
      temperature:
        enumerate: [85]
      vdd:
        enumerate: [3.0]
