Power-cycling cells
===================

Three cells turn the buffers of the bank on and off around their reads. ``sr_cell`` is one stage of the one-hot readout register and drives the read switch of its storage cell. ``pc_cell`` turns the enable of its cell on when the token reaches stage n-b and off when it reaches stage n+f. ``bank_bias`` feeds the bias line of the 16 tails from ``IREF`` and turns it off while the bank is idle. All three are drawn as transistor-level schematics of nfet_g5v0d10v5 and pfet_g5v0d10v5 and read their sizes from the same parameter set as ``sca_cell``. All three are drawn, and their benches run on the extracted cells.

Cells
-----

========== =========================== ============================================================
Cell       Ports                       Contents
========== =========================== ============================================================
sr_cell    VDD VSS CLK RST D Q RD      master-slave D flip-flop with asynchronous reset, read driver
pc_cell    VDD VSS A B RST ALLON EN    OR of A and B clocking a toggle flip-flop with asynchronous reset, ``EN = Q OR ALLON``
bank_bias  VDD VSS IREF BEN VBIAS      series switch from ``IREF`` into a quarter-size diode, pull-down of ``VBIAS``
========== =========================== ============================================================

**sr_cell.** Both latches are static and built from clocked inverters. A first version with transmission gates let the master's new value into the slave where the local clock phases overlap on the falling edge, and Q dipped by 0.43 V at ss_hot_low in the ``shift`` bench. Clocked inverters with no inversion between the master and slave inputs cannot pass data through the overlap. ``RST`` clears the master through a NOR and the slave through a NAND. The read driver makes ``RD`` fall with ``Q`` and rise late. An inverter with a strong pull-up and a long pull-down (length ``read_delay_l``, 8 um) drives ``RDB``, and a buffer drives ``RD`` from it. On one edge ``RD[k]`` falls and ``RD[k+1]`` rises, and the slow fall of ``RDB`` in stage k+1 opens the read switch of cell k before that of cell k+1 closes. The first version did this with ``RD = Q AND Q_delayed`` through six inverters of 1 um, which took 14 more transistors (36 now, 50 then). With lengths of 4 um and 6 um the read gap at ff_hot_high was 0.011 ns and 0.23 ns in ``timing`` on the schematics, and 8 um gives 0.46 ns there, more than the chain's 0.39 ns.

**pc_cell.** The OR output clocks a toggle flip-flop (a master-slave flip-flop with D = Q-bar) whose reset reaches the master through its feedback gate and the slave through its forward gate, so a reset clears Q whatever level the OR output has. ``ALLON`` only enters the gate that drives ``EN``. That gate is a NOR of ``Q`` and ``ALLON`` followed by a buffer, and the PMOS on ``Q`` in its series pull-up is long (``enable_delay_l``, 6 um), so ``EN`` rises with ``Q`` and falls about 1 ns after it. The delay keeps the enable, and with it the tail, on until the read switch of the cell has opened, which is what lets f stay at 1. The first version had a third NOR input instead, ``Q`` delayed by six inverters of length ``delay_l`` (1 um), which took 14 more transistors (32 now, 46 then). In ``timing``, lengths of 4, 6, 8 and 12 um gave enable margins of 0.45, 1.03, 1.64 and 2.80 ns at tt, against 0.70 ns with the chain. 4 um falls short at every corner, and 6 um beats the chain by 0.33 ns to 0.54 ns at every corner, which leaves room for the wiring of the cell's own layout. The long device has to be the one on ``Q``. With the long PMOS on ``ALLON`` instead, the node between the two PMOS stays charged while ``Q`` is high, and at tt the enable fell 0.36 ns before the read switch had opened. The gate of the long device loads ``Q``, so ``EN`` now rises 0.35 ns later (2.45 ns after the clock edge at tt instead of 2.10 ns), which moves t_on by 0.04 ns at most. Nothing else in the cell can go. The transmission gates need both clock phases, each latch needs two gates in its loop to hold while the OR output stops at either level, and the reset has to reach the master as well as the slave.

**bank_bias.** ``IREF`` sits about 0.2 V above the diode, where a PMOS switch with its gate at ``VSS`` has almost no overdrive, so the series switch is an NMOS with its gate on ``BEN``. On the rising edge of ``BEN`` the switch closes one inverter delay before the pull-down lets go, and ``IREF`` briefly flows into the pull-down, which does no harm. The diode is a quarter of one tail (``bias_w``).

Layout of sr_cell
-----------------

``layout/sr_cell.tcl`` draws the register row of a slice at the pitch of the parameter set, 24.0 um wide and 21.75 um tall. From the bottom up it holds the ``VSS`` rail over a p-tap, the long pull-down of the read driver in a row of its own, the NMOS row, a channel of metal3 tracks for each row, and the PMOS row in an n-well under the ``VDD`` rail. The n-well and both rails run the full width, so that slices abut. Each row is a few chains of fingers that share their diffusion, so the nodes inside a clocked inverter or a NAND never leave the diffusion, and every other terminal reaches its net's track on a metal2 stub. Nets whose stretches do not overlap share a track. ``CLK`` and ``RST`` run the full width, ``D`` enters at the left and ``Q`` leaves at the right on one track, so the token passes to the next slice by abutment, and ``Q`` and ``RD`` also rise on metal4 to the top edge for the enable row and the storage cell. All sizes come from the parameter set, and the cell is drawn at both ends of the capacitor range as well.

The cell passes DRC, LVS and extraction in the sign-off. Two copies side by side at the pitch are clean in Magic's and KLayout's rules. The extraction adds 89 fF of wiring, about half of it coupling between neighbouring stubs and tracks, and slows the clock-to-token time at tt from 0.72 ns on the schematic to 1.33 ns.

Layout of pc_cell
-----------------

``layout/pc_cell.tcl`` draws the enable row, which sits on ``sr_cell`` and is drawn as its plan upside down: the ``VDD`` rail at the bottom meets the top rail of ``sr_cell``, then come the PMOS row in the n-well, the PMOS channel, the token tracks, the NMOS channel with ``RST`` and ``ALLON``, the NMOS row and the ``VSS`` rail under the storage cell. At the pitch of 24.0 um it is 25.3 um tall, and the extraction in the sign-off of 33a3b4e adds 114 fF of wiring. The rows use 22.6 um of the 23.4 um between the margins, so the PMOS devices stand 0.4 um apart instead of 0.6 um to make room for the 6 um pull-up.

The token tracks rotate, so that every slice is the same cell for any b, f and b_bias. Track j of the right-running group enters slice n at the left edge with token n-j and leaves at the right edge as track j+1, and the slice's own token comes up on the ``Q`` riser of ``sr_cell`` and leaves on track 1 to both sides. The left-running group is the mirror image, with f tracks. The look-behind input ``A`` is right-running track b at the left edge, the look-ahead input ``B`` is left-running track f at the right edge, and one more track runs the full length for the bias ``pc_cell`` at the bank's left end. The generator reads b, f and b_bias from the parameter set and stops with a message when b exceeds b_bias or a count is not a whole number.

Only ``A`` and ``B`` carry port labels among the tracks. A track that passes through the cell joins its left and right ends into one net, and Magic keeps only one of two port labels on one net, so the sign-off's LVS would miss a pin. The ports of the cell are therefore those of the schematic, and the bank's ports sit at the track ends of its first and last slices. The generator reads the x of the ``Q`` and ``RD`` risers from the drawn ``sr_cell`` and lands on ``Q`` there.

``EN`` and ``RD`` go straight up on metal4 to their tracks in the NMOS channel of ``sca_cell``. Below those tracks ``sca_cell`` has metal4 in its risers at the left, in the top plate over the capacitor and in the bottom-plate strip at its right edge. The columns stand right of the strip, because beside the top plate every edge of ``EN`` or ``RD`` would couple into the storage node. ``sr_cell`` and ``pc_cell`` read that stretch from the drawn ``sca_cell`` (``draw::storage_window``), 0.3 um clear of the strip, and ``sr_cell`` places its ``RD`` riser in it. ``pc_cell`` keeps the ``RD`` column empty, with every riser centre 0.7 um from it, so its 0.4 um risers stay 0.3 um from ``RD``. ``EN`` runs from its riser on a metal3 jog under the NMOS row to a column 0.7 um beside ``RD``'s, or at the start of the stretch when ``RD`` stands further right, which adds 2 fF to ``EN``.

============================== ======== ======== ========
x in um                        100 fF   250 fF   400 fF
============================== ======== ======== ========
right edge of the strip        14.51    18.12    21.06
``RD`` column                  18.94    18.94    21.59
``EN`` column                  15.01    19.64    22.29
============================== ======== ======== ========

``tests/cases/slice_columns.sh`` stacks three slices of ``sr_cell``, ``pc_cell`` and ``sca_cell`` at the main sizes and both range ends, draws a straight metal4 column and a via3 for each of ``EN`` and ``RD``, and checks with KLayout that each column joins its two nets and no other and keeps 0.3 um from other metal4. With ``EN`` at 8.385 um, where it stood before, the column joined the top plate at all three sizes, and ``RD`` joined it at 400 fF (review finding R4-2).

The cell passes DRC, LVS (32 devices, 7 ports) and extraction in the sign-off, and DRC and LVS at both ends of the capacitor range. Drawn with b, f and b_bias of 1, 1 and 1, 2, 2 and 3, 3, 4 and 6, and 1, 5 and 5, it is clean in Magic's DRC and netgen matches it to its schematic. ``tests/cases/token_tracks.sh`` draws it with those counts, stacks 16 slices of ``sr_cell`` and ``pc_cell`` and follows the nets with KLayout. ``A`` of slice n must carry token n-b and ``B`` token n+f, the first f and the last b_bias tokens must leave at the ends beside the tracks from ``TPREV`` and ``TNEXT``, and the bias track must run the whole row on no token and no port. The fault ``left_jog_shift`` moves the jogs of the left-running group by one jog pitch, which DRC and LVS of one cell do not see, and the test must fail on it. About 12 right-running and 5 left-running tracks fit beside the ``Q`` riser at this pitch. Two faults of the storage row came to light on the way. Two ``sca_cell`` side by side fail the kit's deck at their common edge (hvi.2a and psdm.1), and the metal1 of the guard ring of ``sca_cell`` stops 0.3 um above its bottom edge, so it does not meet the ``VSS`` rail of ``pc_cell`` by abutment. Both stand in ``signoff/pending`` with the slice.

Layout of bank_bias
-------------------

``layout/bank_bias.tcl`` draws the cell that stands left of the storage row of slice 0, 14.0 um wide at the height of ``sca_cell`` (52.1 um at the present sizes), with its ``VSS`` rail, n-well and ``VDD`` rail where ``sca_cell`` has them. ``VBIAS`` leaves at the right edge at the height of the ``VBIAS`` track of ``sca_cell``, between two ``VSS`` shields. The diode's source does not go to the nearest rail. It leaves on a strap of its own at the height of the ``VSS`` track of ``sca_cell``, where the tails' sources are, and joins the rail only at the right edge. That alone does not meet review finding R3-1, because ``sca_cell`` ties its ``VSS`` track to its guard ring in every cell, so in a bank the strap runs beside the rail and is tied to it in every slice. By a hand estimate of the fourth review round (about 1.8 ohm of ring and track per slice, two tails of 158 uA at mid-bank, the rail fed from both ends), a tail at mid-bank sees about 2.3 mV less than the diode, about 1.5 % of its current. The strap must be tied to the rail only beside the diode, or the drop budgeted, and the tail currents of cells 0, 8 and 15 printed on the RC-extracted bank. This stands in ``signoff/pending`` with the bank. The diode is drawn like a tail, two fingers of 3.31 um against 3.3125 um in the schematic, because the kit's generator rounds a finger to 10 nm. ``IREF`` is at the left end of its track and ``BEN`` at the bottom edge, for the bias ``pc_cell`` below. The test ``tests/cases/bank_bias_alignment.sh`` checks at the present sizes and both ends of the range that the cell has the height, n-well and rails of ``sca_cell`` and that its strap and ``VBIAS`` lie at the heights of the tracks of ``sca_cell``. It checks the heights only, because nothing meets by abutment yet (below).

The cell passes DRC, LVS (5 devices, 5 ports) and extraction in the sign-off of the clean-clone CI of 33a3b4e, with 40.5 fF of wiring, of which 7.5 fF load ``VBIAS`` (``signoff extract`` of 4de99b9, whose drawing of the cell is that of 33a3b4e). Two gaps remain for the bank. The tracks and guard ring of ``sca_cell`` start 0.3 um inside its left edge and its ``VDD`` rail 1.45 um inside, so nothing meets by abutment yet, and in ``sca_cell`` ``VBIAS`` runs between ``TD`` and ``IN`` rather than between ``VSS`` wires, so only the piece inside ``bank_bias`` is shielded. Both are for the bank layout.

Benches
-------

Each bench is a plain ngspice deck in ``benches/`` with a row of the project's own in ``signoff/tutam.toml``, run at the five CI corners.

============ ================================================================== ==============================
Bench        What it does                                                       Rows
============ ================================================================== ==============================
``shift``    8 ``sr_cell`` stages, each ``RD`` on a ``sca_cell``, a token from  ``shift_errors`` (0),
             ``RST`` and a ``TIN`` pulse, every stage checked late in every     ``shift_errors_30mhz``
             period, at 15 MHz and at 30 MHz                                    (stretch)
``toggle``   one ``pc_cell`` driven by token pulses with b = f = 1, with        ``toggle_errors`` (0)
             ``ALLON`` raised and released in mid-readout, a reset in
             mid-readout and a reset while the OR output is high
``timing``   five register stages, four ``pc_cell`` and four ``sca_cell``       ``read_gap_ns`` (> 0),
             on one column, fed from ``bank_bias`` and a PMOS mirror, with a    ``enable_margin_ns`` (> 0),
             full-scale falling step at the two read edges of interest          times (stretch)
``bias_on``  ``bank_bias`` with 16 ``sca_cell`` tails on ``VBIAS``, ``IREF``    ``bias_on_ns``,
             from a PMOS mirror, ``BEN`` raised after an idle period            ``idle_tail_na`` (stretch)
============ ================================================================== ==============================

In ``timing`` a read switch counts as open once its NMOS gate ``RDN`` is below 10 % of ``VDD`` and its PMOS gate ``RDB`` above 90 %, both inside ``sca_cell`` behind its read gate, because neither device then conducts at any column level of the range. It counts as closed as soon as either gate has crossed those levels. ``read_gap_ns`` is the time from the switch of cell n open to that of cell n+1 closing. ``enable_margin_ns`` is t_enable_off - t_holdoff, from the edge that ends period n to ``EN[n]`` falling and to the switch of cell n open. ``buffer_on_ns`` (t_on) runs from the edge that loads token n-1 to the follower source of cell n within 1 mV of its level at its read edge.

Timing
------

The sign-off of the clean-clone CI of 33a3b4e (2026-12-24) gave the following, with every cell of the benches extracted. ``shift_errors``, ``shift_errors_30mhz`` and ``toggle_errors`` were 0 at every corner.

====================== ============ ============ ============ ============ ============
Figure                 tt           ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low
====================== ============ ============ ============ ============ ============
t_enable_off (ns)      5.16         6.09         7.12         4.83         5.98
t_holdoff (ns)         2.47         2.87         3.31         2.32         2.74
enable margin (ns)     2.69         3.22         3.81         2.51         3.25
read gap (ns)          1.32         1.51         2.14         1.37         1.87
t_on (ns)              18.0         18.6         21.0         18.5         19.9
t_on_bias (ns)         59.7         59.5         65.6         62.1         63.3
idle tail (nA)         0.47         0.49         0.58         0.73         0.72
====================== ============ ============ ============ ============ ============

The slowest turn-on is 21.0 ns at ss_hot_low, inside one period, so b = 1. The enable of cell n falls at least 2.51 ns after its read switch has opened (ff_hot_high), so the clamp never pulls the column while cell n+1 settles it, and f = 1. The drawn ``pc_cell`` holds the enable 1.4 ns to 2.2 ns longer than its schematic, because its 114 fF of wiring slows the long pull-up and the buffer. With the schematic ``pc_cell`` beside the other extracted cells, a ``signoff sim`` run of ``timing`` on 2026-12-24 gave an enable margin of 1.11 ns to 1.62 ns, and the drawn cell gives 2.51 ns to 3.81 ns. The read gate of ``sca_cell`` opens the switch of cell n 0.23 ns to 0.34 ns later and closes that of cell n+1 0.66 ns to 0.95 ns later, which widens the read gap and shortens the read. The bias line needs 65.6 ns at ss_hot_low with the drawn ``bank_bias``, 1.0 ns more than with its schematic, so b_bias = ceil(65.6 / 66.7) + b = 2 with 1.1 ns to spare. The ``VBIAS`` wire along the bank is not in this bench yet, and the architecture expects about 90 fF of it, so b_bias may grow to 3 on the extracted bank (``unbuilt:check:b_bias``). The time also depends strongly on the capacitance of the ``IREF`` wire, which the datasheet bounds (design note "Two banks on one IREF source").

The turn-on of a buffer is not set by the logic but by the bias line and the column. When ``EN`` rises, the drain of the tail jumps from near ``VSS`` to about 2 V and kicks ``VBIAS`` up through the tail's gate-drain capacitance, by 60 mV at tt in a run of the ``timing`` deck with the schematic ``sca_cell`` and its waveforms written out. The follower source follows the tail current and rings for several ns before it is within 1 mV. The same kick reaches the cell that is being read at that edge. At the same edge the cell before reads onto the column, and a full-scale fall of the column reaches the turning-on source through the capacitance of its open read switch. In a run at tt with the waveforms written out, the source of cell 2 rose 3.9 mV above its final level 15 ns after the edge and was back within 1 mV after 17.5 ns. Until 2026-12-24 the deck had no cell 0, so the column floated until edge 2 and its level came from the operating point. On the schematic that level was near 0 V, the first step was small, and t_on read 8 to 10 ns. With the extracted ``sr_cell`` it was 3.3 V, and t_on read 16 to 22 ns. Cell 0 now reads in period 1 and leaves a full-scale fall for edge 2, as in the bank, whose ``turn_on_ns`` row reads 18 to 21 ns. The bank's read bench includes it, and its worst readout error at 30 ns is 0.43 mV (design note "The 16-cell bank").

``idle_tail_na`` is the whole supply current of one cell while ``BEN`` is low, so it includes the leakage of its other devices. It is an upper bound for the tail.

The ``bias_on`` and ``column16`` decks start with a power-up phase like the bank benches: the strobes high (the top plates at ``VR``), and in ``bias_on`` also ``BEN`` and every ``RD`` high for the first 20 ns, in ``column16`` the read switch of cell 0. Before it, each top plate, each column and, in ``bias_on``, the whole follower branch of every cell floated at the operating point, and at ss_cold_low ngspice reached it only through its transient fallback. With the phase every operating point converges directly. ``column16`` gave the same figures to four digits. ``bias_on`` moved by at most 0.4 ns, but the idle current moved from 0.05 nA to 0.50 nA at ss_cold_low and from 1.13 nA to 0.67 nA at ff_hot_high, because the nodes of an idle cell have not reached their leakage equilibrium within the 1 us of idle, so the figure depends on where they start. It remains an upper bound of the order of 1 nA, against a tail current of about 160 uA when on.

The figures of the stretch rows came from ``signoff sim`` as well. One run of a bench at one corner took about 4 s (``toggle``), 18 s (``shift`` and ``bias_on``) and 38 s (``timing``) on this machine.

Sizing
------

``tutam size`` predicts the four times from its own equations. A logic inverter driving two like it is simulated at each corner (0.096 ns at tt, 0.128 ns at ss_hot_low), and each logic path is counted in such gates: 5 from the clock to the token, 6 from the token to ``EN`` rising, 18 to ``EN`` falling (12 of them stand for the long PMOS of the enable gate, as they did for the six 1 um inverters before it), and 3 to the read switch open. The turn-on adds the tail pulling the clamped source down and gm settling it to 1 mV, and the bias turn-on has ``IREF`` charge the line to the diode's threshold and the diode settle it to 1 % of the current. b, f and b_bias come from the slowest corner of the predicted times, and ``make compare`` checks that the measured times give the same numbers.

All four times are listed as misses in ``signoff/pending`` with their reasons. t_enable_off is 35 % to 38 % short, because the equation leaves out the wiring of the drawn ``sr_cell``, and the long enable PMOS holds ``EN`` about 0.35 ns longer than the chain that the 12 gates were counted for. The hold-off leaves out the read gate inside the drawn ``sca_cell``, the turn-on leaves out the bias-line kick, and the bias turn-on leaves out the Miller charge of the tails. All four misses are on the short side, but each time is far from the period boundary that would change b or f, and b, f and b_bias agree (1, 1 and 2).
