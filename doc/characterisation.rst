Characterisation of the bank
============================

The sign-off judges the bank at the five CI corners with benches that CI can afford. Two conditions stay outside it. On a chip the readout clock keeps running while a bank holds its samples, because the other banks are being read, but the CI hold bench stops ``CLK`` for the 34.1 us hold to keep the run short. And the CI corners tie the process, the passives, the supply and the temperature together in five fixed ways, so the bank and each of its blocks also run once where the ranges cross. Every run below was made on 2026-12-23 with ``signoff sim`` on the schematic netlists (``--schematic``), at commits 52ab09c and 2cc565c, whose cell netlists are the same. The run times are wall times on the shared 8-core machine, with up to four simulations of ours and other people's jobs running at once.

Clocked hold
------------

``benches/clocked_hold.spice`` is the hold bench with the clock left running. It writes the pattern of the read bench (0.5, 2.5, 0.5, 1.0, 2.5, 1.2, 0.5, 1.4, 2.5, 1.6, 0.5, 1.8, 2.5, 2.0, 0.5 and 2.5 V for cells 0 to 15) with the same strobes, holds for 34.1 us and reads once, as ``hold`` does. ``CLK`` starts at the beginning of the hold and runs at 66.7 ns into the read, on the same edges as the read of ``hold``, so the hold sees 512 clock edges. ``RST`` stays low after its power-up pulse, and the lead-in's ``START`` stays low until half a period before the read, so the register holds no token and no enable should turn on during the hold. The deck keeps Gear integration, the KLU solver and the 20 ns maximum step that ``hold`` had at the time, and prints the same figures under its own names. ``hold`` has a 5 ns maximum step since the CACE sweep, where its 20 ns step lost the token of the readout at ff, 27 °C, 3.6 V (design note "CACE characterisation"). The clocked runs below read all 16 cells at their three corners, and the running clock keeps their steps short, but they were not run again with the shorter step, which the deck now takes, nor with the power-up phase of the bank benches (every strobe and ``ALLON`` high for the first 20 ns, design note "The 16-cell bank").

========================== ================================= ============================
Figure                     Row                               Limit
========================== ================================= ============================
``clocked_droop_mv``       largest move of a top plate       none, ``hold.droop_mv`` has
                           between the ends of the hold      < 2 mV
``clocked_misread_cells``  cells of the read after the hold  none, ``hold_misread_cells``
                           more than 1 % of the span off     has 0
                           the endpoint line
========================== ================================= ============================

The bench is not in ``signoff/tutam.toml``. It runs from ``signoff/characterise.toml``, which includes ``signoff/crossings.toml`` and adds this entry, with a longer limit than the sign-off's default:

.. code-block:: toml

   [[bench]]
   name = "clocked_hold"
   deck = "benches/clocked_hold.spice"
   cell = "sca_bank16"
   as_printed = ["clocked_droop_mv"]
   minutes = 60

The three runs were started together, ``signoff sim signoff/characterise.toml clocked_hold --schematic --corner CORNER`` for ss_hot_low, ff_hot_high and ff_hot_low. The stopped-clock figures beside them come from ``signoff sim signoff/tutam.toml hold --schematic --corner CORNER`` at the same corners, run one after another.

============= =============== =============== =============== ============== ========== ==========
Corner        droop, stopped  droop, clocked  misread,        misread,       wall (s),  wall (s),
              (mV)            (mV)            stopped         clocked        stopped    clocked
============= =============== =============== =============== ============== ========== ==========
ss_hot_low    0.0011978       0.0012383       0               0              121        811
ff_hot_high   0.0022807       0.0022957       0               0              120        907
ff_hot_low    0.0015029       0.0015638       0               0              115        846
============= =============== =============== =============== ============== ========== ==========

The running clock moves the droop by 0.015 uV to 0.06 uV, a few percent of figures that are themselves near the resolution of the transient, and the 16 column levels of the read after the hold agree with those of ``hold`` to the five printed digits at each corner. So clocking an empty register neither loses a sample nor turns a buffer on. Note that the schematic has no wiring capacitance between the clock or register nets and the storage node, so this run can't show clock coupling into the top plate. That needs the extracted bank. The top plates are probed at the same times as in ``hold``, which puts the second probe 0.5 ns into the rise of a clock edge.

A clocked run took 13.5 min to 15 min, about 7 times the stopped-clock run, with about 25,000 time points against about 4,650. That is about 0.4 core-minutes per clocked microsecond on the schematic, half of the 30 min to 36 min that the design review expected for the clocked hold. The extracted bank will be slower.

Crossings of the ranges
-----------------------

``signoff/crossings.toml`` adds the three crossings to the configuration as corners: ff with high R and C at 85 °C and 3.0 V (``ff_hot_low_rc_high``), ss with low R and C at 0 °C and 3.6 V (``ss_cold_high_rc_low``) and ss with high R and C at 85 °C and 3.6 V (``ss_hot_high``). The bank's read and hold benches and the shortest bench of each block ran there, one bench and one corner at a time, as ``signoff sim signoff/crossings.toml BENCH --schematic --corner CORNER``.

Limits marked "locked" come from ``signoff/tutam.limits.toml``, the others from the rows of ``signoff/tutam.toml``. ``bias_on_ns`` is a stretch row, but the bias must be on within b_bias - b periods of its enable, so with b = 1 and b_bias = 2 it is held to 66.7 ns here.

========================== ============ ===================== ================== =================== ===========
Figure                     Block        Limit                 ff_hot_low_rc_high ss_cold_high_rc_low ss_hot_high
========================== ============ ===================== ================== =================== ===========
settle error (mV)          sca_bank16   < 2, locked           0.409              0.196               0.438
turn-on (ns)               sca_bank16   < 66.7, locked        19.6               17.2                19.2
INL (%)                    sca_bank16   < 1, locked           0.376              0.361               0.365
misread cells              sca_bank16   0, locked             0                  0                   0
read settle time (ns)      sca_bank16   stretch               23.7               21.7                24.1
droop (mV)                 sca_bank16   < 2, locked           0.0012             0.0023              0.0019
misread after hold         sca_bank16   0                     0                  0                   0
shift errors, 15 MHz       sr_cell      0                     0                  0                   0
shift errors, 30 MHz       sr_cell      0, stretch            0                  0                   0
read gap (ns)              sr_cell      > 0                   0.961              0.677               0.850
enable margin (ns)         pc_cell      > 0                   1.627              1.241               1.505
t_on (ns)                  pc_cell      stretch               8.04               6.65                8.23
t_enable_off (ns)          pc_cell      stretch               2.85               2.27                2.71
t_holdoff (ns)             sr_cell      stretch               1.22               1.03                1.20
toggle errors              pc_cell      0                     0                  0                   0
t_on_bias (ns)             bank_bias    < 66.7 (b_bias)       51.3               46.7                51.5
idle tail (nA)             bank_bias    stretch               0.74               0.20                0.34
========================== ============ ===================== ================== =================== ===========

The read gap, the enable margin and the three times come from ``timing``, and ``t_on_bias`` and the idle tail from ``bias_on``.

======== ================== =================== ===========
Bench    ff_hot_low_rc_high ss_cold_high_rc_low ss_hot_high
         wall (s)           wall (s)            wall (s)
======== ================== =================== ===========
read     199                217                 192
hold     115                155                 142
shift    12                 14                  13
timing   47                 57                  48
toggle   5                  6                   5
bias_on  16                 16                  16
======== ================== =================== ===========

Nothing breaks at the crossings. The bank reads there as at the CI corners (design note "The 16-cell bank"). The worst settle error is 0.438 mV at ss_hot_high against 0.433 mV at ff_hot_high, the slowest turn-on 19.6 ns against 19.9 ns, and the INL stays below the 0.593 % of ss_cold_low. The droop stays at the few uV of the CI corners.

The cold crossing is the one to watch for the logic. Fast gates at 3.6 V shorten the delay chains that make the read switches break before make and keep the enable on past the read, so the read gap and the enable margin are smaller there than at any CI corner. For comparison, ``signoff sim signoff/tutam.toml timing --schematic --corner tt,ss_cold_low,ss_hot_low,ff_hot_high,ff_hot_low -j 3`` (74 s for the five) gave a read gap of 0.756 ns to 1.107 ns and an enable margin of 1.322 ns to 1.891 ns, both smallest at ff_hot_high. The same runs of ``bias_on`` (30 s for the five) gave 47.7 ns (ss_cold_low) to 52.7 ns (ss_hot_low).

On the schematic the bias turns on with 15 ns to spare, but the extracted ``sca_cell`` adds Miller charge on the bias line. ``signoff sim signoff/crossings.toml bias_on timing --corner ss_hot_low,ff_hot_low_rc_high,ss_cold_high_rc_low,ss_hot_high -j 3`` (103 s for the eight runs) ran the two benches again with the extracted ``sca_cell`` and the other cells as schematics, as the sign-off does now.

======================= =========== ================== =================== ===========
Figure, extracted cell  ss_hot_low  ff_hot_low_rc_high ss_cold_high_rc_low ss_hot_high
======================= =========== ================== =================== ===========
t_on_bias (ns)          64.7        62.7               58.0                63.5
read gap (ns)           0.589       0.531              0.320               0.432
enable margin (ns)      1.435       1.249              0.920               1.133
t_on (ns)               9.83        9.21               7.77                9.58
======================= =========== ================== =================== ===========

The bias turns on sooner at the crossings than at ss_hot_low, which keeps the least margin to the period (2 ns). The cold crossing again has the smallest read gap (0.32 ns) and enable margin (0.92 ns), below the 0.39 ns and 1.00 ns of the CI corners (design note "Power cycling"). Both stay positive, so ``sr_cell`` and ``pc_cell`` hold there, but with less margin than CI shows, and their layouts should be judged at ``ss_cold_high_rc_low`` as well.
