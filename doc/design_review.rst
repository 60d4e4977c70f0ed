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
6  serious  Nothing in the storage-C rule set C; leakage of  Noise target, charge-sharing bound, 100 fF      hand C of 250 fF from kT/C in the design note of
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
