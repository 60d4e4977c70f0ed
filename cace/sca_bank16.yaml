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
  runs: build/cace/runs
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

# Rows of the specification without a CACE template yet, so not characterised here:
# cell_pitch_um (sca_slice.width_um), gc_read_margin_ua (gc_read.margin_ua),
# gc_retention_us (gc_hold.retention_us), gc_pattern_errors (gc_pattern.errors)
parameters:
  hold:
    display: "hold bench"
    spec:
      droop_mv:
        display: "droop over a 34.1 us hold (mV)"
        description: "sign-off row droop_mv"
        maximum:
          value: 2
      hold_misread_cells:
        display: "cells of the bank misread after the stopped-clock hold, against the endpoint line of that read"
        description: "sign-off row hold_misread_cells"
        maximum:
          value: 0
    tool:
      ngspice:
        template: hold.sch
        format: ascii
        suffix: .data
        jobs: 1
        variables: [droop_mv, hold_misread_cells]
  read:
    display: "read bench"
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
    plot:
      settle_error_mv_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: settle_error_mv
      settle_error_mv_vdd:
        type: xyplot
        xaxis: vdd
        yaxis: settle_error_mv
      inl_pct_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: inl_pct
      inl_pct_vdd:
        type: xyplot
        xaxis: vdd
        yaxis: inl_pct
  read_mismatch:
    display: "read bench, 30 mismatch samples"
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
        collate: seed
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [3.3]
      mc:
        enumerate: [1]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]
  power:
    display: "power bench"
    spec:
      current_ratio:
        display: "average readout current, enables tied high over power cycling"
        description: "sign-off row current_ratio"
        minimum:
          value: 4
      allon_settle_mv:
        display: "readout error 30 ns after the read edge with ALLON high, alternate full-scale cells (mV)"
        description: "sign-off row allon_settle_mv"
        maximum:
          value: 2
      release_settle_mv:
        display: "the same after ALLON high, an RST pulse inside it and ALLON low (mV)"
        description: "sign-off row release_settle_mv"
        maximum:
          value: 2
      current_ratio_hand:
        display: "(16 + x)/(b + f + x) for the power bench's own fixed-current share x"
        description: "sign-off row current_ratio_hand, stretch"
        typical:
          value: any
      buffers_on:
        display: "buffer currents drawn on average with power cycling, from the same share"
        description: "sign-off row buffers_on, stretch"
        typical:
          value: any
    tool:
      ngspice:
        template: power.sch
        format: ascii
        suffix: .data
        jobs: 1
        variables: [current_ratio, current_ratio_hand, buffers_on, fixed_ua, buffer_ua, allon_settle_mv, release_settle_mv, allon_ua, cycled_ua]
    plot:
      cycled_ua_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: cycled_ua
      cycled_ua_vdd:
        type: xyplot
        xaxis: vdd
        yaxis: cycled_ua
      current_ratio_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: current_ratio
      current_ratio_vdd:
        type: xyplot
        xaxis: vdd
        yaxis: current_ratio
  pedestal_mismatch:
    display: "pedestal bench, 30 mismatch samples"
    spec:
      pedestal_mv_sigma:
        display: "cell-to-cell pedestal sigma (mV)"
        description: "sign-off row pedestal_sigma_mv, sigma of 30 samples"
        maximum:
          value: 8
    tool:
      ngspice:
        template: pedestal.sch
        format: ascii
        suffix: .data
        jobs: 1
        variables: [pedestal_mv]
        collate: seed
        script: sigma.py
        script_variables: [pedestal_mv_sigma]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [3.3]
      mc:
        enumerate: [1]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]
  noise:
    display: "noise bench at the typical corner"
    spec:
      ktc_noise_uv:
        display: "kT/C noise of a held sample (uV)"
        description: "sign-off row ktc_noise_uv, stretch"
        typical:
          value: any
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        jobs: 1
        variables: [ktc_noise_uv]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [3.3]
  noise_static:
    display: "noise_static bench"
    spec:
      static_noise_uv:
        display: "kT/C noise of the static case, each write switch replaced by its operating-point resistance, by .noise (uV)"
        description: "sign-off row static_noise_uv, stretch"
        typical:
          value: any
      static_error_pct:
        display: "the static case against sqrt(kT/C) of the storage node in the write phase (%)"
        description: "sign-off row static_error_pct"
        maximum:
          value: 2
    tool:
      ngspice:
        template: noise_static.sch
        format: ascii
        suffix: .data
        jobs: 1
        variables: [static_noise_uv, static_error_pct, top_switch_ohm, bottom_switch_ohm, write_cap_ff]
