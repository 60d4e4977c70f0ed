Two banks on one IREF source
============================

Every bank of a chip takes its bias from its own branch of the chip's ``IREF`` source, a PMOS mirror whose 32 branches share one gate line. A branch that feeds an idle bank carries no current and its drain sits at ``VDD``, because ``bank_bias`` has opened the path into its diode. When that bank's bias turns on, the drain falls from ``VDD`` to about 0.1 V within a nanosecond and then climbs back to about 1.16 V as the bias line charges, a net step of about 2 V. The step reaches the shared gate line through the branch's gate-drain capacitance and disturbs the current of every other branch, including that of the bank being read. The bias of bank k+1 turns on at the edge that starts period 16 - b_bias of bank k (period 14 with b_bias = 2), so its step lands under bank k's reads of cells 16 - b_bias to 15. The bias of bank k turns off at the edge that starts period f - 1 of bank k+1 (period 0 with f = 1). These are the kicked reads, the ones a weak source spoils.

The bank can't fix this by itself, so it states what it needs from the source. The chip team designs the source to the statement below, and the two-bank bench checks a source model that meets it.

Statement of the source
-----------------------

==================================== ========== ===================================================================
Quantity                             Limit      Conditions
==================================== ========== ===================================================================
largest error of one branch's        0.1 %      branch held at 1.2 V, another branch on the same gate line stepped
current from 25 ns after another                from zero to full current with the drain waveform of a bank whose
branch steps from zero to full                  bias turns on (table below), 30 idle branches, error against the
current until the next clock edge               settled current at every time from 25 ns after the step to one
                                                clock period (66.7 ns) after it, at the five CI corners.
                                                The same limit holds for the step back to zero (drain to ``VDD`` in
                                                2 ns)
wire capacitance from the bank's     0.9 pF     ``bias_on`` bench with the wire on ``IREF``, 16 extracted
``IREF`` port to ground                         ``sca_cell`` tails, b = 1, b_bias = 2, five CI corners. The bias
                                                must be on within (b_bias - b) periods of its enable, 66.7 ns
==================================== ========== ===================================================================

The stepped branch follows the ``IREF`` node of the ``bias_on`` bench at tt with no wire, from the rising edge of ``BEN``:

======== ====== ====== ====== ====== ====== ====== ======
Time     0      1 ns   5 ns   10 ns  20 ns  30 ns  60 ns
Drain    VDD    0.1 V  0.35 V 0.58 V 0.86 V 1.04 V 1.16 V
======== ====== ====== ====== ====== ====== ====== ======

We use this waveform rather than an ideal step to 1.2 V because the slow climb matters. It keeps pulling the gate line back up through the branch's overlap capacitance for several tens of ns.

**How much the bank tolerates.** The bound comes from the kicked reads of the two-bank bench with a 1:1 master (``--at ratio=1``), a source near the statement: 0.082 % to 0.124 % after the turn-on and 0.046 % to 0.0995 % after the turn-off at 25 ns over the five corners, and 0.118 % to 0.137 % after the turn-on over the window of the statement (Results below). Its kicked reads stay within 0.49 mV at 30 ns, a quarter of the 2 mV row. Against the same reads with the model, whose errors are 0.04 % and under 0.0002 %, the 1:1 master moved bank A's cell 14 by up to 0.36 mV and bank B's cell 0 by up to 0.49 mV. That is 4 mV to 5 mV per percent of turn-off error for cell 0 at every corner, and 0.6 mV to 8.6 mV per percent of turn-on error for cell 14, the most at ff_hot_high. Cell 15 of bank A did not move, because the step is almost 100 ns old by its 30 ns point. If we take the steepest slope from zero, a kicked read with 0.21 mV of its own settling error reaches 2 mV at about 0.2 % of branch error, and at 0.1 % it reads at most about 1.1 mV. The weak sources of the sensitivity runs cost less per percent (1.1 mV to 1.6 mV at 1.5 %), so that estimate is on the safe side. The slopes are per percent of the error at 25 ns, and a source that meets the bound over the whole window also meets it at 25 ns, so the estimate holds for the statement as it now reads. The bank therefore tolerates about 0.2 % on the schematic with nothing left for extraction, and the statement keeps 0.1 %, which leaves at least 0.9 mV of the 2 mV to extraction and the ``IREF`` wire (the wire alone raised bank B's cell 0 to 0.57 mV with the model). The limit holds for both steps, because the read of bank B's cell f - 1 lands on the step back to zero and is the largest kicked read at four of the five corners. The bound is a screen rather than a guarantee, as the spread of cell 14's slope shows, so a chip team that builds another kind of source should also run it in the two-bank bench.

**Wire capacitance.** The wire is charged to ``VDD`` while the bank is idle and shares its charge with the bias line when the bias turns on. Up to about 0.7 pF this charge helps, and the turn-on gets faster, down to 21 ns to 31 ns at 0.5 pF to 0.7 pF depending on the corner. Beyond that the line overshoots and must be pulled back through the diode, and at 1.0 pF ff_hot_high takes 67.0 ns, past the 66.7 ns that b_bias = 2 leaves the bias. The largest wire measured to pass at every corner is 0.98 pF (66.1 ns at ff_hot_high), and the statement keeps 0.9 pF (62.3 ns at ff_hot_high). A wire that pushes the turn-on past 66.7 ns needs b_bias = 3, which means a new parameter set and a rebuilt bank.

========= ====== ============ ============ ============ ============
Wire (pF) tt     ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low
========= ====== ============ ============ ============ ============
0         59.1   59.0         64.7         61.7         62.9
0.3       49.8   52.0         59.1         50.8         56.3
0.5       41.0   46.8         54.1         31.1         50.0
0.7       39.6   28.7         30.4         50.5         24.3
0.9       54.2   48.5         57.3         62.3         56.9
0.98      58.1   54.0         63.9         66.1         62.3
1.0       59.0   55.2         65.4         67.0         63.5
1.2       67.6   65.9         78.3         75.6         74.3
========= ====== ============ ============ ============ ============

The table gives ``bias_on_ns`` in ns. The wire does not change the turn-off (``bias_off_ns`` 7.2 ns at tt with and without it).

The table was taken with the schematic ``bank_bias``. The same sweep with the drawn ``bank_bias`` of 06e40d9 (``signoff sim signoff/characterise.toml bias_on_wire --at c_wire=0,0.3p,0.5p,0.7p,0.9p,0.98p,1.0p,1.2p``, 2026-12-24, at the eight corners of the characterisation) gave the following, with ss_hot_high, the slowest of the three corners outside CI, in the last column.

========= ====== ============ ============ ============ ============ ============
Wire (pF) tt     ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low   ss_hot_high
========= ====== ============ ============ ============ ============ ============
0         59.8   59.8         65.7         62.3         63.5         64.4
0.3       50.6   52.9         60.2         51.5         57.0         54.2
0.5       42.1   47.8         55.5         33.5         50.9         40.9
0.7       38.6   32.8         36.6         50.3         15.4         49.6
0.9       54.0   47.8         56.4         62.4         56.7         63.6
0.98      58.1   53.6         63.5         66.2         62.2         67.8
1.0       59.0   54.9         65.1         67.2         63.4         68.9
1.2       67.7   65.8         78.4         75.9         74.4         78.4
========= ====== ============ ============ ============ ============ ============

Every wire from 0 to 0.9 pF still turns the bias on within 66.7 ns at every corner. The least margin is not at the stated wire but with none, 1.0 ns at ss_hot_low (65.7 ns), because the drawn cell is about 1 ns slower than its schematic. 0.98 pF no longer passes (67.8 ns at ss_hot_high), so 0.9 pF stays the statement, with 3.1 ns to spare at 0.9 pF itself. The wire of ``VBIAS`` along the drawn bank is not in this bench yet.

The source model
----------------

``benches/iref32.spice`` holds the subcircuit ``iref32``, which a bench includes next to the parameter set. An ideal current of ``ratio * iref`` flows out of a pfet_g5v0d10v5 master whose width is ``ratio`` times that of a branch, and 32 pfet_g5v0d10v5 branches hang on the master's gate.

========== ======================= ===============================================================
Port       Direction               Function
========== ======================= ===============================================================
VDD, VSS   supply                  supply and ground of the source
B0 to B31  out                     drains of the 32 branches, one for each bank's ``IREF``
========== ======================= ===============================================================

========== ======== ===========================================================================
Parameter  Default  Meaning
========== ======== ===========================================================================
iref       40u      current of one branch (benches pass ``ibias``)
ratio      4        master width and reference current over those of one branch
branch_w   16       branch width in um, as the single mirror of the bank benches
branch_l   1        length of master and branches in um
c_gate     0        capacitor from the gate line to ``VDD``
========== ======== ===========================================================================

A branch that feeds no bank in a bench must see an idle bank, so the benches put a ``bank_bias`` with ``BEN`` at ``VSS`` on each spare branch. Its drain then rises to ``VDD`` and the branch adds its full gate capacitance to the line, as an idle bank's branch does on a chip.

The model meets the statement with a master four times a branch and no capacitor on the gate line. A capacitor on the line lowers the kick but slows the line's recovery by the same factor, so at 25 ns it helps only when it is very large, and a few pF make the error worse than none (the runs with ``c_gate`` in the results). A wider master lowers the impedance of the line instead, at the cost of three branch currents more in the reference, which is small beside 32 banks. The parameter ``c_gate`` is there for a chip team that wants to try its own line.

The two-bank bench
------------------

``benches/two_bank.spice`` chains a lead-in, bank A, bank B and a lead-out by the chain rule of the design note "The 16-cell bank". Because ``tutam bank`` writes one-bank chains only, the deck wires the two banks itself for b = 1, f = 1 and b_bias = 2, and its control block quits with an error, before any figure is printed, when the parameter set has other sizes.

================= ==============================================================================
Part              Circuit or stimulus
================= ==============================================================================
chain             ``sca_leadin`` (2 stages) drives ``TPREV`` and ``TIN`` of bank A. Bank B takes
                  ``TIN`` from ``TOUT`` of A and ``TPREV`` from ``TLAST`` of A, bank A takes
                  ``TNEXT`` from ``TFIRST`` of B, and ``sca_leadout`` (1 stage) follows ``TOUT``
                  of B and drives its ``TNEXT``
column            ``COL`` of both banks on one column with 1 pF, as for banks tiled on one output
source            ``iref32`` with ratio 4 and no gate capacitor, branch 0 to bank A, branch 1 to
                  bank B, an idle ``bank_bias`` on each of the other 30, and a wire of
                  ``c_wire`` (0 unless set) from each bank's ``IREF`` to ground
write             ``RST`` until 40 ns, then cell k of both banks in slot k (20 ns strobe), 2.5 V
                  in even cells and 0.5 V in odd cells, so each even read is a full-scale falling
                  step of the column
readout           ``CLK`` at 66.7 ns, start token at the first edge, 35 edges (b_bias + 32 + f)
statement probe   a second ``iref32`` with branch 0 held at 1.2 V, branch 1 stepped with the
                  waveform above at 200 ns and back to ``VDD`` at 1.5 us, 30 idle branches
================= ==============================================================================

Each read is judged 30 ns after its edge against the column 1 ns before the next edge, as in the read bench.

======================= ==========================================================================
Figure                  Meaning
======================= ==========================================================================
a_kicked_first_error_mv read of cell 16 - b_bias of bank A, on the edge where the bias of bank B
                        turns on
a_kicked_last_error_mv  read of cell 15 of bank A, the last read before bank B
b_kicked_error_mv       read of cell f - 1 of bank B, on the edge where the bias of bank A turns off
worst_settle_mv         worst of the 32 reads
a_branch_error_pct      bank A's branch 25 ns after bank B's bias enable rises, against 1 ns before
b_branch_error_pct      bank B's branch 25 ns after bank A's bias enable falls, against 1 ns before
branch_on_error_pct     the statement's first figure on the probe, the held branch's largest error
                        from 25 ns after the step to one period after it
branch_off_error_pct    the same after the step back to zero current
======================= ==========================================================================

The deck takes the cell numbers from b_bias and f of the parameter set, like the clock and the run length. Both bias enables are high under ``ALLON`` at power-up, so the branch figures look for the enable edges from the first readout edge on. Note that in a chain of two banks nothing turns on during the reads of cells 16 - b_bias to 15 of bank B, because no bank follows it. Those reads would be hit in the middle bank of a longer chain.

Results
-------

Branch error over the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The branch figures used to be read at one instant, 25 ns after the step, and a source whose error rings through zero there would pass and still disturb the read at 30 ns. The deck of 9cee013 therefore takes the largest error from 25 ns after each step to one period after it, the latest the next clock edge can come. It ran on 2026-12-24 on the schematics, one corner to a run and three runs at a time, as in

.. code-block:: sh

   signoff sim signoff/characterise.toml two_bank --schematic --corner tt -j 1 --out build/runs/m_tt
   signoff sim signoff/characterise.toml two_bank --schematic --corner tt --at ratio=1 -j 1 --out build/runs/r1_tt

and the same at ss_cold_low, ss_hot_low, ff_hot_high and ff_hot_low.

===================== ====== ====== ======= ============ ============ ============ ============
Figure                Source Limit  tt      ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low
===================== ====== ====== ======= ============ ============ ============ ============
branch_on_error_pct   model  < 0.1  0.0381  0.0368       0.0370       0.0397       0.0400
branch_off_error_pct  model  < 0.1  0.00011 0.00007      0.00014      0.00018      0.00014
branch_on_error_pct   1:1    < 0.1  0.135   0.137        0.118        0.123        0.131
branch_off_error_pct  1:1    < 0.1  0.0632  0.0457       0.0821       0.0996       0.0824
===================== ====== ====== ======= ============ ============ ============ ============

The model's turn-on error is largest right at 25 ns, so its figure is the one at 25 ns, and the model meets both rows at every corner with more than half the bound to spare. The 1:1 master's turn-on error is largest 30 ns after the step, where the drain waveform bends, and at 0.118 % to 0.137 % it now misses the bound at all five corners instead of at tt and ss_cold_low. Its turn-off error is also largest at 25 ns and did not change. Only the branch measures changed, so the kicked reads, the worst reads and the two in-bench branch figures equal those of the tables below to their printed digits. The kicked reads stay within 0.49 mV with the 1:1 master and 0.22 mV with the model, and the worst read is bank A's cell 0 at ss_hot_low, 1.07 mV with the 1:1 master and 1.00 mV with the model. The tables below give the branch figures at 25 ns.

**Check by hand.** A scratch copy of the deck of 0a667e1 also printed the held current every 2.5 ns in both windows and ran on 2026-12-24 at tt with the 1:1 master, from a scratch configuration that adds it as a bench. The settled current is 41.3698 uA. After the turn-on the current reads 41.3234 uA at 25 ns, 41.3141 uA at 30 ns and 41.3226 uA at 32.5 ns, and the error at 30 ns, 0.0557 uA or 0.1346 %, is the largest in the window, as the deck printed (0.13462). After the turn-off it climbs from 41.3437 uA at 25 ns, 0.0632 % below the settled current, and the deck of 9cee013 printed 0.063243. The deck of 0a667e1 printed 0.0589 % there, because ``meas max`` looks only at the time points inside the window and the first one came 0.35 ns after its start, so the deck now reads both ends of the window as well.

Kicked reads
~~~~~~~~~~~~

The deck of e284499 ran on 2026-12-24 on the schematics (``--schematic``), because the bank has no layout yet, one corner to a run and three runs at a time, once with the 1:1 master and once with the model:

.. code-block:: sh

   signoff sim signoff/characterise.toml two_bank --schematic --corner tt --at ratio=1 -j 1 --out build/runs/r1_tt
   signoff sim signoff/characterise.toml two_bank --schematic --corner tt --at ratio=4 -j 1 --out build/runs/r4_tt

and the same at ss_cold_low, ss_hot_low, ff_hot_high and ff_hot_low. The runs have the power-up phase of the bank benches.

With the 1:1 master (``--at ratio=1``):

======================= ======= ======= ============ ============ ============ ============
Figure                  Limit   tt      ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low
======================= ======= ======= ============ ============ ============ ============
a_kicked_first_error_mv < 2     0.057   0.133        0.134        0.148        0.063
a_kicked_last_error_mv  < 2     0.086   0.060        0.296        0.209        0.201
b_kicked_error_mv       < 2     0.345   0.275        0.365        0.492        0.410
worst_settle_mv         < 2     0.345   0.275        1.067        0.492        0.562
a_branch_error_pct              0.057   0.045        0.069        0.039        0.056
b_branch_error_pct              0.90    0.31         0.020        0.38         0.028
branch_on_error_pct     < 0.1   0.112   0.124        0.0855       0.0819       0.0999
branch_off_error_pct    < 0.1   0.0632  0.0457       0.0821       0.0995       0.0824
wall time (s)                   367     389          333          374          362
======================= ======= ======= ============ ============ ============ ============

With the model (ratio 4, the deck's default):

======================= ======= ======= ============ ============ ============ ============
Figure                  Limit   tt      ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low
======================= ======= ======= ============ ============ ============ ============
a_kicked_first_error_mv < 2     0.192   0.183        0.160        0.212        0.217
a_kicked_last_error_mv  < 2     0.083   0.058        0.289        0.202        0.196
b_kicked_error_mv       < 2     0.072   0.090        0.035        0.003        0.015
worst_settle_mv         < 2     0.192   0.183        0.998        0.315        0.485
a_branch_error_pct              0.030   0.0036       0.049        0.045        0.036
b_branch_error_pct              0.94    0.34         0.042        0.46         0.037
branch_on_error_pct     < 0.1   0.0381  0.0368       0.0370       0.0398       0.0400
branch_off_error_pct    < 0.1   0.0001  0.0001       0.0001       0.0002       0.0001
wall time (s)                   340     347          300          381          366
======================= ======= ======= ============ ============ ============ ============

Every read of both banks settles within 2 mV at 30 ns at every corner with either source. The 1:1 master misses the statement at tt and ss_cold_low (0.112 % and 0.124 % after the turn-on) and meets it at the other three corners, so it is a source right at the bound. The row ``iref_branch_off_error_pct`` was added to ``signoff/characterise.toml`` after these runs, and the model's figures meet it. The worst read at ss_hot_low and ff_hot_low, and at ff_hot_high with the model, is the first one after the reset, cell 0 of bank A. Its bias turned on only two periods earlier, and its own branch's step kicked the gate line at the same time. It sees no other bank's step, and the 1:1 master moves it by 0.08 mV at most, so it does not set the bound.

The printed figures are magnitudes. The log prints the column at both times of every read, and the kick below is the signed error of the kicked read minus that of a read of the same level that no step reaches (bank A's cell 12 for cell 14, bank B's cell 15 for bank A's cell 15, bank B's cell 2 for its cell 0), in mV:

=================== ======= ======= ============ ============ ============ ============
Read                Source  tt      ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low
=================== ======= ======= ============ ============ ============ ============
bank A, cell 14     1:1     -0.116  -0.026       -0.292       -0.359       -0.265
bank A, cell 14     model   +0.023  +0.026       -0.005       +0.004       +0.014
bank A, cell 15     1:1     +0.001  -0.001       0.000        0.000        -0.003
bank A, cell 15     model   +0.003  0.000        0.000        +0.002       0.000
bank B, cell 0      1:1     +0.173  +0.114       +0.217       +0.278       +0.217
bank B, cell 0      model   -0.097  -0.069       -0.188       -0.208       -0.180
=================== ======= ======= ============ ============ ============ ============

The turn-on pulls the read of bank A's cell 14 against its own settling error, so the read shrinks with the 1:1 master. A read of the other level would grow by the same amount, so the bound counts the kick and not the read. By the time bank A's cell 15 is judged, the step is almost 100 ns old and has no effect. Bank B's cell 0 sits 0.07 mV to 0.21 mV below the other reads with the model, whose turn-off error is under 0.0002 %. We think this is bank B's own branch, still settling from its own turn-on two periods earlier. 1 ns before bank A's bias turns off, that branch is still climbing towards the current of bank A's settled branch, so ``b_branch_error_pct`` (0.02 % to 0.94 %) measures bank B's own recovery more than the kick. Bank A's branch moved by 0.039 % to 0.069 % in the bench with the 1:1 master, between a third and four fifths of the statement's figure at the same corner, so the waveform of the statement is the harder case of the two.

**Check by hand.** A copy of the deck of 962a7cd, which differs from e284499 only in the branch measures, also wrote the column, the clock, the tokens and both bias enables to a file, and ran at tt with the 1:1 master. Counting the readout edges from 0, the clock crosses 1.65 V at 1625.90 ns (edge 16), bank A's token 14 rises 0.70 ns later and bank B's bias enable 1.92 ns later. The column reads 0.846755 V at 1655.90 ns and 0.846698 V at 1691.60 ns, 1 ns before edge 17, an error of 0.0572 mV, as the deck printed for ``a_kicked_first_error_mv``. At edge 18 (1759.30 ns) bank B's token 0 rises 0.59 ns and bank A's bias enable falls 2.85 ns after the edge, and the column gives 0.847025 V and 0.846680 V, 0.345 mV, as printed for ``b_kicked_error_mv``.

Earlier runs
~~~~~~~~~~~~

Both benches ran on 2026-12-23 with a scratch configuration that includes ``signoff/tutam.toml`` and adds them:

.. code-block:: toml

   [[bench]]
   name = "bias_on_wire"
   deck = "benches/bias_on_wire.spice"
   cell = "bank_bias"

   [[bench]]
   name = "two_bank"
   deck = "benches/two_bank.spice"
   cell = "sca_bank16"

``two_bank`` ran on the schematics (``--schematic``), because the bank has no layout yet, one corner to a run, as in

.. code-block:: sh

   signoff sim signoff/try_twobank.toml two_bank --schematic --corner tt
   signoff sim signoff/try_twobank.toml two_bank --schematic --corner tt --at ratio=0.25
   signoff sim signoff/try_twobank.toml two_bank --schematic --corner tt --at ratio=1 --at c_gate=3p

and the wire sweep of the statement came from

.. code-block:: sh

   signoff sim signoff/try_twobank.toml bias_on_wire \
       --corner tt,ss_cold_low,ss_hot_low,ff_hot_high,ff_hot_low \
       --at c_wire=0,0.1p,0.2p,0.3p,0.4p,0.5p,0.6p,0.7p,0.8p,0.9p,1.0p,1.1p,1.2p,1.3p,1.4p,1.5p,1.6p
   signoff sim signoff/try_twobank.toml bias_on_wire \
       --corner tt,ss_cold_low,ss_hot_low,ff_hot_high,ff_hot_low --at c_wire=0.92p,0.94p,0.96p,0.98p

``bias_on_wire`` ran without ``--schematic``, so its ``sca_cell`` tails are the extracted cell, as in the sign-off's ``bias_on``. The ``two_bank`` runs without a wire, except the one at tt, were made before the two wire capacitors (0 unless set) went into the deck. The tt run with the wire capacitors in the deck gave the same figures to every printed digit. All of these runs were made before the bank benches took their power-up phase (every strobe and ``ALLON`` high for the first 20 ns, design note "The 16-cell bank", Solver), which the deck now has. The wire and sensitivity runs were not repeated with it.

These runs were made with the deck before 962a7cd, which printed ``b_cell0_error_mv`` (bank B's cell 0, now ``b_kicked_error_mv``), ``a_cell14_error_mv`` (bank A's cell 14, now ``a_kicked_first_error_mv``) and ``b_cell14_error_mv`` (bank B's cell 14, which no step reaches in two banks), and had no figure for bank A's cell 15.

**With the stated wire.** The same bench with 0.9 pF from each bank's ``IREF`` to ground (``--at c_wire=0.9p``) still meets 2 mV on every read at every corner:

==================== ======= ======= ============ ============ ============ ============
Figure               Limit   tt      ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low
==================== ======= ======= ============ ============ ============ ============
b_cell0_error_mv     < 2     0.258   0.112        0.459        0.568        0.406
b_cell14_error_mv    < 2     0.266   0.253        0.212        0.289        0.266
a_cell14_error_mv    < 2     0.185   0.195        0.110        0.159        0.162
worst_settle_mv      < 2     0.424   0.301        1.383        0.798        0.861
a_branch_error_pct           0.007   0.006        0.007        0.011        0.008
b_branch_error_pct           0.109   0.041        0.004        0.129        0.031
wall time (s)                387     392          343          373          377
==================== ======= ======= ============ ============ ============ ============

The wire hangs on the bias line through the series switch of ``bank_bias``, so the line recovers more slowly from the kicks of the tails turning on and off. Every full-scale read loses 0.04 mV to 0.1 mV. The last cell of each bank rises to 0.30 mV to 0.63 mV, we think because a tail turns off there with no tail of the same bank turning on to cancel its kick. The first read after the reset again is the worst, 1.38 mV at ss_hot_low, so with the wire the bank keeps only 0.6 mV of the 2 mV for extraction at that read. Bank A's branch moves by 0.011 % at most, less than without the wire, because the wire holds its drain still.

**Sensitivity.** The same bench with ``--at ratio=0.25``, a master a quarter of a branch, gives a source about 15 times worse than the statement, to show what the two figures measure.

==================== ============ ========= ========== ================ ================ ===============
Source               Corner       On (%)    Off (%)    a_cell14 (mV)    b_cell0 (mV)     worst (mV)
==================== ============ ========= ========== ================ ================ ===============
ratio 4 (the model)  tt           0.038     0.0001     0.189            0.070            0.189
ratio 4, 10 pF       tt           0.042     0.073      0.055            0.182            0.182
ratio 1              tt           0.112     0.063      0.066            0.337            0.337
ratio 1, 3 pF        tt           0.305     0.378      0.334            0.562            0.562
ratio 0.25           tt           1.48      1.70       1.80             1.94             1.94
ratio 0.25           ss_hot_low   1.37      1.54       1.93             1.69             1.93
==================== ============ ========= ========== ================ ================ ===============

On and off are ``branch_on_error_pct`` and ``branch_off_error_pct``, and a capacitance after the ratio is ``c_gate``. The kick of the turn-on pulls the read of cell 14 of bank A the other way from its own settling error, so that read first shrinks and then changes sign as the source gets weaker. Per percent of branch error the two kicked reads moved by 1.1 mV (cell 0 of bank B) and 1.4 mV to 1.6 mV (cell 14 of bank A) with the weak source. The source 15 times worse than the statement still stays just inside 2 mV on the schematic, so the 0.1 % of the statement leaves most of the margin to extraction.

Not run: the two-bank bench on the extracted bank, which waits for the bank's layout, with a third bank, which would put a turn-on under cells 16 - b_bias to 15 of bank B, and the wire and sensitivity runs with the present deck. The wire sweep feeds ``IREF`` from the single 1:1 mirror of ``bias_on`` and not from a branch of ``iref32``.
