Sizing
======

``tutam size`` turns a design specification into the one parameter set of ``sca_cell`` that the schematic, the layout generator and the benches read. A new detector chip gets a new cell by editing the specification and running ``make``, which calls

::

    tutam/tutam size spec/sca_bank16.tcl -o build/sizes

and writes four files under ``build/sizes/``:

============================== ==============================================================
File                           Contents
============================== ==============================================================
``sca_bank16.tcl``             the sizes, read by ``xschem/xschemrc`` and ``layout/sca_cell.tcl``
``sca_bank16.spice``           the ``.param`` line that every bench includes
``sca_bank16.report``          every bound and the corner that set each size
``sca_bank16.predictions``     what the sized cell should measure, corner by corner
============================== ==============================================================

The tool runs ngspice on the schematic netlist of the cell, which it writes with xschem from trial sizes, so the schematic stays the only description of the circuit. Each deck has one ngspice thread, `gmin` at 1e-17 and the kit's corner files for the process and the R and C corner. A run takes about two and a half minutes on one core.

The specification
-----------------

``spec/sca_bank16.tcl`` holds the supply and temperature range, the clock, the hold time, the shortest write strobe, the input range, the column load, the noise target and the limits of the specification, each with the share of it that the sizing may spend. It also lists the corners, which are the five CI corners, and the fixed devices of the cell. The delay from the clock edge until the new cell alone drives the column (``read_delay``) is an input, and the power-cycling times are predicted from the gates that the logic cells draw, as the design note "Power-cycling cells" describes.

Four inputs describe the drawn cell rather than the circuit. They were read from the extraction of the hand-sized cell, ``signoff extract signoff/tutam.toml sca_cell`` of 2026-12-22, and the comparison below checks the capacitances that depend on them.

============================ ========== ==========================================================
Input                        Value      Source
============================ ========== ==========================================================
``column_cap_per_cell``      27 fF      ``COL`` of 16 cells with every read switch open, 1.434 pF less 1 pF
``source_cap_per_um``        7.4 fF/um  74 fF added to ``COL`` when one cell reads, over its 10 um follower
``storage_wire_cap``         15 fF      wiring on ``TP`` in the extracted netlist
``plate_wire_cap_per_um2``   0.35 fF    42 fF of wiring on ``BP`` over the 11 um plate with its 1 um margin
============================ ========== ==========================================================

The rules
---------

The tool sizes in three steps and repeats each until it stops moving.

**Buffer.** ``VR`` is the lowest level, on a 10 mV grid, at which the tail keeps 0.25 V above its saturation voltage with the top plate at ``VR + VDD - vin_max``, at every corner. The tool also finds the highest level at which the follower keeps the same margin with the top plate at ``VR + VDD - vin_min``, and stops if the two cross. The tail current then comes from settling. At each corner the tool takes the follower's gm and body gm, its current and its source level, and the read switch's resistance at the two ends and the middle of the range. It settles four steps of the column: a full-scale fall and rise, and a step from each end to mid-scale. A falling step slews at the tail current until it is within I(1/gm + R) of its level and then settles with tau = C(1/gm + R). A rising step only settles, because the follower drives it. Both start after ``read_delay``, the time from the clock edge until the new cell alone drives the column. The column is the 1 pF load, 16 cells of column and the source node of the cell being read. The current must bring every step within 0.4 mV (``settle_share``, 0.2 of the 2 mV limit) by 28.5 ns. The share was 0.5 until the bank was drawn, and the drawn bank with its RC extraction settled about 2 mV worse than the isolated step (design note "The drawn bank"). The resistance of the ``COL`` strap from the port to the farthest read switch (``column_wire_res``, 45 ohm in the RC netlist) adds to the switch's. We keep 1.5 ns of the 30 ns for the model, whose settling times agreed with the 16-cell column within 9 % (below). The widths of the follower, the enable switches and the tail scale with the current, so the overdrives stay those of the hand design, and the follower stays at the minimum length.

**Storage capacitor.** C is the largest of four bounds at every corner, and the drawn plate must reach it at the corner's own MIM figures, so the low-C corners set the plate.

- kT/C: k T / v², with v the noise target of 150 uV rms and T the corner's temperature.
- Droop: the leakage times the hold time over half of the 2 mV droop limit. The leakage is an operating point of the top switch, with the drain area and perimeter that the layout draws (0.29 um of contacted diffusion across its width), and the gate of the idle follower. The top plate is held at both ends of its range at the corner's supply.
- Charge sharing: three cells written at the ends and the middle of the range, then read. The bow of the read top-plate level, its middle against the line through its ends, is charge that the follower and the top switch share with C in a way that does not follow the input. That charge over C must stay within a quarter of the 1 % INL budget.
- A floor of 100 fF.

**Write switches.** The top switch, with the bottom-plate gate in proportion, is the smallest width on a 0.5 um grid for which a full-scale rewrite in both directions, with the 20 ns strobe of the specification, leaves at most 0.1 mV of the cell's history on the top plate. This is checked at the corners with slow transistors at the lowest supply, ss_cold_low and ss_hot_low, and the worse one decides. The decks add the wiring of the drawn plates, without which the schematic wrote about 1.3 times faster than the extracted cell.

**Power cycling.** The times come from the tool's own equations (design note "Power-cycling cells"). b = ceil(t_on / T), b_bias = ceil(t_on_bias / T) + b, f = 1 + ceil(max(0, t_holdoff - t_enable_off) / T), and the current ratio (16 I + I_fixed) / ((b + f) I + I_fixed), with the bias branch and the logic in I_fixed.

The sizes of this run
---------------------

``make`` of 2026-12-22 gave the following report.

=============================== ======================================================
Quantity                        Result
=============================== ======================================================
C bounds at ss_hot_low          kT/C 219.8 fF, droop 12.2 fF, charge 17.1 fF, floor 100 fF
plate                           11.06 um square (219.9 fF at the low-C corners, 251 fF typical)
``VR``                          1.34 V, set by the tail at ss_hot_low (the follower allows 1.39 V at ff_hot_low)
tail reference current          158 uA, set by ss_hot_low (139 uA at ss_cold_low, 144 uA at tt)
follower, enable, tail          13.5 um, 13.5 um, 26.5 um
top switch, bottom-plate gate   2.5 um, 5 um and 10 um
b, f, b_bias, current ratio     1, 1, 2, 7.19
=============================== ======================================================

The hot corners set the tail, as the architecture expected, because the follower loses gm with mobility while the tail current is fixed by the mirror. The hand sizes (120 uA, 10 um follower) left 3.7 mV at ss_hot_low on the 16-cell column and now leave 0.72 mV. ss_hot_low also sets the top switch, which lost more to mobility than it gained in threshold. Droop does not come near setting C.

Predictions against ngspice
---------------------------

After the sign-off, ``make compare`` sets each prediction beside the figure that ``signoff run signoff/tutam.toml`` measured on the netlist extracted from the drawn cell. The figures come from these benches: ``node_cap`` (capacitance of the storage node in the hold), ``cell_hold`` (droop over 34.1 us and the leakage behind it), ``follower_gain`` (IN to COL), ``column16`` (16 cells on one column with 1 pF and ideal read edges), ``write_history`` (a rewrite with the 20 ns strobe, read on the column) and ``pedestal``. A prediction more than 25 % away fails the comparison unless it stands in ``signoff/pending`` as ``sizing:FIGURE:CORNER`` with both numbers. The table is the comparison of the run of 2026-12-22.

================== ============ ========== ========== ======
Figure             Corner       Predicted  Measured   Off
================== ============ ========== ========== ======
node_cap_ff        tt           275.3      280.2      1.7 %
node_cap_ff        ss_cold_low  308.9      313.8      1.6 %
node_cap_ff        ff_hot_low   244.3      249.2      1.9 %
cell_leak_fa       tt           1.25       1.89       34 %
cell_leak_fa       ss_cold_low  0.28       0.46       40 %
cell_leak_fa       ss_hot_low   356.6      356.7      0.0 %
cell_leak_fa       ff_hot_high  358.9      361.2      0.6 %
cell_droop_mv      ss_hot_low   0.0394     0.0387     1.6 %
cell_droop_mv      ff_hot_high  0.0502     0.0492     1.9 %
follower_gain      tt           0.779      0.814      4.3 %
follower_gain      ff_hot_low   0.760      0.801      5.1 %
column_settle_ns   tt           26.48      26.34      0.5 %
column_settle_ns   ss_cold_low  25.76      28.12      8.4 %
column_settle_ns   ss_hot_low   28.52      28.68      0.6 %
column_settle_ns   ff_hot_high  28.07      28.08      0.0 %
column_settle_ns   ff_hot_low   28.26      27.95      1.1 %
column_settle_mv   ss_hot_low   0.53       0.72       27 %
column_settle_mv   tt           0.16       0.42       63 %
write_history_mv   ss_cold_low  0.0024     0.0032     24 %
write_history_mv   ss_hot_low   0.037      0.043      14 %
pedestal_sigma_mv  tt           3.55       4.81       26 %
================== ============ ========== ========== ======

``make compare`` prints every corner. The misses are listed in ``signoff/pending``, and they have three causes.

- The leakage at tt and ss_cold_low is about 1e-4 of what the droop limit allows, and the droop behind the measured figure is 0.2 uV or less over the hold, close to what the transient resolves. The hot corners, where leakage matters, agree within 1 %.
- The error 30 ns after the edge sits far down an exponential, so a time error of a fraction of a time constant becomes a large ratio. The time to settle within 1 mV agrees within 9 % at every corner. The model also leaves out the read cell's own tail, whose drain falls with the column and kicks the bias line. The line recovers more slowly than the column, and near 30 ns that recovery is most of what is left. The sizing stays on the safe side, because the margin of 1.5 ns covers it.
- The pedestal sigma of 30 samples has a standard error of about 13 %. With the same bench, seeds 2 to 5 gave 3.76, 3.55, 3.67 and 4.41 mV, and all 150 samples together 4.07 mV, 13 % from the prediction. The bench has one cell and its own bias diode a sample, so its spread includes the diode's, which a bank shares among its cells. The prediction includes it too.

The kT/C noise and the current ratio are predicted but not compared yet, because the noise bench and the power bench are pending.

Tests
-----

``make test`` runs the tool's tests in ``tests/cases/``: the specification reader (``spec.test``), the rules with hand calculations (``rules.test``), the ngspice runner, the kit files and the leakage against ``gmin`` (``measure.test``), and the comparison (``compare.test``). The leakage test is why the configuration sets ``gmin`` to 1e-17. At 1e-15 the storage node's leakage at tt read 7.9 fA against 4.2 fA at 1e-16, so most of it was numerical. Between 1e-17 and 1e-18 it moves by about 1 % at tt and by less than 0.01 % at ss_hot_low.
