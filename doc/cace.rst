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

CI runs ``make agreement`` after the sign-off: one CACE simulation of the read bench at ss_hot_low, then ``tutam agree`` against the ``values.csv`` that the sign-off has just written. The whole datasheet runs outside CI with ``make characterise``.
