Pedestal of ``sca_cell``
========================

The pedestal row holds the cell-to-cell spread of the level that a cell reads for the same input. The ``pedestal`` bench writes 1.5 V with the 20 ns strobe of the design specification, turns the buffer on, reads the cell into 1 pF and prints the column level at 1.55 us as ``pedestal_mv``. The specification takes the sigma of 30 fixed-seed mismatch samples at the typical corner and allows 8 mV. ``VBIAS`` comes from a quarter-size diode fed with a quarter of the tail current, as in the other cell benches.

Most of the spread is the threshold mismatch of the follower ``MF``. The thresholds of the tail and of the bias diode add through the tail current, which moves the follower's gate-source voltage by the current's change over gm. The charge that the top switch leaves on the storage node adds well under 0.1 mV.

Runs
----

Every run below was made on 2026-12-22 on the netlist that Magic extracted from the drawn cell, unless it says schematic. The first set used the sizes of the sizing tool (follower 13.5 um, tail 26.5 um, an 11.06 um plate, ``VR`` at 1.34 V), which the sign-off uses now. The second set used the earlier hand sizes (follower 10 um, tail 20 um, an 11 um plate, ``VR`` at 1.4 V).

Sizes of the tool
~~~~~~~~~~~~~~~~~

The sign-off itself, ``signoff run signoff/tutam.toml``, met the row with 4.81 mV at tt. ``signoff sim signoff/tutam.toml pedestal --corner tt,ss_cold_low,ss_hot_low,ff_hot_high,ff_hot_low --samples 30`` ran the same 30 samples at every CI corner. The row binds only at tt, and the other corners are given for reference.

============= ======================= ===========
Corner        level of 30 samples (V) sigma (mV)
============= ======================= ===========
tt            1.6384 to 1.6577        4.81
ss_cold_low   1.3344 to 1.3536        4.78
ss_hot_low    1.3655 to 1.3847        4.78
ff_hot_high   1.9515 to 1.9710        4.96
ff_hot_low    1.4548 to 1.4740        4.79
============= ======================= ===========

The schematic gave 3.33 mV at tt. With ``--seed 2`` to ``--seed 5`` the extracted cell gave 3.76, 3.55, 3.67 and 4.41 mV, and all 150 samples of the five seeds together 4.07 mV. The sizing tool predicts 3.55 mV from the kit's matching constant, as the design note "Sizing" describes.

Hand sizes
~~~~~~~~~~

The sign-off met the row with 5.07 mV at tt. The same command as above gave the following.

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

With the hand sizes the schematic gave a smaller figure at the default seed, 3.87 mV, and we checked whether extraction adds mismatch. It does not. The extracted netlist numbers its devices differently, so each device gets another draw, and a sigma from 30 samples has a standard error of about 13 %. Three more seeds, with ``--seed 2``, ``--seed 3`` and ``--seed 4`` on ``signoff sim signoff/tutam.toml pedestal`` with and without ``--schematic``, gave the following.

======= ================ ===============
Seed    extracted (mV)   schematic (mV)
======= ================ ===============
default 5.07             3.87
2       5.39             3.96
3       4.55             4.99
4       4.37             4.35
======= ================ ===============

The root mean square over the four seeds is 4.86 mV extracted and 4.32 mV on the schematic, within about 10 % of the 4.4 mV estimate. The sign-off keeps the default seed, so its figure does not change between runs.

The bench has one cell and its own bias diode in each sample, so the spread it measures includes the diode's threshold, which moves the tail current of the cell. In a bank the diode is shared by all 16 cells and adds nothing to the cell-to-cell spread, so the row is pessimistic by that term, about 2.4 mV in quadrature with the hand sizes.
