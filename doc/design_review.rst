Design review findings
======================

The architecture was reviewed before any cell was drawn, and the findings below are kept here with the test or run that covers each one. A finding whose part is not built yet names its row in ``signoff/pending``, and that row stays until the part and its test exist.

Review of the architecture
--------------------------

== ======== ================================================ ================================================ ======================================================
No Severity Failing case                                     Fix                                              Test or run
== ======== ================================================ ================================================ ======================================================
1  serious  Follower source floats at the previous output    PMOS clamp of the source to ``VDD`` while ``EN`` ``MC`` is drawn in ``sca_cell`` and checked by LVS. The
            while off; a 200 fF cell read 10 mV apart for    is low, and ``RST`` at power-up                  pattern bench at tt and ss_cold_low is pending as
            two histories                                                                                     ``unbuilt:bench:inl`` and ``tutam:spec:misread_cells``
2  serious  OR fault tied high can't lower the current       Short the look-ahead input (token n+f) to        pending as ``unbuilt:fault:or_lookahead``
            ratio                                            ``VSS`` in ``pc_cell``
3  serious  Current ratio written as ``ALLON`` low over      Enables tied high over power cycling, as the     locked limit ``current_ratio`` (min 4). Power bench and
            high, about 0.18                                 locked limits say                                the swapped-runs test pending as ``unbuilt:bench:power``
4  serious  ``ALLON`` as a set input leaves the enables      ``EN = Q OR ALLON``; ``RST`` the only            pending as ``unbuilt:cell:pc_cell`` and
            inverted after release                           asynchronous input                               ``unbuilt:bench:power``
5  serious  Banks can't be chained                           ``TLAST`` and ``TFIRST`` outputs, chain rule     pending as ``unbuilt:cell:sca_bank16`` and
                                                                                                              ``unbuilt:bench:two_bank``
6  serious  Nothing in the storage-C rule set C; leakage of  Noise target, charge-sharing bound, 100 fF       hand C of 250 fF from kT/C in the design note of
            a schematic switch has no junction               floor, leakage with drawn junctions              ``sca_cell``. Sizing unit test pending as
                                                                                                              ``unbuilt:tool:size``, droop cross-check as
                                                                                                              ``unbuilt:check:droop``
7  serious  Tail sized into 1 pF alone takes 43 ns in the    Count the bank's column, the read switch and the hand derivation with 0.2 pF, 1 kOhm and 2.5 ns in the
            bank                                             clock-to-switch delay                            design note of ``sca_cell``. Read bench and the
                                                                                                              quarter-bias fault pending as ``unbuilt:bench:read``
                                                                                                              and ``unbuilt:fault:quarter_bias``
8  serious  f = 2 for any hold-off, ratio near 4             ``f = 1 + ceil(max(0, t_holdoff -                sizing unit tests pending as ``unbuilt:tool:size``,
                                                             t_enable_off) / T_clk)`` and a quarter-size      power bench at ff_hot_high as ``unbuilt:bench:power``
                                                             bias branch
9  serious  Clocked 34.1 us hold takes 30 to 36 minutes a    Stopped clock in the CI hold bench, INL and      ``.ci/run`` prints its wall time. Stopped-clock hold
            corner                                           pattern in one transient, clocked hold outside   pending as ``unbuilt:bench:hold``, clocked hold as
                                                             CI                                               ``unbuilt:bench:clocked_hold``
10 minor    Default gmin gives about 4 pA of numerical       ``gmin=1e-15`` in the ``[spice]`` options of     ``signoff/tutam.toml`` sets it for every run. The check
            leakage on the storage node                      the configuration                                that the hold figure moves by less than 10 % for one
                                                                                                              more decade is pending with ``unbuilt:bench:hold``
11 minor    Negative thermal noise of an on nfet_g5v0d10v5,  On switches replaced by their operating-point    pending as ``unbuilt:bench:noise``
            trnoise differs between runs                     resistance, statistical tolerance
12 minor    INL grows with follower length                   Minimum follower length, ``VR`` near 1.4 V       follower at 0.5 um and ``VR`` at 1.4 V in the sizes,
                                                                                                              headroom in ``follower_op``. INL bench at both lengths
                                                                                                              pending as ``unbuilt:bench:inl``, sizing test as
                                                                                                              ``unbuilt:tool:size``
13 minor    A negative figure meets a lone max               Benches print magnitudes, turn-on and leakage    the pedestal row is a sigma of a positive level. The
                                                             from node voltages and source currents           benches with a lone max are pending with the bank
== ======== ================================================ ================================================ ======================================================

Second round
------------

The second round added the lead-in and tail stages, the ``IREF`` statement, the write gate of the cell, the slow hot corner and new rules for the tail and the write switches.

===== ======== ================================================ ================================================ ======================================================
No    Severity Failing case                                     Fix                                              Test or run
===== ======== ================================================ ================================================ ======================================================
R2-1  serious  The first bank has nothing to drive ``TPREV``,   ``sca_leadin`` of b_bias stages in front of the  pending as ``unbuilt:cell:sca_bank16`` and with every
               so its bias turns on only after its last read    first bank, ``sca_leadout`` of f stages behind   bank bench (``unbuilt:bench:read``, ``hold``,
                                                                the last                                         ``power``)
R2-2  serious  The next bank's ``IREF`` branch kicks the        The datasheet states the branch error 25 ns      pending as ``unbuilt:bench:two_bank`` and
               shared gate line, about 3.4 mV at 30 ns          after another branch steps, and the ``IREF``     ``unbuilt:check:cace``
                                                                wire capacitance
R2-3  serious  The tail rule spent all of 2 mV on an isolated   Read buffer breaks before make, 1 mV for the     pending as ``unbuilt:tool:size`` (sizing test at all
               step, and overlapping read switches double the   isolated step counted from the clock edge, rule  five corners) and ``unbuilt:bench:read``
               error                                            at every CI corner
R2-4  serious  The CI budget did not close on two cores         The read bench carries settling, turn-on, INL    ``.ci/run`` prints its wall time. The read bench is
                                                                and pattern; measured run times replace the      pending as ``unbuilt:bench:read``
                                                                estimates
R2-5  minor    Write switches sized cold are slow hot           Size them at ss, 3.0 V, at both 0 °C and 85 °C,  ``write_history`` on the extracted cell at ss_cold_low
                                                                keeping the wider result                         and ss_hot_low (design note of ``sca_cell``): 0.16 mV
                                                                                                                 and 0.81 mV at 20 ns, 0.1 mV reached near 22 ns and
                                                                                                                 25 ns. The sizing is pending as ``unbuilt:tool:size``
===== ======== ================================================ ================================================ ======================================================

Cases of the second reading
---------------------------

Four cases were found by reading the plan after the second round, with nothing simulated. Each held for the plan, and each is now either handled in the cell or written into the pending row of the part that will carry it.

== ================================================ ================================================ ======================================================
No Failing case                                     Fix                                              Test or run, and state
== ================================================ ================================================ ======================================================
1  Reads only from the ends of the range, where     Step from each end of the range to mid-scale     not built yet. The rule is in ``unbuilt:bench:read``
   one device of the read switch is well on;        samples of 1.0 V to 2.0 V and report the worst
   mid-scale reads may miss 2 mV at 30 ns           error at 30 ns
2  A cell written while its enable is still high    The write gate (``MEW``, ``MCW``) holds the      handled in ``sca_cell``. ``enable_history`` on the
   samples with its clamp off and reads with an     buffer off while ``WT`` is high, and ``RST``     extracted cell gives 0.52 mV to 0.81 mV over the five
   offset                                           follows every readout                            CI corners, against about 40 mV without the gate. The
                                                                                                     stop at stage 15 is in ``unbuilt:bench:read``
3  No write strobe is specified, and nothing sizes  The shortest strobe is an input of the design    measured on the cell with ``write_history`` (25 ns
   the write switches for speed                     specification, and the switches are sized for    needed at ss_hot_low). The rule is pending as
                                                    it at the slow corners                           ``unbuilt:tool:size``
4  Slow transistors at 85 °C are in no run, though  ss_hot_low is now a CI corner of the locked      every row and cell bench runs there now (pedestal
   settling is slower there                         specification, and the tail is sized at every    sigma 5.04 mV, tail headroom 0.29 V). The read bench
                                                    corner                                           and the tail rule are pending as ``unbuilt:bench:read``
                                                                                                     and ``unbuilt:tool:size``
== ================================================ ================================================ ======================================================
