Cost of the RC-extracted bank
=============================

With ``parasitics = "rc"`` the sign-off gives one ``sca_slice`` about 2,900 resistors and 1,800 capacitors, and 16 such slices in the bank make the read bench about nine times as slow as the schematic. The time goes into the sparse matrix, not into time points or Newton iterations, and no reduction tried here brings the bank near the 1.4 times of the budget. The same runs show that the first full-scale falling read is not resolved by the deck's time step on an extracted slice, and that resolved it misses the 2 mV settling row.

Set-up
------

Every figure comes from the read bench at ss_hot_low, on one core each, with at most three runs at once on a shared 8-core machine. Each run replaces the ``sca_slice`` subcircuit of ``build/xschem/sca_bank16.spice`` with a slice netlist, probes ``xslice{$n}.xcell_src``, and adds ``rusage all`` after the ``tran`` in a copy of ``benches/read.spice``. The slices were built from this branch with

.. code-block:: sh

   make build/gds/sca_slice.gds schematics
   signoff extract build/rc.toml sca_slice     # [[cell]] sca_slice with parasitics = "rc"
   signoff extract build/c.toml sca_slice      # the same with parasitics = "c"

and each variant ran as

.. code-block:: sh

   /usr/bin/time -f "%e s" signoff sim build/cost/NAME/tutam.toml read --schematic --corner ss_hot_low -j 1 --out /tmp/cost_NAME

where ``build/cost/NAME/tutam.toml`` is ``signoff/tutam.toml`` with the bank's ``schematic`` and the read ``deck`` pointing at the variant's copies. Wall times vary by about 20 % with the load of the machine, so the ngspice analysis time (CPU) is given as well.

Where the time goes
-------------------

========================= ========= ======== ======== ========== ========== ========= ===========
Bank                      Equations Non-zero Fill-in  Time       Newton     Load (s)  Factor (s)
                                    entries  entries  points     iterations
========================= ========= ======== ======== ========== ========== ========= ===========
schematic                 8,833     57,519   6,640    4,908      19,152     26.5      7.2
C only                    9,425     68,602   (-329)   4,974      19,359     61.1      12.0
RC, as signed off         17,521    499,451  284,780  4,941      22,885     188.1     218.4
========================= ========= ======== ======== ========== ========== ========= ===========

The RC bank has the same number of time points as the schematic and 19 % more Newton iterations. Each iteration costs about seven times as much, because the factorization works on almost nine times as many non-zero entries (30 times the factor time) and the load adds about 75,000 elements. The entries come from the rails. Of the 2,914 resistors of a slice, 1,472 are on ``VSS`` and 1,104 on ``VDD``, between only 109 and 122 nodes. The sign-off removes Magic's inner rail nodes by star-mesh elimination, which is exact but leaves cliques of 10 to 28 device terminals joined pairwise, with values from 1 Ohm to 1e15 Ohm. Every other net has at most 15 resistors, and no node of the slice has an RC time constant above 15 ps, so the resistance matters through its IR drop and not through delay.

Options tried
-------------

The solver options of the deck act on time points and iterations, which barely change, so none of them was run against the matrix cost. ngspice 45 has no option that treats a small resistor as a short.

=============================== ======== ============= ========== =========== ======== ======== =========
Slice                           Wall (s) Analysis (s)  Settle     Read settle Turn-on  INL (%)  Misread
                                                       (mV)       (ns)        (ns)              cells
=============================== ======== ============= ========== =========== ======== ======== =========
schematic                       53       45            0.472      24.97       20.67    0.5548   0
C only                          105      96            1.398      32.02       28.48    0.5494   0
RC, as signed off               486      473           2.524      33.48       29.73    0.5717   0
RC, resistors under 10 Ohm      273      263           1.769      33.39       29.73    0.5622   0
shorted
Magic's own network, reduced    511      492           1.780      33.51       29.60    0.5676   0
without fill, C on one node a
net
=============================== ======== ============= ========== =========== ======== ======== =========

The 10 Ohm short, which joins the two ends of every resistor under 10 Ohm and adds up the resistors and capacitors that then lie in parallel, takes the resistors to 1,599 and the entries to 304,000. It halves the time but leaves the bank at five times the schematic. Apart from the first full-scale falling read (read 1 of the first readout) every read settles within 0.12 mV of the full RC run. Read 1 moves from 2.52 mV to 0.49 mV, and that difference is numerical (next section). Rebuilding the rails from Magic's unreduced network (4,861 resistors a slice) and removing only nodes whose elimination adds no entry gave 198,000 entries before factorization, but KLU then added 528,000 of fill-in, so it was slower than the sign-off's own netlist. Joining every ``VDD`` and ``VSS`` piece into its port (what ``extresist ignore`` would give) took 338 resistors a slice, yet a run of its first two reads had not finished after 20 minutes, where the full RC needs 2 minutes. That run was stopped, and the cause was not found.

The first falling read
----------------------

Read 1 slews the column by 1.6 V on the tail current, and on an extracted slice the slew ends only about 25 ns after the edge. The error at 30 ns then sits on a steep exponential (about 2.7 ns time constant), so a shift of a fraction of a nanosecond in the step sequence moves the figure by millivolts. The first two reads were run alone, with ngspice on the ``run.sp`` and ``cells.spice`` of each run above, the control section cut to ``tran 0.1n`` up to one period after read 1 and the same ``col30`` and ``colend`` measures, and a smaller maximum step:

=================== ============= ============= ============= ===================
Bank                Step 2 ns     Step 0.25 ns  Step 0.1 ns   Analysis (s), 2 ns
                    (deck)                                    / 0.25 ns / 0.1 ns
=================== ============= ============= ============= ===================
schematic           0.25 mV       0.34 mV                     15 / 36
C only              -0.36 mV      2.37 mV                     / 75
RC, as signed off   2.52 mV       3.86 mV       4.24 mV       111 / 274 / 541
RC, 10 Ohm short    0.49 mV       3.82 mV
=================== ============= ============= ============= ===================

Device bypass off moves the RC figure to 2.13 mV at the deck's step. Resolved, the 10 Ohm short agrees with the full RC within 0.04 mV, so the short is safe for this read as well. The important result is the level. With a resolved step the first falling read of the extracted bank settles to about 4 mV at ss_hot_low (and 2.4 mV with C alone), twice the limit, while the schematic stays at 0.34 mV. At the deck's step the row reads as met, or not, by chance.

Recommendation
--------------

We should first mend the read bench, with a maximum step of 0.1 ns to 0.25 ns over the 30 ns after each read edge (or a lower ``trtol``), and take the settling row of the extracted bank seriously, because it fails by about 2 mV. No extraction tried here keeps the figures and comes near 1.4 times the schematic. Shorting resistors under 10 Ohm keeps every figure within 0.12 mV and halves the RC cost, but even the C-only bank costs twice the schematic, so the allowance has to come from the bench (simulated time and step) or from a bank note that accepts about five times the schematic for the read bench on the RC bank.
