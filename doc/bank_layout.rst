The drawn bank
==============

The bank is a row of 18 columns at the 24 um pitch: the left end, the 16 slices and the right end. Each column stacks the register row at the bottom, the enable row and the storage row on top, so the clock and the tokens never cross a storage cell. The chip of one bank, ``sca_chip16``, puts the lead-in (b_bias stages) on the left and the lead-out (f stages) on the right.

.. code-block:: text

   | lead-in |  left end  | slice 0 | ... | slice 15 | right end  | lead-out |
   |         | bank_bias  | sca_cell|     | sca_cell | bank_tail  |          |
   | enable  | bias_enable| pc_cell |     | pc_cell  |  (one cell,|  enable  |
   | sr_cell | bank_head  | sr_cell |     | sr_cell  |  3 rows)   |  sr_cell |

Every line of the bank meets its neighbour's by abutment. The generators place the cells and draw only the port labels, so the bank, the chip and the range ends come from the same scripts with the count of cells, b, f, b_bias, the pitch and the capacitor from the parameter set.

======================= =========================== ==========================================
Cell                    Generator                   Contents
======================= =========================== ==========================================
``sca_slice``           ``layout/sca_slice.tcl``    the three rows, a metal5 strap for each supply, the EN and RD columns up to sca_cell, a VSS column on metal4 between the EN and RD columns and the next slice, and a metal4 riser that joins the RST tracks of the two logic rows
``bank_head``           ``layout/bank_head.tcl``    CLK, RST and TIN through, the TFIRST buffers
``bias_enable``         ``layout/bias_enable.tcl``  the bias pc_cell: A on right track b_bias, B on the bias track, the other tracks straight, EN up to BEN
``bank_bias``           ``layout/bank_bias.tcl``    the bias cell, one pitch wide
``bank_tail``           ``layout/bank_tail.tcl``    the TLAST buffers, TNEXT onto the bias track, IN, VR and COL out to the right edge
``sca_bank16``          ``layout/sca_bank.tcl``     the 18 columns, a metal5 bar for each supply and the ports
``sca_leadin``,         ``layout/sca_leadin.tcl``,  sr_cell stages under enable pieces whose tracks meet the bank's
``sca_leadout``         ``layout/sca_leadout.tcl``
``sca_chip16``          ``layout/sca_chip.tcl``     lead-in, bank and lead-out
======================= =========================== ==========================================

At the sizes of the runs below (tail reference 201 uA) the slice is 24 um by 103.95 um, the bank 432 um by 103.95 um (44,906 um² in the LVS report) and the chip 504 um by 103.95 um.

Sign-off of the layout
----------------------

``signoff run signoff/bank.toml`` holds the bank and the chip to the kit's DRC deck and Magic's full rules, to LVS against ``sca_bank16`` and against the bench chain under the name ``sca_chip16``, and extracts the bank with R and C. The run after the right end was merged (a794b2d, 8 shared cores) passed drc in 35 s, lvs in 16 s and pex in 59 s. The RC netlist holds 1,620 transistors, 66,183 resistors and 32,042 capacitors. ``signoff/range.toml`` does the same for the bank and the chip at 100 fF and 400 fF, the bank with C alone. ``make rings`` finds ``16 storage nodes in 16 closed rings`` on the bank; the guard-ring legs of neighbouring cells merge into one strip, and each ring stays closed around its own node.

Column
------

``COL`` runs on the two metal3 tracks of sca_cell's channels (0.4 um each), joined by a metal4 riser in every slice and widened in ``bank_tail`` to the port at the right edge. From the read switches of slice 0 to the port the strap is about 400 um of 0.8 um of metal3, so by hand

    R = 0.047 ohm/sq x 400 um / 0.8 um = 23.5 ohm

We solved the resistor network of ``COL`` in the RC netlist of a794b2d (``signoff extract signoff/bank.toml sca_bank16``) for the resistance from each read switch's drain terminals to the port. Taken at the far terminal it is 74 ohm at slice 0 and 52 ohm at slice 15 for the PMOS switch (71 ohm and 49 ohm for the NMOS one), so the strap along the 15 slices adds 22 ohm, close to the hand value, and the rest lies in each switch's own contacts and stub. ``tests/cases/col_resistance.py`` takes the switch as one node and gives 45.4 ohm to slice 0 and 24.3 ohm to slice 15. The strap alone is under the 50 ohm of the architecture, and the path from the farthest switch is near it, so the tail rule takes ``column_wire_res`` = 45 ohm in series with the read switch (review finding R5-6).

The wiring of ``COL`` in that netlist is 295.5 fF, 18.5 fF a slice. With the junctions of the two open switches of a cell this is the 27 fF a cell that the sizing assumes (``column_cap_per_cell``, design note "Sizing").

Tail current after extraction
-----------------------------

With the earlier tail of 158 uA the bank settled 0.47 mV at ss_hot_low on the schematic but 2.5 mV with 16 RC-extracted slices in place of the schematic slice, and about 4 mV once the first full-scale falling read is resolved by a 0.25 ns step (design note "Cost of the RC-extracted bank"). The wiring on the follower source (28 fF a slice) and on the column, and the drop on the rails, slow the falling steps that only the tail slews. The sizing now gives the isolated step 0.4 mV of the 2 mV (``settle_share`` 0.2, from 0.5) and counts the strap, which raised the tail reference to 201 uA with a 24 ohm strap and to 204 uA with 45 ohm (tail 34.5 um, follower and enable switch 17.5 um). With 16 RC-extracted slices of the 201 uA sizes and the step of 0.25 ns, the first falling read settled 1.77 mV at ss_hot_low (against 3.86 mV at 158 uA) and the schematic 0.24 mV.

Rows on the extracted bank
--------------------------

The whole RC-extracted bank at the 201 uA sizes (a794b2d) ran outside CI at ss_hot_low, one core a run, with copies of the decks that probe the flat names (``xslice0_xcell_src``) and ``minutes = 300``:

============================= ============= ============= ======================================
Row                           Limit         Extracted     Run time
============================= ============= ============= ======================================
``settle_error_mv``           < 2 mV        1.609 mV      read, 2049 s
settling of cell 0 / 15                     0.975 / 0.365
``turn_on_ns``                < 66.7 ns     103.2 ns      (missed)
``inl_pct``                   < 1 %         0.898 %
``misread_cells``             0             0
``read_settle_ns``            stretch       39.1 ns
``droop_mv``                  < 2 mV        0.045 mV      hold, 1551 s
``hold_misread_cells``        0             0
============================= ============= ============= ======================================

The read bench's 2 ns step leaves the first falling read unresolved (design note "Cost of the RC-extracted bank"), so its settling figure is the deck's, not the resolved one. The turn-on misses: a follower source is still up to 5.2 mV from its level at its read edge (``src_edge``), where the schematic reaches it within 0.1 mV. The causes are traced in the next section. The power bench had not finished when this note was written, and the other corners were not run.

First read after idle
---------------------

The settling figures above and in the next section pass, and they hold for reads whose column starts from a previous read. The first read after idle fails ``settle_error_mv`` on the RC-extracted bank at ss_hot_low when its cell holds the bottom of the range. While the bank is idle, the clamp of every buffer holds its follower source at ``VDD``, and the read switches, all off, leak the undriven column up towards ``VDD``. ``COL`` stands at 2.89 V before the first read edge, so the read of a cell that holds IN = 2.5 V (0.549 V on the column) falls 2.34 V. That is 40 % more than the full-scale step of 1.66 V that the tail rule sizes for. 30 ns after the edge the column is 2.15 mV from its final value with a 1 ns maximum step and 2.30 mV with 0.5 ns, against the specification's 2 mV. The finer step gives the larger error, so the miss is not numerical. The column is flat from 40 ns to the end of the period, so its level 1 ns before the next edge is the final value.

These runs, outside CI, put the RC-extracted bank of ``signoff/bank.toml`` between the lead-in and the lead-out, with 1 pF on ``COL``, ``IREF`` at ``ibias`` (51.04 uA) from a 1:1 pfet_g5v0d10v5 mirror, ``VR`` at 1.33 V and the 15 MHz clock. The 16 cells were written with 20 ns strobes and held 0.2 us before the first readout after power-up, with IN = 2.5 V in cell 0. The same read settled 0.09 mV from a column held at 2.2 V by a previous read, 1.15 mV on the bank extracted with C alone and 0.64 mV at tt. Cells 1 to 15 stayed within 1.6 mV.

The read bench has no such read. It writes 0.5 V, the top of the range, into cell 0, so its first read falls from the idle column only to the top of the range, and its second readout starts from the level of cell 15. The row stays in ``signoff/pending``.

Turn-on on the extracted bank
-----------------------------

The read bench takes each follower source at its read edge and, if it is more than 1 mV from its level at the end of its read, follows it into the read period, so a source that is settled but moves in the read fails the row. We ran copies of the read deck at ss_hot_low that also wrote the sources, enables, read strobes, ``VBIAS`` and ``COL`` to a file, on one core outside CI. Runs 2 to 5 stopped after the first readout (1.76 us), so their figures cover 16 reads.

=== ======================================================== ============================================================
Run Netlist                                                  What the sources did
=== ======================================================== ============================================================
1   RC bank of a794b2d                                       0.5 to 1.1 mV from the end level just before the edge (cell 0 2.8 mV), then 1.4 to 5.2 mV at the edge; turn-on 103.2 ns
2   run 1 without the 45 capacitors from EN[n-1] to TP[n]    within 0.45 mV just before the edge (cells 0 and 15 2.8 and 1.1 mV), the same kicks at the edge
3   run 1 with the VDD and VSS resistors shorted             no kick at the edge, but 0.9 to 1.1 mV just before it
4   RC bank of ce3d9ee with the EN shield, rails shorted     within 0.14 mV at the edge in every cell, turn-on 8.5 to 28.1 ns
5   the same with its rails                                  kicks of 0.3 to 5.3 mV at the edge, ``VBIAS`` 5 mV up, turn-on 102 ns
6   RC bank of 683b1a2, with the EN shield and the bars      cells 1 to 15 within 0.37 mV at the edge, turn-on 34.3 to 34.8 ns; cell 0 1.28 mV off, 101.4 ns
=== ======================================================== ============================================================

Two layout faults moved the sources, and a third effect remains at cell 0.

The enable column of slice n rises on metal4 near the slice's right edge, 6 um from the top plate of cell n+1, and the RC netlist put 0.12 fF between them. ``EN[n]`` falls 3.7 ns into the read of cell n+1, which moves that cell's stored level by about 3 V x 0.12 fF / 260 fF = 1.4 mV, 1.2 mV at the source. The level is a common offset of every cell and leaves the INL alone, but it is a step on a stored sample during its read. ``sca_slice`` now draws a VSS column on metal4 between the enable column and the next slice, and the RC netlist of the bank holds no capacitance from ``EN[n-1]`` to ``TP[n]``. Run 4 drew that column on a full via stack, and the committed form drops it to the rail by a stack without the metal4 pad, which also fits the 400 fF end. At the 100 fF end the RD column lay right of the EN column, and the C-extracted bank of that end put 0.15 fF from ``RD[n-1]`` into ``TP[n]`` (about 4 mV on 110 fF when ``RD[n-1]`` falls in the read of cell n), so the shield now stands right of both columns, and neither end's extracted bank holds a capacitance from ``EN[n-1]`` or ``RD[n-1]`` to ``TP[n]``. The nominal bank keeps its shield where it was.

The clock edge draws the switching current of the clock inverters of every slice through the supplies. The straps of each slice met only through the rails of the rows, and the VSS port sat on one strap, so the edge lifted ``VBIAS`` by 15 mV for half a nanosecond and moved the sources by up to 9 mV, right at the instant where the bench takes them. ``sca_bank`` now joins the VSS straps with a 3.2 um metal5 bar along the bottom edge and the VDD straps with one along the top. In the RC netlist a follower drain then sees 32.5 to 37.1 ohm to the VDD port (39.0 to 47.3 ohm at ce3d9ee) and a tail source 21.4 to 23.3 ohm to the VSS port (28.0 to 32.8 ohm). About 18 ohm of the tail's is its own path to the rails, which carries no other cell's current. In run 6 the kick on ``VBIAS`` at the edge fell to 0.6 mV and the settling of the first readout was 1.197 mV (cells 0 and 15 0.711 and 0.477 mV), a passing figure of the bench's reads, not of the first read after idle at the bottom of the range (previous section).

Cell 0 still misses, because the bias is still moving when it is read. ``VBIAS`` is 5.3 mV short of its final value when the buffer of cell 0 turns on, one period after ``BEN`` (0.9 mV on the schematic), and it moves by another 1 mV during the read of cell 0, so the source of cell 0 is 1.28 mV off at its read edge. This is the b_bias check of review finding R3-6 on the drawn bank. b_bias must grow to 3 for this bank, which needs the two-bank and lead-shift decks to follow b_bias first (pending rows ``unbuilt:bench:two_bank_general`` and ``unbuilt:bench:lead_shift_general``).

The read, hold and clocked hold decks now place the chain at their top level, from ``sca_bank16_chain_top.spice`` that ``tutam bank`` writes beside the chain subcircuit, and probe each cell by a literal path such as ``v(xbank.xslice0.xcell.src)``, which the sign-off renames to the flat name, so they reach the extracted bank without copies.

Cost
----

The RC bank cannot be simulated within the CI budget. A read run of the whole RC-extracted bank at ss_hot_low on one core did not finish in the sign-off's 30 minutes, against about 67 s for the schematic, and the time goes into the sparse matrix of the rail networks (design note "Cost of the RC-extracted bank"). CI therefore runs the bank's benches on its schematic, and ``signoff/pending`` lists every bank row with the figures above. ``signoff sim signoff/tutam.toml BENCH -D bank_layout=build/gds/sca_bank16.gds`` runs a bench on the extracted bank. CI of e47bbff, which holds the drawn bank in ``signoff/bank.toml`` and its benches on the schematic, ended green in 3045 s on two cores (design note "The 16-cell bank").
