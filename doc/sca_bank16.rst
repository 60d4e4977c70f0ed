The 16-cell bank ``sca_bank16``
===============================

A bank is 16 column slices on one column, with one bias cell and one bias enable. Each slice ``sca_slice`` holds a storage cell ``sca_cell``, its enable ``pc_cell`` and one register stage ``sr_cell``. The register passes a single token from stage to stage on each rising edge of ``CLK``, the token of stage n reads cell n onto ``COL``, and the enable of cell n is on from the token of stage n-b until the token of stage n+f. So only b+f buffers draw current at a time, and the bias of the bank is on only from b_bias periods before its first read until f periods after its last. The sizes are b = 1, f = 1 and b_bias = 2 (design note "Power cycling").

The bank is drawn (design note "The drawn bank"), but its rows run on the schematic in CI, because the RC-extracted bank is too slow to simulate there. The rows on the extracted bank are pending.

Slice
-----

``sca_slice`` is a plain xschem schematic of the three cells.

======== ========== ================================================================
Port     Direction  Function
======== ========== ================================================================
VDD, VSS supply     3.3 V and ground
IN       analog in  write bus
WT       in         write strobe of this cell
VR       analog in  top-plate reset level
VBIAS    analog in  bias line of the tails
CLK      in         readout clock
RST      in         clears the register stage and the toggle flip-flop
ALLON    in         forces the enable high
D        in         token of the stage before (n-1)
A        in         token n-b, turns the enable on
B        in         token n+f, turns the enable off
Q        out        token of this stage (n)
COL      analog out column
======== ========== ================================================================

Bank
----

The ports of ``sca_bank16`` are those of the architecture.

================= ========== =========================================================================
Port              Direction  Function
================= ========== =========================================================================
VDD, VSS          supply     3.3 V and ground
IN                analog in  sample input, written into the cell whose ``WT`` is high
WT[15:0]          in         write strobe of each cell
VR                analog in  top-plate reset level
IREF              analog in  bias current from a branch of the chip's ``IREF`` source, ``ibias`` of the parameter set (51.04 uA at the present sizes, a quarter of the tail current)
CLK               in         readout clock
RST               in         clears the register and the enables
ALLON             in         holds every buffer and the bias on. ``ALLON`` changes only between readouts, because a read in progress when it falls fails the settling row (``settle_error_mv``)
TPREV[b_bias-1:0] in         the previous bank's ``TLAST``, or the lead-in
TIN               in         token into stage 0
TNEXT[f-1:0]      in         the next bank's ``TFIRST``, or the lead-out
TOUT              out        token of stage 15
TLAST[b_bias-1:0] out        copies of the last b_bias tokens, for the next bank's ``TPREV``
TFIRST[f-1:0]     out        copies of the first f tokens, for the previous bank's ``TNEXT``
COL               analog out column, driven by the buffer of the cell being read
================= ========== =========================================================================

The widths of the token buses and the taps of every enable follow b, f and b_bias, which xschem can't express, so ``tutam bank`` writes the bank from the parameter set:

.. code-block:: sh

   tutam/tutam bank build/sizes/sca_bank16.tcl -o build/xschem/bank

It writes ``sca_bank16``, ``sca_leadin`` and ``sca_leadout`` as xschem schematics and symbols, and the benches' chain of lead-in, bank and lead-out both as the subcircuit ``sca_bank16_chain.spice`` and as instance lines on the benches' own nets in ``sca_bank16_chain_top.spice``. The read, hold and clocked hold benches include the second, so that their probes reach the extracted bank. ``make`` runs it whenever the sizes change and netlists the result. The copies in ``xschem/`` are committed so that the bank can be opened without a build, and the sign-off's ``rebuilt`` check fails when they differ from the ones just written. After a new specification changes b, f or b_bias, copy the new files from ``build/xschem/bank`` into ``xschem/``.

Token k of the bank is the output of stage k for 0 to 15. Tokens before 0 come from ``TPREV``, the earliest at index 0, and tokens after 15 from ``TNEXT``. With b = 1, f = 1 and b_bias = 2:

============== ============= ======================== ==========================
Enable         On (A)        Off (B)                  Register input (D)
============== ============= ======================== ==========================
bias           ``TPREV[0]``  ``TNEXT[0]``
cell 0         ``TPREV[1]``  token 1                  ``TIN``
cell n, 1-14   token n-1     token n+1                token n-1
cell 15        token 14      ``TNEXT[0]``             token 14
============== ============= ======================== ==========================

``TOUT`` is the output of stage 15 itself. ``TLAST`` and ``TFIRST`` go to the neighbouring banks, so each is a copy of its token through two logic inverters. Taking them straight from the stages would have joined ``TOUT`` and ``TLAST[b_bias-1]`` into one net with two port names. The buffers delay the neighbour's toggles by two gate delays, which lengthens the enable margin of the next bank's last cell and shortens the bias turn-on of the next bank by the same amount.

``sca_leadin`` holds b_bias register stages and ``sca_leadout`` f stages, with their read outputs left open. In the benches the lead-in takes the chip's start token and drives ``TPREV`` and ``TIN``, and the lead-out follows ``TOUT`` and drives ``TNEXT``, as for the first and only bank of a chip. A readout therefore takes 16 + b_bias periods to the end of the last read, and f more until the bias and the last buffer are off.

Benches
-------

Each bench drives the bank through the lead-in and lead-out, writes with the 20 ns strobe of the design specification and feeds ``IREF`` from a pfet_g5v0d10v5 mirror with an ideal reference. ``COL`` carries 1 pF. Every bench starts with all 16 strobes and ``ALLON`` high for the first 20 ns, inside the power-up reset, so that the operating point has each top plate at ``VR`` and each follower source and tail node driven. The first sample is written at 60 ns, so the phase moves no figure (see Solver).

========= ========================================================================= =================================
Bench     What it does                                                              Rows
========= ========================================================================= =================================
``read``  writes 0.5 V and 2.5 V samples with mid-scale samples of 1.0 V to 2.0 V   ``settle_error_mv``,
          between them, reads them with the readout stopped at stage 15, writes     ``turn_on_ns``, ``inl_pct``,
          the complement, pulses ``RST`` and reads again                            ``misread_cells``,
                                                                                    ``read_settle_ns`` (stretch)
``hold``  writes the same pattern, holds 34.1 us with the clock stopped, reads once ``droop_mv``,
          and probes each top plate at both ends of the hold                        ``hold_misread_cells``
``power`` writes alternate full-scale samples and reads them with ``ALLON`` high,   ``current_ratio``,
          pulses ``RST`` with ``ALLON`` still high, drops ``ALLON`` and reads the   ``allon_settle_mv``,
          same samples with power cycling, then clocks two idle periods             ``release_settle_mv``,
                                                                                    ``current_ratio_hand`` and
                                                                                    ``buffers_on`` (stretch)
========= ========================================================================= =================================

The pattern of the read bench is 0.5, 2.5, 0.5, 1.0, 2.5, 1.2, 0.5, 1.4, 2.5, 1.6, 0.5, 1.8, 2.5, 2.0, 0.5 and 2.5 V for cells 0 to 15. It has full-scale falling and rising steps, with cells 0 and 2 at the other end of the range from cell 1, and steps from both ends of the range to mid-scale and back. The readout that stops at stage 15 leaves the enable, the bias and ``RD`` of cell 15 on, so cell 15 is written with its enable and its ``RD`` high. The read gate of ``sca_cell`` keeps its read switch open through that write.

Each read is judged 30 ns after its clock edge against the column 1 ns before the next edge. ``turn_on_ns`` runs from the edge that loads token n-b to the follower source of cell n staying within 1 mV of its level at the end of its read. A source still outside that band at its own read edge is followed into the read, so that the figure then exceeds b periods. INL and misreads use the 32 end levels against the endpoint line through the mean levels of the 0.5 V and 2.5 V reads, and a cell is misread when any of its reads lies more than 1 % of the span off that line. The droop is the largest move of a top plate over the hold.

The power bench averages the supply current of the bank, its clock buffer and its ``IREF`` branch over the 16 read periods of each readout. Its fixed current is the ``IREF`` branch during the cycled reads plus the current of the clocked idle periods after the token has left, where neither a buffer nor the bias is on. The buffer current is the rest of the readout with ``ALLON`` high, divided by 16. From these the bench works out the hand value (16 + x)/(b + f + x) for its own share x = I_fixed / I_buf, and the number of buffers that were on on average while cycling.

The read and power benches integrate with Gear. With the trapezoidal rule the follower source of a cell that had just turned on swung by 5 mV from step to step until the next forced step at a clock edge, which made ``turn_on_ns`` 32.9 ns at every corner. With Gear the same source settles within a few ns of its last disturbance.

``tests/cases/bank_benches.sh`` runs the three decks on fake banks built from ideal sources, whose figures are known by hand: each limit just met and just missed, the worst read and the worst cell first and last, and banks with a slice or a net missing, which must fail.

Results
-------

The sign-off of the clean-clone CI of commit 06e40d9 (2026-12-24, on six cores) gave the following on the schematics, with the register stage of 36 transistors, the enable of 32 and the storage cell of 22 with its read gate. Every row of the bank is met on the schematic at every corner, and each stands in ``signoff/pending`` for the extracted bank. The figures with the solver settings of f21904d, at each row's worst corner, are in the table of Solver.

====================== ========= ============ ============ ============ ============ ============
Row                    Limit     tt           ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low
====================== ========= ============ ============ ============ ============ ============
settle error (mV)      < 2       0.311        0.249        0.472        0.518        0.475
turn-on (ns)           < 66.7    18.0         18.3         20.7         20.6         20.7
INL (%)                < 1       0.334        0.571        0.555        0.160        0.351
misread cells          0         0            0            0            0            0
droop (mV)             < 2       0.0014       0.0011       0.0011       0.0021       0.0014
current ratio          > 4       6.62         6.74         6.71         6.47         6.63
misread after hold     0         0            0            0            0            0
settle, ALLON (mV)     < 2       0.135        0.132        0.169        0.168        0.184
settle, release (mV)   < 2       0.277        0.230        0.432        0.449        0.436
read settle time (ns)            22.8         22.8         25.0         23.9         24.3
hand ratio                       6.76         6.84         6.83         6.68         6.77
buffers on                       2.05         2.04         2.05         2.08         2.05
====================== ========= ============ ============ ============ ============ ============

The worst readout error is 0.52 mV, so the 1 mV share that the sizing gave the isolated step, and the rest for neighbours and extraction, leave the 2 mV limit with a wide margin on the schematic. About 0.08 mV of it is the numerical error of device bypass (see Solver). The slowest turn-on is that of cell 0 after the reset, because its bias has had only one period to settle when the buffer turns on.

**Checks against a second bench.** ``make compare`` sets the read bench's settling time beside that of ``column16`` at ss_hot_low (25.0 ns against 29.4 ns on the extracted cell with all 16 tails on) within 25 %, and the current ratio beside the bench's own hand value at tt (6.62 against 6.76, 2.0 % apart) within 10 %. A factor of 2 or a read edge taken a period off would fail both. The tool's predicted ratio of 7.19 is 8.5 % above the bench, because it counts the logic at 2 uA, while the bench draws about 33 uA in its clocked idle periods, clock buffer included.

**Cell written with its read token high.** The readout that stops at stage 15 leaves ``RD`` of cell 15 high while the complement is written. Until 782f478 that kept the read switch of cell 15 closed through the write, so the column loaded the follower source while the write gate clamped it. The cell then read 6.1 mV to 9.4 mV above the other 0.5 V cells of the second readout and set most of the INL. ``sca_cell`` now holds its read switch open while ``WT`` is high (design note "Storage cell ``sca_cell``"), and cell 15 reads within 0.17 mV of the mean of the other 0.5 V cells, which spread over 0.06 mV to 0.33 mV themselves. The INL is now set by the mid-scale reads of 1.6 V to 2.0 V, which lie up to 0.57 % below the endpoint line at the slow corners, so it fell most at the fast ones.

"Before" is the sign-off of 782f478 on 2026-12-24 and "after" is ``signoff sim signoff/tutam.toml read --schematic`` on 2026-12-24 at 68a11d7. The rows "cell 15" give its level in the second readout against the mean of cells 1, 4, 8 and 12, the other 0.5 V cells there, from the levels in the logs of ``signoff sim`` runs of both trees. The other figures of those runs for 782f478 equal its sign-off.

========================== ============ ============ ============ ============ ============
Row                        tt           ss_cold_low  ss_hot_low   ff_hot_high  ff_hot_low
========================== ============ ============ ============ ============ ============
INL before (%)             0.362        0.597        0.560        0.332        0.494
INL after (%)              0.324        0.573        0.545        0.160        0.345
cell 15 before (mV)        +6.59        +8.17        +9.41        +6.11        +8.83
cell 15 after (mV)         +0.17        +0.14        -0.00        +0.07        +0.07
settle error before (mV)   0.311        0.246        0.449        0.510        0.475
settle error after (mV)    0.316        0.258        0.449        0.515        0.471
turn-on before (ns)        18.29        18.10        21.35        20.76        19.92
turn-on after (ns)         18.01        18.36        20.77        20.37        20.01
========================== ============ ============ ============ ============ ============

The gate closes the read switch later, by 0.66 ns to 0.95 ns on the extracted cells (design note "Power-cycling cells"), but on the schematics it moved the settling error by at most 0.012 mV. Plain ngspice runs of copies of the read deck, with the extracted ``sca_cell`` of each tree and the extracted ``sr_cell`` in every slice, show more (ff_hot_high and ss_hot_low, 2026-12-24). There cell 15 read 10.9 mV and 14.1 mV high before the gate, close to the 16.6 mV misread tolerance, and 1.4 mV and 0.8 mV low after it, and the INL fell from 0.59 % and 0.79 % to 0.17 % and 0.54 %. The settling error rose from 0.56 mV and 1.14 mV to 0.58 mV and 1.23 mV, which the extracted bank must confirm. The gate costs four transistors, and ``sca_cell`` now has 22.

**Droop on the schematic.** A schematic switch has no drain junction, so the hold bench gives only a few uV. The extracted cell's own hold bench gives 0.04 mV to 0.05 mV at the hot corners (design note "Sizing"), which is still far inside 2 mV. The droop of the extracted bank waits for its layout.

Faults
------

============== ==================================================== ===========================================
Fault          Change                                               Result at the five corners
============== ==================================================== ===========================================
or_lookahead   token n+f input of the ``pc_cell`` OR tied to        ``current_ratio`` 1.65 to 1.66, fails 5
               ``VSS`` in the master, so every enable stays on
quarter_bias   diode of ``bank_bias`` as wide as a tail, so each    ``settle_error_mv`` 531 mV to 589 mV,
               tail gets a quarter of its current                   fails 5
============== ==================================================== ===========================================

The figures come from the fault runs of the same CI run of 06e40d9. Both faults are judged on the rows held on the schematic, ``current_ratio/schematic`` and ``settle_error_mv/schematic``. In the log of ``or_lookahead`` every read of the power bench still reaches its level (2.4953 V and 0.8468 V for the alternate cells at tt), so the ratio falls because the enables stay on and not because the token chain stopped. The layout halves wait for the bank layout, in which the drawn ``pc_cell`` and ``bank_bias`` stand.

Run time
--------

A bank run held about 2,000 transistors, nearly twice the architecture's estimate, because each ``sr_cell`` and ``pc_cell`` carried a delay chain and static latches (about 1,750 since the read driver below, and about 1,520 since the enable gate). The analysis times below come from ``rusage all`` in copies of the decks, run at ss_hot_low with ``signoff sim --schematic``, six at once on six cores of the 8-core machine (2026-12-23).

========= ================= ==================== ====================== =========================
Bench     Simulated (us)    Analysis time (s)    Time points            Newton iterations
========= ================= ==================== ====================== =========================
``read``  3.6               306 before, 102 now  6,384 before, 4,828    25,360 before, 18,823
``hold``  36.0              271 before, 158 now  10,695 before, 9,691   29,749 before, 25,620
``power`` 3.4               310 before, 252 now  6,215 before, 4,680    24,853 before, 18,729
========= ================= ==================== ====================== =========================

"Before" is the deck of f21904d. The hold bench spends most of its time on the 34.1 us of the hold, where its 5 ns maximum step set the number of points until the hold step below, so KLU and ``reltol`` gain little there and device bypass most. The power bench keeps the default solver and gains least.

**Logic.** The read driver of ``sr_cell`` took 18 of its 50 transistors, a six-inverter delay chain and a NAND that made ``RD`` rise late. One inverter with a long pull-down now does the same with 4 (design note "Power-cycling cells"), and the register stage has 36 transistors. A slice holds 100 instead of 114 (18 in ``sca_cell``, 46 in ``pc_cell`` and 36 in ``sr_cell``). Copies of the ``read`` deck with ``rusage all`` ran at tt with ``signoff sim --schematic`` on 0ca1d53 and on 92aead8, side by side on 2026-12-24:

==================== ============= ============
Read bench at tt     0ca1d53       92aead8
==================== ============= ============
wall time            144.5 s       118.4 s
analysis time        125.5 s       108.0 s
time points          4,958         4,900
Newton iterations    20,359        20,170
load time            87.0 s        73.8 s
settling error       0.316 mV      0.311 mV
turn-on              18.10 ns      18.29 ns
INL                  0.363 %       0.362 %
==================== ============= ============

The wall time is that of the whole ``signoff sim`` command, and the other times come from ``rusage``. Each Newton iteration loads 14 % less, close to the share of the transistors removed (14 in each of the 19 register stages of the lead-in, the bank and the lead-out, about 13 % of the run).

The enable gate of ``pc_cell`` went the same way. A NOR of ``Q`` and ``ALLON`` with a long PMOS in its pull-up replaced the three-input NOR and its six-inverter chain, so ``pc_cell`` has 32 transistors instead of 46 and a slice 86 instead of 100. That removes 14 transistors from each of the 17 enables of a bank run (16 cells and the bias), again about 13 % of the run. With the read gate that ``sca_cell`` took on the same day (four more transistors, see Results), a slice now holds 90 (22 in ``sca_cell``, 32 in ``pc_cell`` and 36 in ``sr_cell``). The same copy of the ``read`` deck ran at tt with ``signoff sim --schematic`` on 782f478 and with the new cell, four times side by side on 2026-12-24, with either one started first. The table gives the medians.

==================== ============= ==========================
Read bench at tt     782f478       32-transistor ``pc_cell``
==================== ============= ==========================
wall time            92.0 s        76.4 s
analysis time        85.0 s        69.0 s
time points          4,900         4,811
Newton iterations    20,170        19,842
load time            56.0 s        45.4 s
settling error       0.311 mV      0.319 mV
turn-on              18.29 ns      18.45 ns
INL                  0.362 %       0.358 %
==================== ============= ==========================

The new cell was faster in each of the four pairs, by 15 % to 22 % in analysis time. Run one at a time on the same day, the two decks took 75 s to 96 s each and did not separate, most likely because other work on the machine varied more between those runs than the logic's share of the load. The readout figures moved by less than 0.01 mV and 0.2 ns. The register of 782f478 is that of 92aead8, which took 118.4 s in the table above and at most 108 s in these runs, so the two tables should not be compared with each other.

**Hold step.** While ``CLK`` is stopped nothing in the bank switches, so the hold bench now allows a 100 ns step there. ngspice has one maximum step for a whole transient, so the deck gives 100 ns on its ``tran`` line and two dummy pulse sources put a breakpoint every 5 ns before and after the hold. After each breakpoint ngspice cuts the step well below the gap to the next one, so the step stays under 3 ns wherever anything switches, and the hold itself takes 351 points instead of 6,820. Copies of both decks with ``rusage all`` ran at the five corners with ``signoff sim --schematic`` on 2026-12-24, with the sr_cell of 92aead8:

============ ============ ============ ========== ================== ============== ==================
Corner       Droop, 5 ns  Droop, now   Change     Analysis time (s)  Time points    Newton iterations
============ ============ ============ ========== ================== ============== ==================
tt           1.4235 uV    1.4261 uV    +2.6 nV    157.3 to 96.8      9,785 to 4,506 26,983 to 16,775
ss_cold_low  1.1336 uV    1.1377 uV    +4.2 nV    164.9 to 97.8      9,792 to 4,561 27,077 to 17,154
ss_hot_low   1.1148 uV    1.1265 uV    +11.6 nV   157.7 to 99.0      9,639 to 4,468 25,448 to 15,885
ff_hot_high  2.0931 uV    2.0904 uV    -2.7 nV    162.5 to 99.4      9,849 to 4,586 27,097 to 16,840
ff_hot_low   1.3701 uV    1.3721 uV    +2.0 nV    155.5 to 97.7      9,765 to 4,470 26,395 to 16,056
============ ============ ============ ========== ================== ============== ==================

At the worst corner, ff_hot_high, the droop moved by 2.7 nV, against a tenth of its margin of about 0.2 mV, and no cell was misread at any corner. At ff, 27 °C, 3.6 V, where a 20 ns step had once lost the token, the new deck read all 16 cells with 2.111 uV of droop (2.115 uV with 5 ns). A run at ss_hot_low with ``reltol=2e-4`` and a 2 ns step gave 1.1254 uV, closer to the new deck than to the old one. That run also showed that the 5 ns step leaves the levels written at 2.5 V about 2.3 mV off in the write phase at ss_hot_low, against 0.25 mV with the 5 ns grid of breakpoints. Both decks judge their reads against their own endpoint line, so no figure of the hold bench depends on it, but the same settings in the read bench have not been checked in this way.

**CI on two cores.** Clean clones of f21904d and e907fe2 ran ``CI=true HOME=$(mktemp -d) bash .ci/run`` side by side on 2026-12-23, pinned with ``taskset`` to cores 0 and 1 and to cores 2 and 3 of the 8-core machine, which did nothing else meanwhile. Both ended green.

====================== ========== ========== ========== ==========
Part                   f21904d    e907fe2    782f478    e3793c6
====================== ========== ========== ========== ==========
spec check             2462 s     1564 s     1542 s     1360 s
faults                 1481 s     1039 s     882 s      829 s
CACE agreement run     246 s      101 s      78 s       77 s
CI wall time           4317 s     2829 s     2644 s     2513 s
====================== ========== ========== ========== ==========

A clean clone of 782f478, with the drawn ``sr_cell``, the range check and the 100 ns hold step, ran pinned to cores 0 and 1 on 2026-12-24, beside a second clean clone on cores 2 to 7 and a few short simulations of other work that were not pinned. It ended green in 2644 s, 44 minutes, inside the 45-minute aim of the budget. Its spec check took about as long as that of e907fe2, although the read and hold benches became cheaper; the time of each bench inside that run was not measured. Until then CI ended in 47 minutes on two cores (e907fe2), inside the 60 minutes of the budget and 2 minutes over its 45-minute aim. After the spec check the faults take longest. Each simulated fault runs its bench at the five corners one after another, and the power bench of ``or_lookahead``, about 250 s a corner on the default solver, sets their time. An earlier run of f21904d, pinned to cores 0 and 1 while six simulations of this work shared the other cores, took 5138 s.

A clean clone of e3793c6, with the drawn ``pc_cell`` and ``bank_bias`` in the timing, toggle and bias benches and in the range check, and the token-track fault, ran pinned to cores 0 and 1 on 2026-12-24 and ended green in 2513 s, 42 minutes. For most of that time a second clean clone ran pinned to cores 2 to 7, and for its first ten minutes a few two-bank simulations of other work ran beside it, most of them moved to cores 2 to 7 but not all. The spec check took 182 s less than at 782f478, although every cell of the timing bench is now extracted, most likely because the enable of 32 transistors made the bank benches cheaper; the time of each bench inside the run was not measured. The later commits up to the one that closes this work changed documents, the two-bank deck outside CI and the wording of the datasheet, and no bench or layout of CI.

A clean clone of 21ad556, with the drawn bank, the chip of one bank, the lead rows and ``signoff/bank.toml`` in CI and the tail at 204 uA, ran pinned to cores 0 and 1 on 2026-12-24 in 3350 s, 56 minutes, beside a second clean clone on cores 2 to 7, which took 2358 s. Both ended in exit 1. The sign-off ended OPEN with only pending items open, ``signoff/bank.toml`` and both range ends in SIGNOFF PASS, and two checks of the project failed: the comparison, because the pedestal sigma at tt now agrees with its prediction and was still listed as a miss (mended in 9acc7b3, not rerun), and the CACE agreement, whose ``turn_on_ns`` at ss_hot_low lay 0.65 ns from the sign-off's against 0.42 ns allowed (not mended). The bank's own benches still run on its schematic here.

A clean clone of e47bbff, with the CACE templates on the extracted lead rows, the bank benches on the top-level chain, the VSS shield beside EN and the metal5 supply bars, ran pinned to cores 0 and 1 on 2026-12-24 and ended green in 3045 s, 51 minutes, inside the 60 minutes of the budget and 6 minutes over its 45-minute aim. Its spec check took 1421 s and the faults 842 s. A second clean clone of the same commit ran beside it on cores 2 to 7 and ended green in 2061 s. The bank's own benches still run on its schematic in both.

