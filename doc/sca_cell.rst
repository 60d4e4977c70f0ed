Storage cell ``sca_cell``
=========================

``sca_cell`` holds one sample of the SCA bank and buffers it onto the shared column. It follows "A power cycling circuit for switched-capacitor arrays" (Campeny, Abusleme and Kuleshov), section "Design", with the storage changed to bottom-plate sampling so that a thick-oxide NMOS follower can read the whole 0.5 V to 2.5 V input range at 3.0 V.

Operation
---------

While ``WT`` is high the top plate (``TP``) is held at ``VR`` by the NMOS switch ``MT`` and the bottom plate (``BP``) follows ``IN`` through the transmission gate ``MBN``/``MBP``. At the falling edge of ``WT`` the top switch opens first and fixes the charge. Two local inverters then open the transmission gate and turn on ``MPU``, which pulls the bottom plate to ``VDD``. The top plate is left at ``VR + VDD - IN``, between about 1.9 V and 4.5 V. Only the drain of ``MT`` and the gate of the follower touch it, so it may rise above ``VDD``.

The follower ``MF`` reads the top plate. Its tail is the mirror device ``MTL`` on the bank bias line ``VBIAS``, switched by ``ME`` in its drain. We gate the tail in the drain, not in the gate or the source, so that turning a buffer on or off couples only the small gate-drain overlap of ``MTL`` into ``VBIAS``, which the next cell is already using. While ``EN`` is low the PMOS ``MC`` clamps the follower source to ``VDD``, so the off follower draws no current and every cell starts its next sample from the same source voltage. The read transmission gate ``MRN``/``MRP`` connects the follower source to ``COL`` while ``RD`` is high and ``WT`` is low.

While ``WT`` is high the buffer is held off and clamped whatever ``EN`` says. ``MEW`` in series with ``ME`` cuts the tail and ``MCW`` beside ``MC`` clamps the source, both on the local complement of ``WT``. A cell that is written while its enable is still high (after a readout stopped midway, after the last bank with no next bank, or with ``ALLON`` high) therefore samples with its follower source at ``VDD`` like every other cell. Without the gate such a cell read about 40 mV away from a normally written one at tt, which is more than the 1 % misread tolerance (``enable_history`` below).

The read switch is gated the same way, so it stays open while ``WT`` is high whatever ``RD`` says. A NAND of ``RD`` and ``WTB`` gives ``RDB``, which drives ``MRP``, and an inverter of ``RDB`` gives ``RDN`` (``RD`` and not ``WT``), which drives ``MRN``. A readout that stops at stage 15 leaves ``RD`` of cell 15 high while the complement is written. Before the gate, the closed switch loaded the follower source with the column while ``MCW`` clamped it, and that cell read 6.1 mV to 9.4 mV above the other cells of its level (design note "The 16-cell bank"). The gate costs four transistors, so the cell has 22 instead of 18. Its devices have the widths of the register's read buffer (``buffer_wn`` and ``buffer_wp``), because at the widths of the local inverters the switch closed so late that ``column16`` read 1.006 mV at 30 ns at ss_hot_low, over its 1 mV row, and at the buffer widths it reads 0.87 mV (``signoff sim``, 2026-12-24, d1a3563). The wider devices fit in the height of the rows. ``WTB`` is steady through a read, so ``RD`` drives the NAND's NMOS next to the output, whose series node is then already at ``VSS`` when ``RD`` rises. The PMOS side still opens one gate after ``RD`` and the NMOS side two, and the hold-off grew by 0.23 ns to 0.34 ns on the extracted cells (design note "Power-cycling cells"). On the schematics at tt and ff_hot_high, a transmission gate that passes ``RD`` straight to ``MRN``, with a pull-down on ``WTD``, opened the switch only 0.03 ns sooner, because the rise of ``RDB`` into the 12 um PMOS sets the hold-off. It also closed the NMOS as early as before and took the read gap at tt back from 0.69 ns to 0.49 ns, and it needed one more transistor, so we kept the NAND and the inverter.

The transfer is inverting, with a gain of about 0.83 set by the capacitive divider of the storage capacitor and the follower input.

Ports
-----

======== ========== ==============================================================
Port     Direction  Function
======== ========== ==============================================================
VDD, VSS supply     3.3 V and ground
IN       analog in  write bus
WT       in         write strobe, sample taken at the falling edge
VR       analog in  top-plate reset level, 1.4 V
VBIAS    analog in  gate of the tail, from the bank bias mirror
EN       in         buffer enable (tail on, clamp off)
RD       in         read token, connects the follower to ``COL`` while ``WT`` is low
COL      analog out column output
======== ========== ==============================================================

Sizes
-----

The sizes come from the sizing tool, which writes them to ``build/sizes/sca_bank16.tcl`` from the design specification. The schematic (through ``xschem/xschemrc``), the layout generator and the benches all read that one file. The tool column below is that file as ``make`` writes it now, and the rules are in the design note "Sizing". Every length is the minimum of 0.5 um except the tail.

=================== ============ ============== ==================================================
Device              Hand (um)    Tool (um)      Reason
=================== ============ ============== ==================================================
``C`` (MIM)         11 x 11      11.06 x 11.06  kT/C noise at the low-C, hot corners
``MF`` follower     10 / 0.5     17.5 / 0.5     scales with the tail current, minimum length for body effect
``MTL`` tail        20 / 1       34.5 / 1       settling at ss_hot_low, overdrive near 0.25 V
``ME``, ``MEW``     10 / 0.5     17.5 / 0.5     small drop in the tail path
``MT`` top switch   2 / 0.5      2.5 / 0.5      a full-scale rewrite in the 20 ns strobe at ss_hot_low
``MBN``/``MBP``     4 / 8        5 / 10         in proportion to the top switch
``MPU`` pull-up     4            4              bottom plate to ``VDD`` in the hold
``MC``, ``MCW``     1            1              hold an idle node only
``MRN``/``MRP``     6 / 12       6 / 12         read switch near 1 kOhm, little column load
local logic         1 / 2        1 / 2          local delay and complements, gate of the read switch
``VR``              1.4 V        1.33 V         the tail's headroom at ss_hot_low
tail current        120 uA       204 uA         reference ``i_tail``, four times the bias branch ``ibias`` into ``IREF``
=================== ============ ============== ==================================================

The hand derivation below was the starting point of the tool, and it is kept because it shows where each size comes from.

**Storage capacitor.** The noise target of the design specification is 150 uV rms at 85 °C, which needs kT/C below (150 uV)^2, or C above 220 fF. An 11 um square of cap_mim_m3_1 gives 121 um^2 x 2 fF/um^2 plus 44 um x 0.19 fF/um, about 250 fF, and 141 uV rms at 85 °C. Droop does not set C. The top switch leaks about 0.36 pA at 85 °C on the extracted cell, which needs only 12 fF for 1 mV over 34.1 us.

**Tail current.** A full-scale step at the follower output is 0.83 x 2 V = 1.66 V, into the 1 pF column load plus about 0.2 pF of the bank's own column. The read has 27.5 ns, because 2.5 ns of the 30 ns go from the clock edge to the read switch. The linear time constant is C/gm plus the read switch, 1.2 pF / 0.87 mS + 1 kOhm x 1.2 pF = 2.6 ns, and settling from about 100 mV to 2 mV takes ln(50) = 3.9 of them, or 10.1 ns. The slew then has 17.4 ns, so the tail needs 1.2 pF x 1.66 V / 17.4 ns = 114 uA. We take 120 uA, which the bench sets as 30 uA into a quarter-size diode.

**Write switches.** The top switch sees only 1.6 V of gate drive above ``VR`` at ss, 0 °C, 3.0 V, so the write time was measured rather than estimated. Two cells that held 0.5 V and 2.5 V are written 2.5 V with the same short strobe and read, and the difference is what the strobe failed to erase (``write_history`` below). On the schematic at ss_cold_low a 20 ns strobe leaves 0.08 mV. The drawn cell is slower, and slower still when hot, because the switch loses more to mobility than it gains in threshold. It needs about 22 ns at ss_cold_low and 25 ns at ss_hot_low to leave 0.1 mV, so 25 ns is the shortest strobe of the drawn cell with these sizes. The sizing tool now sizes the switches for the 20 ns strobe of the design specification, and every cell bench writes with that strobe.

**Follower.** At 120 uA and 0.5 um, W = 10 um gives gm near 0.87 mS and an overdrive near 0.19 V. A longer follower has more body effect, which the architecture shows costs INL (0.62 % at 0.5 um against about 0.82 % at 1 um), so it stays at the minimum length. The width also sets the pedestal sigma, which is the follower's threshold mismatch: about 4.4 mV at W x L = 5 um^2 against the specification's 8 mV.

**VR and headroom.** ``VR`` must be low enough to keep the follower saturated when the top plate is highest (IN = 0.5 V at ff, 85 °C, 3.6 V) and high enough to keep the tail saturated when it is lowest (IN = 2.5 V at ss, 0 °C, 3.0 V). With 1.4 V and the top plate forced to its ideal hold level, the follower keeps 0.55 V of drain-source voltage against a saturation voltage of 0.26 V, and the tail keeps 0.62 V against 0.25 V (``follower_op`` below).

Layout
------

``layout/sca_cell.tcl`` draws the cell in Magic with the kit's device generators and reads the same sizes file as the schematic. Its drawing helpers (device placement, contacts, stubs, tracks, taps, ports and the final DRC and GDS) live in ``layout/draw.tcl``, which every generator sources. The device table and the vertical plan are there too, in ``draw::storage_plan``, because ``bank_bias`` stands beside the storage row of slice 0 and takes its rails, n-well and tracks at the same heights. The pitch and the capacitor size are parameters, so the same script draws the 100 fF to 400 fF cells of the next release. With the sizes of the tool the cell is 24.0 um wide and 51.7 um tall (1240 um²), against 45.1 um with the hand sizes.

From the bottom up, the cell holds:

- the NMOS row inside a closed p+ guard ring on ``VSS``, with the MIM capacitor over it;
- a channel of metal3 tracks for the nets of the NMOS row;
- a second channel for the nets of the PMOS row;
- the PMOS row in one n-well under an n-tap ``VDD`` rail.

Each device terminal reaches the track of its net on a metal2 stub, and a metal4 riser at the left joins the two tracks of a net that both rows use. The storage node never enters a channel. The drain of ``MT``, the gate of ``MF`` and the top plate meet on a metal3 island inside the ring, so the node sees only NMOS junctions, one gate and the capacitor. The bottom plate rises on the capacitor's own metal4 strip to its tracks. Wide devices are drawn in fingers (the tail in two fingers of 10 um, each read device in two), and the schematic keeps one device each, which LVS merges.

The read gate is one chain of three fingers in each row, the NAND and the inverter sharing their diffusion, so the NAND's series node ``RDM`` never leaves it. As separate devices its NMOS would not have fitted inside the ring at the 24 um pitch. ``RDN`` takes a track in each channel, which adds 1.5 um to the height. Its tracks lie between ``WTD`` and ``EN``. As first drawn, beside ``RDB``, which switches the other way, and ``COL``, they had 7.5 fF and 7.3 fF to those, and the enable margin at tt was 0.06 ns smaller.

Every port is labelled on metal in the top cell, the signals at the left end of their metal3 tracks and the supplies on their rails. A slice will abut the power-cycling and shift-register cells on these tracks. The n-well runs from edge to edge, so that the wells of two neighbouring cells merge. Stopped 1.1 um and 0.3 um short of the sides, as it first was, two cells side by side failed the 2 um spacing of thick-oxide n-wells (nwell.8) in Magic's rules.

**Capacitor range.** The ends of the range come from two specifications that differ from the bank's only in the noise target, 300 uV (100 fF, the floor) and 110 uV (409 fF needed, a plate of 14.0 by 16.28 um, since the width stops at 14 um). Their parameter sets are committed in ``spec/sizes/``, and CI draws the cell from both and checks it with ``signoff/range.toml``. The first 400 fF cell failed in two places, both mended in the generator:

- The plate's top edge lies above the storage-node island once the capacitor is taller than the NMOS row, and the metal4 riser from the plate to the island was drawn as a box from the plate down to the island, so it came out inverted and missed the via3 (metal4 spacing and via3 enclosure, and in LVS the top plate apart from the storage node). The riser now spans from the lower to the higher of the two.
- The bottom-plate gate ``MBP`` is 18 um wide there, and its diffusion reached more than 15 um from the n-tap rail (LU.3). A PMOS finger wider than 13.4 um is now folded into more fingers, which leaves the 250 fF cell unchanged.

====== ============== ============== =========================================
End    Plate (um)     Cell (um)      Storage node, tt / ss_cold_low / ff_hot_high
====== ============== ============== =========================================
100 fF 7.45 by 7.45   24.0 by 47.7   137 / 154 / 122 fF
400 fF 14.0 by 16.28  24.0 by 52.3   505 / 565 / 449 fF
====== ============== ============== =========================================

Magic 8.3.629 names a generated device cell by a 30-bit hash of its parameters, and two parameter sets can get the same name. Here a pfet_g5v0d10v5 of "w 6.0 nf 2" and one of "w 2.0 nf 1" did, and the second device was drawn into the first one's cell. The generator therefore stops when two different parameter sets share a name.

The drawn cell passes Magic's and KLayout's DRC, LVS against the schematic and the guard-ring check of ``layout/guard_ring.py`` (``make rings``), in ``signoff run signoff/tutam.toml --only drc,lvs,pex`` and at both ends of ``signoff/range.toml`` on 2026-12-24. Two copies side by side at the pitch are clean in both rule sets. Magic's extraction adds 241 fF of wiring capacitance over the whole cell. Two planted faults guard the drawing: an open top leg of the ring must fail the guard-ring check, and a gate of the enable switch cut from its track must fail LVS.

Runs
----

The operating points come from ``signoff sim signoff/tutam.toml follower_op --schematic --at vin=0.5,1.5,2.5``, run on the schematic netlist at the CI corners (ss_hot_low on 2026-12-22, after the corner was added to the specification). The bench holds the top plate at ``VR + VDD - IN``, so it shows the widest swing, without the 0.83 gain. The tail has the least margin at ss_hot_low, 0.29 V above its saturation voltage, where its mobility is lowest.

============= ===== ========= ============== =========== ============ =========== =========
Corner        IN    tail (uA) follower gm    follower    follower Vds tail Vdsat  tail Vds
                              (mS)           Vdsat (V)   (V)          (V)         (V)
============= ===== ========= ============== =========== ============ =========== =========
tt            1.5   133.3     0.870          0.19        1.46         0.26        1.72
ss_cold_low   2.5   131.5     0.920          0.16        2.34         0.25        0.62
ss_hot_low    2.5   128.9     0.736          0.22        2.30         0.31        0.60
ff_hot_high   0.5   131.2     0.690          0.26        0.55         0.30        2.25
ff_hot_low    0.5   129.9     0.676          0.26        0.50         0.30        1.72
============= ===== ========= ============== =========== ============ =========== =========

The history benches were first run on the schematic netlist with the write gate in place, except for the 40 mV figure, which came from the same bench on a netlist without ``MEW`` and ``MCW``.

- ``signoff sim signoff/tutam.toml write_history --schematic --corner ss_cold_low --at tw=10n,20n,50n,100n,1u`` gave 67.3 mV, 0.08 mV, 0, 0 and 0 mV.
- ``signoff sim signoff/tutam.toml enable_history --schematic`` gave 0 mV at all four corners with the gate, and 39.6 mV (tt), 31.7 mV (ss_cold_low), 49.3 mV (ff_hot_high) and 42.2 mV (ff_hot_low) without it.

On 2026-12-22 both ran again on the extracted netlist of the drawn cell.

- ``signoff sim signoff/tutam.toml write_history --corner ss_cold_low,ss_hot_low --at tw=10n,15n,20n,30n,1u``, and again with ``tw=22n,24n,26n,28n``, gave the write history below (mV).
- ``signoff sim signoff/tutam.toml enable_history --corner tt,ss_cold_low,ss_hot_low,ff_hot_high,ff_hot_low`` gave 0.66, 0.56, 0.52, 0.81 and 0.70 mV. The extracted cell is no longer exactly symmetric between the two histories, but the split stays far inside the 16.6 mV misread tolerance and the 2 mV that the review asks of two histories.

============= ===== ===== ===== ===== ===== ===== ===== ===== =====
Corner        10 ns 15 ns 20 ns 22 ns 24 ns 26 ns 28 ns 30 ns 1 us
============= ===== ===== ===== ===== ===== ===== ===== ===== =====
ss_cold_low   86.5  3.85  0.16  0.044 0.012 0.004 0.001 0.001 0.000
ss_hot_low    127   10.7  0.81  0.29  0.10  0.036 0.013 0.005 0.000
============= ===== ===== ===== ===== ===== ===== ===== ===== =====

On 2026-12-24 ``signoff sim signoff/tutam.toml enable_history write_history`` ran on the extracted cell with the read gate (68a11d7) and without it (782f478). ``enable_history`` gave 0.76, 0.61, 0.57, 0.96 and 0.78 mV with the gate, against 0.77, 0.65, 0.60, 0.96 and 0.78 mV without it, at tt, ss_cold_low, ss_hot_low, ff_hot_high and ff_hot_low. ``write_history`` with the 20 ns strobe gave 0.003 mV at ss_cold_low and 0.043 mV at ss_hot_low on both, far below the table above, which came from the cell of 2026-12-22.

The mirror gives 130 uA to 136 uA from 30 uA, a little above four times, because the tail sees more drain voltage than the diode. The pedestal figures are in the pedestal report.

Crossings of the ranges
-----------------------

Outside CI the cell's benches ran once at the three crossings of the ranges, which ``signoff/crossings.toml`` adds to the configuration as corners: ff with high R and C at 85 °C and 3.0 V (``ff_hot_low_rc_high``), ss with low R and C at 0 °C and 3.6 V (``ss_cold_high_rc_low``) and ss with high R and C at 85 °C and 3.6 V (``ss_hot_high``). The commands were ``signoff sim signoff/crossings.toml pedestal follower_gain write_history enable_history --corner ff_hot_low_rc_high,ss_cold_high_rc_low,ss_hot_high --samples 0`` and ``signoff sim signoff/crossings.toml column16 pedestal node_cap cell_hold`` at the same corners, on 2026-12-22 with the sizes of the tool.

============================= ================== =================== ===========
Figure                        ff_hot_low_rc_high ss_cold_high_rc_low ss_hot_high
============================= ================== =================== ===========
column16 error at 30 ns (mV)  0.63               0.34                0.72
column16 time to 1 mV (ns)    28.1               25.6                28.7
pedestal sigma, 30 (mV)       4.77               4.93                4.89
write history, 20 ns (mV)     0.0007             0                   0
enable history (mV)           0.62               1.01                0.74
follower gain                 0.811              0.814               0.817
node capacitance (fF)         314                248                 313
leakage (fA)                  357                4.8                 362
============================= ================== =================== ===========

Nothing breaks there. The column settles at ss_hot_high exactly as at ss_hot_low, and the enable history reaches 1 mV at the cold crossing, well inside the misread tolerance.

