kT/C noise of a held sample
===========================

A sample held on the storage node carries the thermal noise of the write switches that were on until the strobe ended, about sqrt(kT/C) for the node's capacitance in the write phase. The kit gives a fully-on nfet_g5v0d10v5 less thermal noise than its channel resistance would, and sometimes a negative density, so ``.noise`` with the real switches reads low. We therefore measure the noise in two steps, both in ``benches/noise.spice``.

Static case
-----------

The deck takes the cell's operating point in the write phase (``WT`` high, ``IN`` at 1.5 V), reads the resistance of the top-plate switch and of the bottom-plate transmission gate with ``tf``, and the node's capacitance from the admittance at ``TP`` at 1 MHz. It then builds a circuit of its own from two resistors and that capacitance, at the corner's temperature, and runs ``.noise`` on it from 10 kHz to 100 THz, more than four decades either side of the loop's corner near 200 MHz. The integrated noise must lie within 2 % of sqrt(kT/C) (row ``static_error_pct``), and a negative or nan density anywhere in the band, or a capacitance or resistance that is not positive, stops the deck before it prints a figure. This part takes about 2 s, so CI runs it alone as the bench ``noise_static`` (``benches/noise_static.spice`` includes the deck with ``events=0``).

Transient with trnoise
----------------------

The rest of the deck puts one trnoise source in series with ``VR`` and one with ``IN``, each with the low-frequency density of its resistor in the static case, and writes and holds the real cell 400 times (20 ns strobes, 8 ns holds, 0.2 ns strobe edges). Trnoise steps at a twentieth of the loop's time constant, which takes about 1 % off the rms. The rms of the held level over 399 writes is ``ktc_noise_uv``, with a relative standard error of about 3.5 %. The strobe edges are fast because the sources keep the on-state density while the top switch opens; a 2 ns edge read 9 % low. ``WT`` is a behavioural source, because pulse breakpoints that fall near those of trnoise stopped every transient. Gear integration at ``reltol=1e-4`` keeps the numerical wander of the held level at about 22 uV rms with the sources off (70 uV at the default reltol).

Trnoise draws anew in every run, whatever the seed, so the figure is statistical. The transient also stopped on "Timestep too small" in one run of eight, which is why it runs outside CI from ``signoff/characterise.toml`` and the locked stretch row ``ktc_noise_uv`` is unmeasured in CI (``signoff/pending``).

Figures
-------

Runs of ``signoff sim`` with the bench in a scratch configuration that is now ``signoff/characterise.toml``, on the schematic, one run a corner (the extracted row at tt without ``--schematic``):

============= ========== ========== ======== ========== ============ ============ ==========
Corner        Top (Ohm)  Bottom     C (fF)   static     static error ktc_noise_uv prediction
                         (Ohm)               (uV)       (%)          (uV)         (uV)
============= ========== ========== ======== ========== ============ ============ ==========
tt            1755.7     899.13     264.68   125.12     0.0060       123.02       122.68
ss_cold_low   2682.1     1621.0     298.11   112.47     0.0069       108.40       110.48
ss_hot_low    3417.4     1639.6     298.02   128.80     0.0075       127.38       126.50
ff_hot_high   1578.1     742.86     233.51   145.51     0.0056       142.73       142.36
ff_hot_low    2578.2     1144.0     233.57   145.49     0.0062       142.83       142.26
tt, extracted                       281.55   121.31     0.0059       124.76
============= ========== ========== ======== ========== ============ ============ ==========

A second run at tt gave 128.87 uV on the schematic and 130.94 uV extracted, 4.6 % and 4.8 % above the first, which is what two runs of 400 samples differ by. The prediction of ``tutam size`` takes sqrt(kT/C) on the hold capacitance ``node_cap_ff``, which is larger than the write-phase capacitance, so the static case lies 1.8 % to 2.3 % above it and the transient within -1.9 % and +5 %.

The real switches
-----------------

``benches/noise_switch.spice`` runs the same ``.noise`` with the real, fully-on switches, and stays in the project as the case that shows the kit's trap (stretch row ``switch_noise_uv``, outside CI). It read 11 % to 24 % below sqrt(kT/C) (102.27 uV at tt, 98.47 to 128.96 uV at the other corners), with a low-frequency density of 55 % to 77 % of the thermal density of the same resistances. The total density stayed positive, but a fully-on inverter nfet (``XMI1N``) gave a negative share at every schematic corner but ss_hot_low.

Tests
-----

``tests/cases/noise_bench.sh`` runs the deck on a fake cell of ideal switches (2 kOhm, 1 kOhm and 250 fF) with ``events=0``: the static figures within 1 % of the hand values, a static error of 1.9 % passing and of 2.1 % failing the row's limit, a negative resistance, a nan density, a cell without ``TP``, and a missing or garbled parameter file stopping the deck. The transient is not run there, because its figure is random.
