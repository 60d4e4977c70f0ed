Pedestal of ``sca_cell``
========================

The pedestal row holds the cell-to-cell spread of the level that a cell reads for the same input. The ``pedestal`` bench writes 1.5 V with a 1 us strobe, turns the buffer on, reads the cell into 1 pF and prints the column level at 1.55 us as ``pedestal_mv``. The specification takes the sigma of 30 fixed-seed mismatch samples at the typical corner and allows 8 mV. ``VBIAS`` comes from a quarter-size diode fed with 30 uA, as in the other cell benches.

Most of the spread is the threshold mismatch of the follower ``MF`` (10 um by 0.5 um). The design note of ``sca_cell`` estimates it at about 4.4 mV. The tail mismatch adds little, because the follower's gate-source voltage moves only with the square root of its current, and the charge that the top switch leaves on the storage node does not depend on the signal.

Runs
----

Every run below was made on 2026-12-22 with the hand sizes of ``spec/sca_cell_sizes.tcl``, on the netlist that Magic extracted from the drawn cell unless it says schematic.

The sign-off itself, ``signoff run signoff/tutam.toml``, met the row with 5.07 mV at tt.

``signoff sim signoff/tutam.toml pedestal --corner tt,ss_cold_low,ss_hot_low,ff_hot_high,ff_hot_low --samples 30`` ran the same 30 samples at every CI corner. The row binds only at tt, and the other corners are given for reference.

============= ======================= ===========
Corner        level of 30 samples (V) sigma (mV)
============= ======================= ===========
tt            1.7195 to 1.7409        5.07
ss_cold_low   1.4058 to 1.4271        5.04
ss_hot_low    1.4363 to 1.4577        5.04
ff_hot_high   2.0437 to 2.0649        5.15
ff_hot_low    1.5378 to 1.5590        5.04
============= ======================= ===========

The corners barely move the sigma, which fits a spread set by threshold mismatch rather than by the current or the mobility.

Sampling spread
---------------

The schematic netlist gave a smaller figure at the default seed, 3.87 mV, and we checked whether extraction adds mismatch. It does not. The extracted netlist numbers its devices differently, so each device gets another draw, and a sigma from 30 samples has a standard error of about 13 %. Three more seeds, with ``--seed 2``, ``--seed 3`` and ``--seed 4`` on ``signoff sim signoff/tutam.toml pedestal`` with and without ``--schematic``, gave the following.

======= ================ ===============
Seed    extracted (mV)   schematic (mV)
======= ================ ===============
default 5.07             3.87
2       5.39             3.96
3       4.55             4.99
4       4.37             4.35
======= ================ ===============

The root mean square over the four seeds is 4.86 mV extracted and 4.32 mV on the schematic, within about 10 % of the 4.4 mV estimate. The worst of the eight, 5.39 mV, leaves 2.6 mV to the limit. The sign-off keeps the default seed, so its figure does not change between runs.
