Two banks on one IREF source
============================

Every bank of a chip takes its bias from its own branch of the chip's ``IREF`` source, a PMOS mirror whose 32 branches share one gate line. A branch that feeds an idle bank carries no current and its drain sits at ``VDD``, because ``bank_bias`` has opened the path into its diode. When that bank's bias turns on, the drain falls from ``VDD`` to about 0.1 V within a nanosecond and then climbs back to about 1.16 V as the bias line charges, a net step of about 2 V. The step reaches the shared gate line through the branch's gate-drain capacitance and disturbs the current of every other branch, including that of the bank being read. The bias of bank k+1 turns on at the edge that starts period 16 - b_bias of bank k (period 14 with b_bias = 2), and the bias of bank k turns off at the edge that starts period 0 of bank k+1, so those two reads are the ones a weak source spoils.

The bank can't fix this by itself, so it states what it needs from the source. The chip team designs the source to the statement below, and the two-bank bench checks a source model that meets it.

Statement of the source
-----------------------

==================================== ========== ===================================================================
Quantity                             Limit      Conditions
==================================== ========== ===================================================================
error of one branch's current 25 ns  0.1 %      branch held at 1.2 V, another branch on the same gate line stepped
after another branch steps from                 from zero to full current with the drain waveform of a bank whose
zero to full current                            bias turns on (table below), 30 idle branches, error against the
                                                settled current, at the five CI corners.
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

**How much the bank tolerates.** On the schematic, each 1 % of branch error at 25 ns costs the kicked read about 1.1 mV to 1.6 mV at 30 ns when the error decays slowly (the runs with a weak source below). A source whose error is small at 25 ns but large just after the step costs more per percent, because the bank's own bias line still carries the early part of the kick. A 1:1 master with no gate capacitor is such a source. It gave 0.11 % after the turn-on and 0.06 % after the turn-off, and cost 0.34 mV on cell 0 of bank B. At the 0.1 % limit a plain mirror therefore costs the bank up to about 0.35 mV of the 2 mV, which leaves room for the isolated step (0.43 mV at worst in the read bench) and for extraction. The figure at 25 ns is a screen rather than a guarantee, so a chip team that builds another kind of source should also run it in the two-bank bench.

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

==================== ==========================================================================
Figure               Meaning
==================== ==========================================================================
b_cell0_error_mv     read of cell 0 of bank B, on the edge where the bias of bank A turns off
b_cell14_error_mv    read of cell 14 (16 - b_bias) of bank B
a_cell14_error_mv    read of cell 14 of bank A, on the edge where the bias of bank B turns on
worst_settle_mv      worst of the 32 reads
a_branch_error_pct   bank A's branch 25 ns after bank B's bias enable rises, against 1 ns before
b_branch_error_pct   bank B's branch 25 ns after bank A's bias enable falls, against 1 ns before
branch_on_error_pct  the statement's first figure, measured on the probe
branch_off_error_pct the same after the step back to zero current
==================== ==========================================================================

Note that in a chain of two banks nothing turns on during the read of cell 14 of bank B, because no bank follows it. The read that the turn-on hits is cell 14 of bank A, so the bench prints that one as well. Cell 14 of bank B would be hit in the middle bank of a longer chain.

Results
-------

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

``bias_on_wire`` ran without ``--schematic``, so its ``sca_cell`` tails are the extracted cell, as in the sign-off's ``bias_on``. The ``two_bank`` runs without a wire, except the one at tt, were made before the two wire capacitors (0 unless set) went into the deck. The tt run with the final deck gave the same figures to every printed digit. All of these runs were made before the bank benches took their power-up phase (every strobe and ``ALLON`` high for the first 20 ns, design note "The 16-cell bank", Solver), which the deck now has. It was not run again with it.

With the model as above (ratio 4, no gate capacitor), one run for each corner:

==================== ======= ======= ============ ============ ============ ============
Figure               Limit   tt      ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low
==================== ======= ======= ============ ============ ============ ============
b_cell0_error_mv     < 2     0.070   0.087        0.005        0.009        0.025
b_cell14_error_mv    < 2     0.167   0.155        0.175        0.206        0.204
a_cell14_error_mv    < 2     0.189   0.178        0.181        0.216        0.225
worst_settle_mv      < 2     0.189   0.178        0.831        0.282        0.386
a_branch_error_pct           0.028   0.011        0.041        0.044        0.046
b_branch_error_pct           0.026   0.042        0.075        0.018        0.044
branch_on_error_pct  < 0.1   0.038   0.037        0.037        0.040        0.040
branch_off_error_pct < 0.1   0.0001  0.0001       0.0001       0.0002       0.0001
wall time (s)                342     352          316          362          345
==================== ======= ======= ============ ============ ============ ============

The branch of bank A moved by 0.011 % to 0.046 % in the bench itself, close to the 0.037 % to 0.040 % of the statement's step, so the waveform of the statement stands in well for a real turn-on. Every read of both banks settles within 2 mV at 30 ns at every corner. The worst read at ss_hot_low and at both ff corners is the first one after the reset, cell 0 of bank A. Its bias turned on only two periods earlier (64.7 ns of turn-on at ss_hot_low with no wire), and its own branch's step kicked the gate line at the same time, so this read also moves with the source (1.39 mV with the weak source below). Apart from that read the worst is 0.26 mV.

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

The wire hangs on the bias line through the series switch of ``bank_bias``, so the line recovers more slowly from the kicks of the tails turning on and off. Every full-scale read loses 0.04 mV to 0.1 mV. The last cell of each bank rises to 0.30 mV to 0.63 mV, we think because a tail turns off there with no tail of the same bank turning on to cancel its kick. The first read after the reset again is the worst, 1.38 mV at ss_hot_low, so with the wire the bank keeps only 0.6 mV of the 2 mV for extraction at that read. Bank A's branch moves less than without the wire (0.011 % at most), because the wire holds its drain still.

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

Not run: the two-bank bench on the extracted bank, which waits for the bank's layout, with a wire on ``IREF``, and with a third bank, which would put a turn-on under cell 14 of bank B. The wire sweep feeds ``IREF`` from the single 1:1 mirror of ``bias_on`` and not from a branch of ``iref32``.
