The drawn bank
==============

The bank is a row of 18 columns at the 24 um pitch: the left end, the 16 slices and the right end. Each column stacks the register row at the bottom, the enable row and the storage row on top, so the clock and the tokens never cross a storage cell. The chip of one bank, ``sca_chip16``, puts the lead-in (b_bias stages) on the left and the lead-out (f stages) on the right.

.. code-block:: text

   | lead-in |  left end  | slice 0 | ... | slice 15 | right end  | lead-out |
   |         | bank_bias  | sca_cell|     | sca_cell | bank_tail  |          |
   | enable  | bias_enable| pc_cell |     | pc_cell  |  (one cell,|  enable  |
   | sr_cell | bank_head  | sr_cell |     | sr_cell  |  3 rows)   |  sr_cell |

Every line of the bank meets its neighbour's by abutment. The generators place the cells and draw only the port labels, so the bank, the chip and the range ends come from the same scripts with the count of cells, b, f, b_bias, the pitch and the capacitor from the parameter set.

======================= ========================= ==========================================
Cell                    Generator                 Contents
======================= ========================= ==========================================
``sca_slice``           ``layout/sca_slice.tcl``  the three rows, a metal5 strap for each supply, the EN and RD columns up to sca_cell and a metal4 riser that joins the RST tracks of the two logic rows
``bank_head``           ``layout/bank_head.tcl``  CLK, RST and TIN through, the TFIRST buffers
``bias_enable``         ``layout/bias_enable.tcl`` the bias pc_cell: A on right track b_bias, B on the bias track, the other tracks straight, EN up to BEN
``bank_bias``           ``layout/bank_bias.tcl``  the bias cell, one pitch wide
``bank_tail``           ``layout/bank_tail.tcl``  the TLAST buffers, TNEXT onto the bias track, IN, VR and COL out to the right edge
``sca_bank16``          ``layout/sca_bank.tcl``   the 18 columns and the ports
``sca_leadin``,         ``layout/sca_leadin.tcl``, sr_cell stages under enable pieces whose tracks meet the bank's
``sca_leadout``         ``layout/sca_leadout.tcl``
``sca_chip16``          ``layout/sca_chip.tcl``   lead-in, bank and lead-out
======================= ========================= ==========================================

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

With the earlier tail of 158 uA the bank settled 0.47 mV at ss_hot_low on the schematic but 2.5 mV with 16 RC-extracted slices in place of the schematic slice, and about 4 mV once the first full-scale falling read is resolved by a 0.25 ns step (design note "Cost of the RC-extracted bank"). The wiring on the follower source (28 fF a slice) and on the column, and the drop on the rails, slow the falling steps that only the tail slews. The sizing now gives the isolated step 0.4 mV of the 2 mV (``settle_share`` 0.2, from 0.5) and counts the strap, which raised the tail reference to 201 uA with a 24 ohm strap and to 204 uA with 45 ohm (tail 34.5 um, follower and enable switch 17.25 um). With 16 RC-extracted slices of the 201 uA sizes and the step of 0.25 ns, the first falling read settled 1.77 mV at ss_hot_low (against 3.86 mV at 158 uA) and the schematic 0.24 mV.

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

The read bench's 2 ns step leaves the first falling read unresolved (design note "Cost of the RC-extracted bank"), so its settling figure is the deck's, not the resolved one. The turn-on misses: a follower source is still up to 5.2 mV from its level at its read edge (``src_edge``), where the schematic reaches it within 0.1 mV; the cause was not traced in this run. The power bench had not finished when this note was written, and the other corners were not run.

The read, hold and clocked hold decks now place the chain at their top level, from ``sca_bank16_chain_top.spice`` that ``tutam bank`` writes beside the chain subcircuit, and probe each cell by a literal path such as ``v(xbank.xslice0.xcell.src)``, which the sign-off renames to the flat name, so they reach the extracted bank without copies.

Cost
----

The RC bank cannot be simulated within the CI budget. A read run of the whole RC-extracted bank at ss_hot_low on one core did not finish in the sign-off's 30 minutes, against about 67 s for the schematic, and the time goes into the sparse matrix of the rail networks (design note "Cost of the RC-extracted bank"). CI therefore runs the bank's benches on its schematic, and ``signoff/pending`` lists every bank row with the figures above. ``signoff sim signoff/tutam.toml BENCH -D bank_layout=build/gds/sca_bank16.gds`` runs a bench on the extracted bank.
