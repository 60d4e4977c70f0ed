CACE characterisation
=====================

The bank's datasheet is a CACE 2.x datasheet, ``cace/sca_bank16.yaml``, written by ``tutam size`` from the parameter set, the design specification and the rows of ``signoff/tutam.toml`` with its locked limits. It sweeps every bench of the bank over the process corners, the temperature range and the supply range of the specification, and runs mismatch samples where matching matters. CACE runs the same ngspice decks as the sign-off, so the two must give the same figure at the same corner and seed, and ``tutam agree`` checks that they do.

Datasheet
---------

Each CACE parameter is one bench of ``benches/``. Its spec entries are the rows whose figure that bench prints, with the row's limit, and a stretch row's limit is marked ``fail: false``. CACE scales a limit by the prefix of its ``unit``, while our benches print in mV, ns and %, so the unit goes in the display name and not in ``unit``.

================= ==================== =========================================================================
Parameter         Template             Conditions
================= ==================== =========================================================================
read              ``read.sch``         corner, temperature and supply, 27 runs
read_mismatch     ``read.sch``         tt, 27 °C, 3.3 V, mismatch on, seeds 1 to 30
hold              ``hold.sch``         corner, temperature and supply, 27 runs
power             ``power.sch``        corner, temperature and supply, 27 runs
pedestal_mismatch ``pedestal.sch``     tt, 27 °C, 3.3 V, mismatch on, seeds 1 to 30, sigma by ``sigma.py``
noise             ``noise.sch``        tt, 27 °C, 3.3 V: the trnoise transient, one run
noise_static      ``noise_static.sch`` corner, temperature and supply, 27 runs
================= ==================== =========================================================================

The default conditions come from the specification: 0, 27 and 85 °C, 3.0, 3.3 and 3.6 V, and the processes of the sign-off corners, each with the passives that its corners give it (tt typical, ss high, ff low). The datasheet names the rows of the specification that have no template yet (the cell pitch and the gain-cell rows) in a comment, and each has its row in ``signoff/pending``.

``cace/sca_bank16_ci.yaml`` is the same datasheet cut down to the read bench at ss_hot_low, the corner that sets the settling. Both files are committed, and the sign-off's rebuilt check fails when they differ from the ones that ``tutam size`` has just written. After a change of the specification, of the rows or of a template, copy ``build/sizes/sca_bank16*.yaml`` into ``cace/``.

Templates
---------

CACE 2.13 substitutes its conditions only into xschem testbenches, so each template in ``cace/templates/`` is a schematic holding a single code block. The block sets the mismatch switch and the seed, includes ``corner_tt.spice``, ``corner_ss.spice`` or ``corner_ff.spice`` (the continuous models of the PDK with the passives of that process, the same files the sign-off includes), sets the temperature and ``vdd``, and includes the bank netlist that CACE has just written from ``xschem/``, the lead-in and the lead-out, and the sign-off's own deck from ``benches/``. The deck's control block runs first, and the template's own block then echoes the deck's figures into the data file that CACE reads. The echo line is the one list of a template's figures: ``tutam size`` reads it to fill ``variables``, and it fails when a row's figure is missing from it. A template writes its data file only when the transient has reached the deck's ``tstop``. ngspice goes on through the deck's control block after a transient that stopped on a time step too small, and the figures that the deck set to zero before its measurements would then stand in the data file as a clean read. Without the file, CACE marks the parameter as failed and ``tutam agree`` stops on the missing file. ``tests/cases/cace_guard.sh`` runs the control block of each template on a small RC deck, once to its ``tstop`` and once to half of it. The power template adds the average readout current with the buffers always on (``allon_ua``) and with power cycling (``cycled_ua``), for the plots.

The decks include their parameter files through ``$ROOT``, which the sign-off sets for its own runs. CACE doesn't, so ``make agreement`` and ``make characterise`` set ``ROOT`` to the repository before calling CACE, and ngspice expands it. CACE netlists the bank with ``xschem/xschemrc`` from inside ``xschem/``, which is why the rc file looks for the sizes relative to its own folder.

Agreement with the sign-off
---------------------------

``tutam agree`` reads every run of a CACE run folder: the conditions, the data file and the figure list of the parameter's template. A run whose process, temperature and supply match a sign-off corner, with mismatch off, is compared figure by figure with the sign-off's ``values.csv`` at that corner on the schematic. A row with samples is compared as the sample sigma of CACE's runs against the sign-off's sigma. Runs at the other 22 points of the sweep have no sign-off figure and are counted, not compared. The check fails on a figure farther apart than its tolerance, on a sign-off figure missing at the corner, on a missing, doubled or unreadable file, and when nothing at all could be compared.

==================== ================================== =============================================================
Figure               Tolerance                          Reason
==================== ================================== =============================================================
most figures         2 % of the sign-off figure         same deck and netlist, the cells in another order in the
                                                        netlist, and six digits in CACE's data file
settling errors      2 % and 20 uV                      read at one instant, so a moved time step shows
droop                2 % and 20 nV                      a droop of a few uV
misread counts       exact                              a count
kT/C noise           15 %                               trnoise draws anew in every run, and two rms figures of 400
                                                        samples differ by about 5 % (one sigma)
==================== ================================== =============================================================

A swapped corner moves the turn-on time or the INL by 5 % or more, so it stands far outside 2 %. The first comparisons were exact: the read bench at ss_hot_low gave the same five figures in CACE as in the sign-off to the six digits CACE keeps (``make agreement`` on commit 2cc565c against the sign-off figures of the last full ``signoff run``).

Since the lead rows are drawn, the sign-off puts their extracted netlists into the read, hold and power decks, while the bank stays on its schematic. The templates first included the lead rows' schematics, and in the clean-clone CI of 21ad556 the turn-on time at ss_hot_low came out 20.18 ns in CACE against 20.83 ns in the sign-off, 3.1 % apart: the wiring capacitance of the extracted lead-in slows the token into cell 0, whose read set the figure. The templates now include the netlists that the sign-off has just extracted (``build/signoff/tutam/netlists/``), and ``make agreement`` on that clone's build then gave all five figures to the six digits CACE keeps. Tightening the solver did not close the gap, which is how the cause was found: at 2e-3 relative tolerance with bypass off, at 1e-3 with bypass on, and at a 1 ns step, the two decks stayed 0.7 to 0.9 ns apart.

CI runs ``make agreement`` after the sign-off: one CACE simulation of the read bench at ss_hot_low, then ``tutam agree`` against the ``values.csv`` that the sign-off has just written. The whole datasheet runs outside CI with ``make characterise``.

Results
-------

``make characterise CACE_JOBS=6`` ran on 2026-12-23 on the tree of commit 9d8ec14, on the bank schematic. The CACE run is ``RUN_2026-12-23_05-29-04``, and its tables and plots are in the design note "CACE run RUN_2026-12-23_05-29-04" (``doc/cace_sweep.rst``, written by ``tutam summary``; the plots are in ``doc/cace/``). The whole target took 132 min 43 s of wall time and 654 core-minutes on the shared 8-core machine, with six simulations at once. A sign-off spec run shared the cores for its first 22 minutes and a clean-clone CI for its last 63, so it will be shorter on a quiet machine. Most of it is the 57 runs of the read bench, about 6 minutes each with the default solver, and the 30 mismatch samples of the read bench.

Every parameter passed in CACE, at each of the 27 points of its sweep:

=============================== ======================================== ====================================
Figure                          Over the sweep                           The specification's limit
=============================== ======================================== ====================================
settling error at 30 ns         0.180 mV to 0.438 mV, most at ss, 85 °C,  at most 2 mV
                                3.6 V
turn-on time                    17.16 ns to 19.92 ns                     at most 66.7 ns
endpoint INL                    0.243 % to 0.593 %, most at ss, 0 °C,    at most 1 %
                                3.0 V
misread cells                   0 in the read and in the read after       0
                                the hold
droop over the 34.1 us hold     1.20 uV to 2.30 uV, most at ff, 3.6 V    at most 2 mV
current ratio                   6.49 to 6.73                             at least 4
readout current, cycled         417 uA to 462 uA, against 2806 uA to     (no row)
                                2997 uA with the buffers always on
static kT/C case against        at most 0.0075 %, at ss, 85 °C, 3.0 V    at most 2 %
sqrt(kT/C)
=============================== ======================================== ====================================

The 30 mismatch samples of the read bench at tt, 27 °C and 3.3 V give an INL of 0.377 % to 0.821 % (mean 0.581 %, against 0.356 % without mismatch) and no misread, so the worst sample stays 0.18 % below the 1 % limit. The settling error of the samples stays within 0.219 mV to 0.303 mV. The pedestal of 30 samples of the cell has a sigma of 3.33 mV against the limit of 8 mV (the sign-off's row is judged on the extracted cell, 4.81 mV). The trnoise transient gave 117.0 uV at tt, and the static case 112.5 uV to 145.5 uV over the sweep.

``tutam agree`` compared 72 figures at the five sign-off corners with the figures of a ``signoff run --only spec`` of the same commit and with the runs outside the sign-off (``build/cace/outside``). All agreed: the figures of the read, hold, power and static noise benches to the digits that CACE keeps, the pedestal sigma within 0.01 %, and the kT/C noise within 0.96 %. The other 458 figures stand at points that the sign-off doesn't run, so they have nothing to be compared with.

An earlier sweep of the same datasheet (``RUN_2026-12-23_04-21-16``, stopped after 64 minutes) found two points where the sign-off's own decks went wrong, neither of them at a CI corner:

- With KLU, the read bench stopped on a time step too small at 251 ns at ss, 0 °C, 3.3 V. ngspice went on through the control block, and the template wrote the zeros that the deck sets before its measurements into the data file, so CACE took the run as a clean read. The read bench now uses the default solver, which runs through there (0.199 mV, 0.427 %) and gives the figures of the CI corners within 2e-5 of those with KLU (the INL at ss_cold_low moved most, from 0.592821 % to 0.592811 %). Each transient template now writes no data file from a transient that stopped short (see Templates). The stop came from the operating point, not from KLU as such: KLU found none with the storage nodes floating, and the transient fallback left a top plate at 615 V. The bank benches now start with every strobe and ``ALLON`` high, and the read and hold benches run with KLU again (design note "The 16-cell bank", Solver). This sweep has not been run again with those decks; the read bench ran through at ss, 0 °C, 3.3 V and its neighbours with ``signoff sim``.
- With its 20 ns maximum step, the hold bench lost the token of its readout between cells 0 and 1 at ff, 27 °C, 3.6 V and misread 11 cells, with KLU and with the default solver alike. At the same point, reltol 1e-4 with trtol 1 read all 16 cells, and so did a 5 ns maximum step, which the hold bench now takes. So the loss was the integration, not the register. In the sweep above, that point reads all 16 cells with 2.29 uV of droop.

The clocked hold of the design note "Characterisation of the bank" ran with the 20 ns step, and the crossings ran the read bench with KLU and the hold bench with the 20 ns step. All of them read every cell, but they were not run again with the new decks.
