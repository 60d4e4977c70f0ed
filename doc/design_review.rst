Design review findings
======================

The architecture was reviewed before any cell was drawn, and the findings below are kept here with the test or run that covers each one. A finding whose part is not built yet names its row in ``signoff/pending``, and that row stays until the part and its test exist.

Review of the architecture
--------------------------

== ======== ================================================ ================================================ ======================================================
No Severity Failing case                                     Fix                                              Test or run
== ======== ================================================ ================================================ ======================================================
1  serious  Follower source floats at the previous output    PMOS clamp of the source to ``VDD`` while ``EN`` ``MC`` is drawn in ``sca_cell`` and checked by LVS.
            while off; a 200 fF cell read 10 mV apart for    is low, and ``RST`` at power-up                  The bank's ``read`` bench writes the pattern, reads,
            two histories                                                                                     writes the complement and reads again, and no cell is
                                                                                                              misread at any of the five corners on the schematic
                                                                                                              (row ``misread_cells``). The extracted bank is pending
                                                                                                              as ``tutam:spec:misread_cells``
2  serious  OR fault tied high can't lower the current ratio Short the look-ahead input (token n+f) to        fault ``or_lookahead`` in the ``pc_cell`` master
                                                             ``VSS`` in ``pc_cell``                           schematic; the ``power`` bench then gives a ratio of
                                                                                                              1.6 and fails ``current_ratio`` (figures in the design
                                                                                                              note "The 16-cell bank"). The layout half waits for
                                                                                                              the layout of ``pc_cell``
3  serious  Current ratio written as ``ALLON`` low over      Enables tied high over power cycling, as the     the ``power`` bench divides the readout with ``ALLON``
            high, about 0.18                                 locked limits say                                high by the cycled one (row ``current_ratio``, min 4).
                                                                                                              ``make compare`` holds it within 10 % of the bench's
                                                                                                              own hand value (16 + x)/(2 + x) at tt, and
                                                                                                              compare.test fails the two runs swapped
4  serious  ``ALLON`` as a set input leaves the enables      ``EN = Q OR ALLON``; ``RST`` the only            ``pc_cell`` has it so, and ``toggle`` raises and
            inverted after release                           asynchronous input                               releases ``ALLON`` in mid-readout and resets in
                                                                                                              mid-readout with no wrong period at five corners
                                                                                                              (row ``toggle_errors``). The ``power`` bench runs
                                                                                                              ``ALLON`` high, ``RST`` inside it, ``ALLON`` low and a
                                                                                                              readout of alternate full-scale cells (row
                                                                                                              ``release_settle_mv``, max 2 mV)
5  serious  Banks can't be chained                           ``TLAST`` and ``TFIRST`` outputs, chain rule     ``sca_bank16`` has the ports, buffered, with widths
                                                                                                              from b_bias and f (bank.test checks the taps). The
                                                                                                              bench ``two_bank`` chains two banks through a lead-in
                                                                                                              and a tail on one IREF source model and reads every
                                                                                                              cell within 2 mV at the five corners on the
                                                                                                              schematics, worst 0.83 mV at ss_hot_low (outside CI,
                                                                                                              design note "Two banks on one IREF source"). The
                                                                                                              extracted run waits for the layout
6  serious  Nothing in the storage-C rule set C; leakage of  Noise target, charge-sharing bound, 100 fF       tests/cases/rules.test (every bound, the plate at
            a schematic switch has no junction               floor, leakage with drawn junctions              every corner's MIM figures) and
                                                                                                              tests/cases/measure.test (a top switch of no width
                                                                                                              fails, leakage with the drawn junction). The report of
                                                                                                              tutam size prints every bound. The bank's droop       
                                                                                                              cross-check is pending as ``unbuilt:check:droop``
7  serious  Tail sized into 1 pF alone takes 43 ns in the    Count the bank's column, the read switch and the tutam size counts the column of 16 cells, the read
            bank                                             clock-to-switch delay                            switch at each level, the read cell's source node and
                                                                                                              the delay from the clock edge; rules.test gives 0 and
                                                                                                              1 kOhm of switch different currents. The 16-cell
                                                                                                              column bench ``column16`` holds it within 1 mV at 30
                                                                                                              ns at every corner (row ``column_settle_mv``). The
                                                                                                              bank's ``read`` bench alternates 0.5 V and 2.5 V cells
                                                                                                              and holds 2 mV at every corner, and the fault
                                                                                                              ``quarter_bias`` makes it fail ``settle_error_mv`` by
                                                                                                              hundreds of mV
8  serious  f = 2 for any hold-off, ratio near 4             ``f = 1 + ceil(max(0, t_holdoff - t_enable_off)  rules.test: a 2 ns hold-off against a 3 ns enable
                                                             / T_clk)`` and a quarter-size bias branch        delay gives f = 1, a 4 ns one f = 2, and the current
                                                                                                              ratio against (16 + x)/(2 + x). ``timing`` measures
                                                                                                              t_enable_off at least 1.0 ns past t_holdoff (row
                                                                                                              ``enable_margin_ns``), so f = 1, and ``make compare``
                                                                                                              checks that the measured times give the tool's b, f
                                                                                                              and b_bias. tutam size predicts a ratio of 7.19, and
                                                                                                              the ``power`` bench gives 6.4 to 6.7 over the five
                                                                                                              corners
9  serious  Clocked 34.1 us hold takes 30 to 36 minutes a    Stopped clock in the CI hold bench, INL and      ``.ci/run`` prints its wall time. The ``hold`` bench
            corner                                           pattern in one transient, clocked hold outside   stops ``CLK`` with a 20 ns maximum step, and the
                                                             CI                                               ``read`` bench carries INL and the pattern; their wall
                                                                                                              times are in the design note "The 16-cell bank". The
                                                                                                              clocked hold ran outside CI at the three hot corners
                                                                                                              on the schematic in 13.5 to 15 minutes a corner, and
                                                                                                              its droop is within 0.06 uV of the stopped-clock hold
                                                                                                              (design note "Characterisation of the bank")
10 minor    Default gmin gives about 4 pA of numerical       ``gmin=1e-15`` in the ``[spice]`` options of the ``signoff/tutam.toml`` and every deck of tutam size
            leakage on the storage node                      configuration                                    use ``gmin=1e-17``, because measure.test showed the
                                                                                                              leakage at tt moving from 7.9 fA to 4.2 fA between
                                                                                                              1e-15 and 1e-16. Between 1e-17 and 1e-18 it moves by
                                                                                                              under 10 % at tt and ss_hot_low (measure.test). The
                                                                                                              bank's ``hold`` bench has not been run a decade lower
11 minor    Negative thermal noise of an on nfet_g5v0d10v5,  On switches replaced by their operating-point    ``noise_static`` holds the resistor case within 2 % of
            trnoise differs between runs                     resistance, statistical tolerance                sqrt(kT/C) in CI (0.006 % or less), and a negative or
                                                                                                              nan density stops it (noise_bench.sh). The trnoise
                                                                                                              figure runs outside CI, 108 to 143 uV, and CACE gave
                                                                                                              121.6 uV at tt against the sign-off's 127.0 uV, inside
                                                                                                              the 15 % statistical tolerance. ``noise_switch`` stays
                                                                                                              as the real-switch case, 11 % to 24 % low (design note
                                                                                                              "kT/C noise of a held sample")
12 minor    INL grows with follower length                   Minimum follower length, ``VR`` near 1.4 V       the follower stays at ``l_min`` in the schematic and
                                                                                                              in tutam size (rules.test), ``VR`` comes from headroom
                                                                                                              at every corner (1.34 V). The bank's INL is under
                                                                                                              1 % at every corner (row ``inl_pct``); a run at both
                                                                                                              follower lengths has not been made
13 minor    A negative figure meets a lone max               Benches print magnitudes, turn-on and leakage    the pedestal row is a sigma of a positive level. The
                                                             from node voltages and source currents           bank benches print magnitudes of node voltages and
                                                                                                              supply currents, and bank_benches.sh runs them on
                                                                                                              fake banks with known figures
== ======== ================================================ ================================================ ======================================================

Second round
------------

The second round added the lead-in and tail stages, the ``IREF`` statement, the write gate of the cell, the slow hot corner and new rules for the tail and the write switches.

===== ======== ================================================ ================================================ ======================================================
No    Severity Failing case                                     Fix                                              Test or run
===== ======== ================================================ ================================================ ======================================================
R2-1  serious  The first bank has nothing to drive ``TPREV``,   ``sca_leadin`` of b_bias stages in front of the  ``read``, ``hold`` and ``power`` drive the bank through
               so its bias turns on only after its last read    first bank, ``sca_leadout`` of f stages behind   ``sca_leadin`` and ``sca_leadout``, as the first and
                                                                the last                                         only bank of a chip
R2-2  serious  The next bank's ``IREF`` branch kicks the        The datasheet states the branch error 25 ns      The datasheet's ``IREF`` pin states at most 0.1 % of
               shared gate line, about 3.4 mV at 30 ns          after another branch steps, and the ``IREF``     branch error 25 ns after another branch steps, and 0.9
                                                                wire capacitance                                 pF of wire. ``two_bank`` on a 32-branch source model
                                                                                                                 reads bank B's cells 0 and 14 within 0.21 mV at the
                                                                                                                 five corners on the schematics (design note "Two banks
                                                                                                                 on one IREF source"). The kick measured there is about
                                                                                                                 a tenth of the reviewed 3.4 mV
R2-3  serious  The tail rule spent all of 2 mV on an isolated   Read buffer breaks before make, 1 mV for the     tutam size gives the isolated step 1 mV from the clock
               step, and overlapping read switches double the   isolated step counted from the clock edge, rule  edge at all five corners and reports the corner that
               error                                            at every CI corner                               set the tail (rules.test, ss_hot_low in this run). The
                                                                                                                 16-cell column holds 1 mV (row ``column_settle_mv``,
                                                                                                                 0.72 mV at ss_hot_low). ``sr_cell`` breaks before make,
                                                                                                                 0.39 ns at ff_hot_high in ``timing`` (row
                                                                                                                 ``read_gap_ns``). The bank's ``read`` bench reads
                                                                                                                 cell 1 at 2.5 V between cells 0 and 2 at 0.5 V, so
                                                                                                                 the neighbours that turn on and off on its edge
                                                                                                                 are at the other end of the range
R2-4  serious  The CI budget did not close on two cores         The read bench carries settling, turn-on, INL    ``.ci/run`` prints its wall time. The analysis time
                                                                and pattern; measured run times replace the      of each bank bench at ss_hot_low and the CI pinned
                                                                estimates                                        to two cores (2829 s at e907fe2) are in the design
                                                                                                                 note "The 16-cell bank"
R2-5  minor    Write switches sized cold are slow hot           Size them at ss, 3.0 V, at both 0 °C and 85 °C,  tutam size sizes the top switch at ss_cold_low and
                                                                keeping the wider result                         ss_hot_low for the 20 ns strobe, and ss_hot_low set it
                                                                                                                 (2.5 um). ``write_history`` with that strobe on the
                                                                                                                 extracted cell leaves 0.0032 mV and 0.043 mV
===== ======== ================================================ ================================================ ======================================================

Cases of the second reading
---------------------------

Four cases were found by reading the plan after the second round, with nothing simulated. Each held for the plan, and each is now either handled in the cell and the sizing or written into the pending row of the part that will carry it.

== ================================================ ================================================ ======================================================
No Failing case                                     Fix                                              Test or run, and state
== ================================================ ================================================ ======================================================
1  Reads only from the ends of the range, where     Step from each end of the range to mid-scale     the tail rule of tutam size settles both end-to-middle
   one device of the read switch is well on;        samples of 1.0 V to 2.0 V and report the worst   steps with the switch's resistance at mid-scale, and
   mid-scale reads may miss 2 mV at 30 ns           error at 30 ns                                   ``column16`` reads six of them. The bank's ``read``
                                                                                                     bench steps from both ends to mid-scale and back
2  A cell written while its enable is still high    The write gate (``MEW``, ``MCW``) holds the      handled in ``sca_cell``. ``enable_history`` on the
   samples with its clamp off and reads with an     buffer off while ``WT`` is high, and ``RST``     extracted cell gives 0.52 mV to 0.81 mV over the five
   offset                                           follows every readout                            CI corners, against about 40 mV without the gate. The
                                                                                                     ``read`` bench stops at stage 15 and writes cell 15
                                                                                                     with its enable high and its read switch closed
3  No write strobe is specified, and nothing sizes  The shortest strobe is an input of the design    fixed. The design specification holds a 20 ns strobe,
   the write switches for speed                     specification, and the switches are sized for    tutam size sizes the switches for it, and every cell
                                                    it at the slow corners                           bench writes with it
4  Slow transistors at 85 °C are in no run, though  ss_hot_low is now a CI corner of the locked      fixed for the cell. Every row and cell bench runs
   settling is slower there                         specification, and the tail is sized at every    there, and ss_hot_low set the tail, ``VR`` and the top
                                                    corner                                           switch. The bank benches run there too
== ================================================ ================================================ ======================================================

Third round
-----------

The third round added the floor plan of the bank layout and the measured budgets. Findings whose part is not drawn yet stand in ``signoff/pending`` under the row named here.

===== ======== ================================================ ================================================ ======================================================
No    Severity Failing case                                     Fix                                              Test or run
===== ======== ================================================ ================================================ ======================================================
R3-1  serious  C-only extraction hides the resistance of        ``COL`` on a wide metal2 or metal3 strap under   pending with the bank layout
               ``COL`` and the rails; cell 0 could read 2.1 to  50 ohm, that resistance in the tail rule,        (``unbuilt:layout:sca_bank16``): the read bench on the
               2.7 mV off at 30 ns, and a rail fed from one end rails fed from both ends and strapped, the bias  RC-extracted bank at the five corners with the
               costs a tail about 9 % of its current            diode and the tails on one ``VSS`` strap, the    settling of cells 0 and 15 printed, and the ``COL``
                                                                bank extracted with ``parasitics = "rc"``        resistance of the extracted netlist against the hand
                                                                                                                 value of the drawn strap
R3-2  serious  The budget does not close with the extracted     Spend the levers before extraction, time every   ``sr_cell`` went from 50 to 36 transistors, and the
               bank                                             bench and fault on the extracted bank at         read bench at tt from 125.5 s to 108.0 s of analysis
                                                                ss_hot_low and give each an allowance summing    (design note "The 16-cell bank", Run time). The
                                                                to 45 minutes on two cores                       allowances on the extracted bank are pending as
                                                                                                                 ``unbuilt:budget:extracted``
R3-3  serious  The OR fault on the token track would stop the   The patch cuts the OR gate's look-ahead input    the schematic half of ``or_lookahead`` ties the two
               token chain, so the ratio would not fall for     inside the ``pc_cell`` master from its port and  gates on ``B`` inside ``pc_cell`` to ``VSS`` and leaves
               the reason named                                 ties it to ``VSS``, in schematic and layout      the port alone, and fails ``current_ratio`` with 1.65
                                                                                                                 to 1.66. Its layout half waits for the bank layout
                                                                                                                 (``unbuilt:fault:layout_halves``)
R3-4  serious  The two-bank bench read cells that see neither   Read bank A's cells 16 - b_bias and 15 and       ``two_bank`` with the 1:1 master and 32 branches at
               the step of bank B's bias branch nor the fall of bank B's cell f - 1, and take the datasheet's    the five corners on the schematic (e284499) reads
               bank A's                                         bound on the branch error from those reads       bank A's cells 14 and 15 and bank B's cell 0 within
                                                                                                                 0.49 mV. The datasheet keeps 0.1 % for the step to
                                                                                                                 full current and back, about half of the 0.2 % that
                                                                                                                 the bank tolerates (design note "Two banks on one
                                                                                                                 IREF source")
R3-5  minor    Probes inside cells vanish under a layout fault  The bank generator labels every probed net       pending with the bank layout
                                                                (follower sources, ``EN[k]``, ``RD[k]``, top     (``unbuilt:layout:sca_bank16``): each layout fault's
                                                                plates)                                          log shows figures for every probed net
R3-6  minor    b_bias rests on a prediction 2 ns from its limit From the bias turn-on of the extracted bank at   ``make compare`` takes b_bias from the measured
                                                                every corner, checked against (b_bias - b) x     turn-on at every corner, and compare.test holds it at
                                                                66.7 ns, with the ``IREF`` capacitance stated    exactly one period and just past it at either of two
                                                                                                                 corners. The run on the extracted bank is pending as
                                                                                                                 ``unbuilt:check:b_bias``
R3-7  minor    Lead-in and tail rows can't reach the enable     Lead-in and tail with an enable row of the same  pending as ``unbuilt:layout:sca_chip16``: the one-bank
               row's tracks by abutment                         tracks, and the abutted one-bank chip            chip in DRC and LVS of the sign-off
                                                                ``sca_chip16``
===== ======== ================================================ ================================================ ======================================================

Fourth round
------------

A reviewer who had no part in the enable row read the architecture and the change that drew ``pc_cell`` and ``bank_bias`` and reran the two-bank reads (68a5d1a to a6c1fba), and probed it with KLayout connectivity runs of stacked and tiled cells at nine sets of b, f and b_bias. No simulation was rerun in the review. The rotation of the token tracks was found right in every set, with the correct track ends and a continuous bias track.

===== ======== ================================================ ================================================ ======================================================
No    Severity Failing case                                     Fix                                              Test or run
===== ======== ================================================ ================================================ ======================================================
R4-1  serious  The slice's ``pc_cell`` abutted as the bias      A bias enable with A on right-running track      drawn as ``bias_enable``, traced by ``left_end.sh``
               enable took tokens -1 and 0 instead of -2 and    b_bias and B on the bias track, tracks passing
               16 (b 1, f 1, b_bias 2), and its ``EN`` lies     straight, ``EN`` under ``BEN``
               2.4 um from ``BEN`` of ``bank_bias``
R4-2  serious  A straight metal4 from the ``EN`` riser of       ``EN`` and ``RD`` on columns that ``sca_cell``   ``sr_cell`` and ``pc_cell`` read the metal4 of the
               ``pc_cell`` joins the top plate of ``sca_cell``  keeps free of metal4                             drawn ``sca_cell`` and put ``RD`` and ``EN`` in
               at 100, 250 and 400 fF, and the ``RD`` column                                                     columns right of its bottom-plate strip (ab30850);
               joins it at 400 fF                                                                                ``slice_columns.sh`` stacks three slices at 100, 250
                                                                                                                 and 400 fF and checks that each column joins only its
                                                                                                                 own nets
R4-3  serious  The diode's ``VSS`` strap meets a track that     Tie the strap to the rail only beside the        pending as ``unbuilt:layout:bias_strap``; the note of
               ``sca_cell`` ties to its ring in every cell, so  diode, or budget the drop, and print the tail    ``bank_bias`` no longer claims R3-1
               it runs beside the rail; by hand about 2.3 mV,   currents of cells 0, 8 and 15 on the
               1.5 % of a tail, at mid-bank                     RC-extracted bank
R4-4  minor    A ``pc_cell`` with its left-running jogs moved   A committed test that tiles slices and traces    ``token_tracks.sh`` traces 16 slices at 1/1/2, 1/1/1,
               by one track passed Magic DRC and netgen matched the tokens on ``A`` and ``B``, with a planted    2/2/3, 3/4/6 and 1/5/5, and catches the planted fault
               it to the correct cell                           fault                                            ``left_jog_shift``, which passes DRC and LVS
R4-5  minor    The ``bank_bias`` abutment test sampled          Check the common edge, or call it an alignment   renamed ``bank_bias_alignment.sh``; the missing
               ``sca_cell`` 0.35 um and 1.7 um inside its edge, check                                            contact stands in ``unbuilt:layout:storage_edges``
               where nothing meets
R4-6  minor    ``VBIAS`` runs 0.35 um from ``TD`` in every      ``VBIAS`` between ``VSS`` tracks in              shields in ``sca_cell``; ``vbias_shields.sh``
               ``sca_cell``; only the piece in ``bank_bias`` is ``sca_cell``
               shielded
R4-7  minor    The two-bank deck stops for b, f and b_bias      Generate the chain from b_bias and f             pending as ``unbuilt:bench:two_bank_general``
               other than 1, 1 and 2
R4-8  minor    The 0.1 % bound on the branch error samples one  Bound the error at every time from 25 ns after   the branch error is now the largest over 25 ns after
               instant, so a source that rings through zero at  the step to the next edge                        the step to one period after it (0a667e1, 9cee013),
               25 ns meets it                                                                                    and the datasheet states the bound so; the source
                                                                                                                 model gives at most 0.040 % and 0.0002 %, and the 1:1
                                                                                                                 master now misses the step up at all five corners
                                                                                                                 (0.118 % to 0.137 %)
R4-9  minor    The note gave the ``IREF`` wire's margin at      Sweep 0 to 0.9 pF with the drawn cell and state  the sweep of 0 to 1.2 pF ran again with the drawn
               0.9 pF (3.1 ns), but with no wire the drawn      the least margin                                 ``bank_bias``: the least margin is 1.0 ns with no wire
               ``bank_bias`` leaves 1.1 ns                                                                       at ss_hot_low, and 0.9 pF holds at every corner
                                                                                                                 (design note "Two banks on one IREF source")
R4-10 minor    The R3-3 row pointed to a removed pending row,   Mend the text                                    mended in this table and in the design note of the
               and the note gave 0.5 um from the ``RD`` column                                                   power-cycling cells
               where 0.3 um is kept
===== ======== ================================================ ================================================ ======================================================

Fifth round
-----------

A reviewer who had no part in the drawn bank read the architecture and the change from 62b9bb8 (the slice, the two ends, the bank, the chip, the lead rows, the VBIAS shields, ``signoff/bank.toml``, the guard-ring count and the new tail rule), rebuilt the bank at other sets of b, f and b_bias and at 100 fF, and ran DRC, LVS and the project's tests on them. No extracted bank was simulated in the review. LVS caught an open ``VDD`` between the two supply labels, b 1 1 1 passed DRC and LVS, and the 100 fF range end passed the whole range sign-off with the bank and the chip.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - No
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R5-1
     - serious
     - The bias track took ``TNEXT[0]`` off left track 1 for every f, so at f = 2 the drawn bias enable turned off on token 16 where the schematic has token 17; LVS failed at b 2 2 3, and ``right_end.py`` asked for left track 1
     - the bias track takes left track f
     - ``bank_lookahead.sh`` builds the bank at 2 2 3 and runs LVS; ``right_end.py`` checks left track f
   * - R5-2
     - serious
     - ``signoff/bank.toml`` had only stretch rows and ended in SIGNOFF FAIL, and CI runs it
     - a binding row on the drawn lead rows (``lead_shift_errors``)
     - ``signoff run signoff/bank.toml``; ``lead_shift.sh`` holds the bench to hand values
   * - R5-3
     - serious
     - The bank's rows stood on the schematic while ``signoff/pending`` still said the layout was not drawn, and the docs pointed to a note that did not exist
     - pending rows for the drawn bank, design note "The drawn bank"
     - this change
   * - R5-4
     - minor
     - No run time of the extracted bank was recorded, and the 30 minutes were the sign-off's time-out
     - runs with ``minutes = 300`` outside CI, timed
     - design note "The drawn bank", ``unbuilt:budget:extracted``
   * - R5-5
     - minor
     - ``settle_share`` went from 0.5 to 0.2 against the architecture's 1 mV for the isolated step, and the sizing note still said 1 mV
     - the sizing note gives the share and its reason
     - design note "Sizing"
   * - R5-6
     - minor
     - ``column_wire_res`` of 24 ohm was the strap alone, while the RC netlist has 45.4 ohm from the port to slice 0's read switch
     - the tail rule takes 45 ohm
     - ``col_resistance.py`` on the bank's RC netlist
   * - R5-7
     - minor
     - Two storage nodes in one ring passed ``guard_ring.py --nodes 2``
     - each node must hold the smallest ring around it alone
     - ``guard_ring_merged.sh``
   * - R5-8
     - minor
     - A ``sca_cell`` with floating VBIAS shields passed DRC and LVS
     - a check that the shields are on VSS
     - ``vbias_shields.sh``
   * - R5-9
     - minor
     - The bank labels its ports only, so a bench's inner probes would not survive a layout fault
     - labels on the probed nets
     - pending as ``unbuilt:layout:probe_labels`` (the benches now reach the extracted bank's inner nets by literal paths, which holds only while the layout is not faulted)
   * - R5-10
     - minor
     - ``make signoff`` did not run ``signoff/bank.toml``
     - it does
     - Makefile
   * - R5-11
     - minor
     - Comments sent the reader to the pending rows
     - reworded
     - ``signoff/tutam.toml``, ``signoff/bank.toml``
   * - R5-12
     - minor
     - ``COL`` runs on two 0.4 um tracks in the slices, not on a wide strap
     - a wider strap, with the storage plan's height
     - pending as ``unbuilt:check:col_strap``

Findings after the fifth round
------------------------------

These came from runs of the chip of one bank outside the review rounds.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - No
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - A-1
     - serious
     - The first read after idle of a cell at the bottom of the range, RC-extracted bank at ss_hot_low, is 2.15 mV off at 30 ns
     - none yet
     - pending as ``tutam:spec:settle_error_mv``
   * - A-2
     - serious
     - No document gave the ``IREF`` current, and 39.5 uA from a stale size table left the first read after idle 6.95 mV off (C extraction, ss_hot_low)
     - ``ibias`` in the datasheet and the port table
     - ``datasheet.test``
   * - A-3
     - minor
     - ``ALLON`` released 20 ns into a read turned 14 tails off at once, and that read was 98 mV to 118 mV off at 30 ns (C extraction)
     - ``ALLON`` changes only between readouts
     - stated at the datasheet's ``ALLON`` pin and in the bank's port table
