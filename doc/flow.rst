Logic flow
==========

The logic (vielock_ctrl with vielock_count, vielock_sync and vielock_gate) is placed and routed by the kit's stock OpenROAD-flow-scripts on the ihp-sg13g2 platform. flow/run.py runs the flow from the RTL to a routed and filled layout, then times the final layout at the slow and fast Liberty and estimates its power. ``make flow`` runs it into build/flow, and the flow bench runs it in its own folder. Both use one core.

============================= ================================================
file                          contents
============================= ================================================
flow/config.mk                design configuration
flow/vielock_ctrl.sdc         constraints
flow/make_tracks.tcl          routing tracks on the cells' grid
flow/fastroute.tcl            global routing layers and their adjustment
flow/post_cts.tcl             timing repair on the built clock tree
flow/timing.tcl               timing and power of the final layout
flow/run.py                   runs the flow and prints the figures
============================= ================================================

Floorplan
---------

- Yosys reads the RTL through slang and maps for area, since 12.8 ns leaves room. Area mapping gives 1511 cells against 1911 with delay mapping.
- The core is sized for 35% utilisation, 246 by 242 µm in a 281.7 µm square die, with the platform's 17.5 µm margin for the power ring. Placement density 0.45 and one free site on each side of every cell ease pin access on Metal2. The final layout holds 1695 cells and fills 41% of the core.
- Tracks on Metal1 to Metal5 lie on the cells' 0.48 by 0.42 µm grid, and global routing takes 30% off each layer's capacity.
- Gaps are filled with sg13g2_fill_1 and sg13g2_fill_2 alone, because decap cells break rule M1.b beside some cells. Metal fill is on.
- The detailed router runs with a fixed seed (OR_SEED 7).

Constraints
-----------

Inputs are driven by sg13g2_buf_2 and outputs carry 20 fF.

================================== ================================ ==========================================================
ports or paths                     constraint                       reason
================================== ================================ ==========================================================
clk_ref8                           12.8 ns, 0.15 ns transition      ref/8 at 625 MHz
fbcount[2] (clk_fb8)               10 ns                            the top band at fast (16.6 GHz) gives 11.6 ns
clk_fb8 to clk_ref8                max delay 10 ns, no hold check   the Gray count is sampled while it moves
clk_ref8 to clk_fb8                false path                       the counter's reset, released while div_en stops the prescaler
fbcount[1:0]                       false path                       read through a synchroniser once the prescaler has stopped
rst_n, standby, peak_hi, phase_bad false path                       each enters a two-flop synchroniser
cfg_addr, cfg_wdata, cfg_write     input delay 3.84 ns max, 0 min   the bus runs on clk_cfg, which is clk_ref8
cfg_rdata, locked                  output delay 3.84 ns max, 0 min  as above
codes and enables, lock_clr        false path                       analog blocks, settled for microseconds before use
================================== ================================ ==========================================================

The bus delays are 30% of the period on each side. cfg_rdata is decoded from cfg_addr, so the path through the read multiplexer has the remaining 40%.

Corners
-------

The flow repairs both corners in one session (CORNERS slow fast, with the kit's slow_1p08V_125C and fast_1p32V_m40C Liberty). The clock tree is built with clusters of at most 8 sinks, because the Liberty's fanout limit of 8 binds the tree too, and a buffer distance of 100 µm. Timing is repaired after the tree in POST_CTS_TCL on propagated clocks, with 0.2 ns of setup and 0.1 ns of hold margin, in place of the flow's own repair.

flow/run.py then times 6_final.odb in a fresh openroad session for each corner, with that corner's Liberty alone, propagated clocks, parasitics extracted with the flow's OpenRCX rules and a 5% derate on cell and net delays (1.05 late, 0.95 early). The flow's 6_final.spef is not read, because it escapes the brackets in the clock tree's net names and read_spef then drops those nets. The script extracts the wiring itself, with those names renamed, and reads it back. A warning or error in these sessions fails the bench, as does a missing router report.

Power is taken at the typical Liberty (typ_1p20V_25C), with both clocks at 78.125 MHz (clk_fb8 as in lock) and every data input toggling once in ten cycles (activity 0.1).

Standby power is taken with clk_ref8 running, clk_fb8 removed and every input at rest. Vectorless propagation does not know that the sequencer sits in standby, and it gives a flop's output the activity of its D input even when its clock is stopped. The analysis therefore sets the enables of the four clock gates low and holds the outputs of the 190 flops behind them still. The logic bench checks that every enable is low once standby has settled (standby_gated).

The clock gates are sg13g2_lgcp_1, which the platform lists as dont_use, so synthesis and repair never pick it but the RTL instances stay. Their enables are timed against CLK by the setup and hold arcs of the cell's Liberty. In hand runs on the layout below, the worst enable had 8.11 ns of setup slack at slow and 0.150 ns of hold slack at fast (register_gate, from cfg_write).

Results
-------

Routed layout, from ``make flow`` on commit ff8bba0 (the RTL with the wake's feedback count), one core, with the extracted wiring read back into the timer.

========================== ============ ======================================
figure                     value        note
========================== ============ ======================================
setup slack, slow          1.242 ns     cfg_addr to cfg_rdata
hold slack, slow           0.196 ns
setup slack, fast          3.502 ns
hold slack, fast           0.066 ns     cfg_write to manual_band
route violations           0            after 4 passes of the router
cells                      1974         without fill
power, typical             2.78 mW      activity 0.1
standby power, typical     0.238 mW     clk_ref8 only, clock gates closed
CPU time                   433 s        one core
========================== ============ ======================================

The run before the wake's count (commit 4b10d48) gave 2.019 and 0.266 ns at slow, 3.817 and 0.111 ns at fast, 1791 cells, 2.64 mW and 0.242 mW in standby. At both corners the worst setup and hold paths start at the register bus's input ports, and none starts or ends at a sequencer flop. The worst setup path (cfg_addr to cfg_rdata) passes four hold buffers in series (sg13g2_dlygate4sd3_1).

The same flow on the RTL without clock gates (commit 7454df0, pin capacitance only) gave 2.11 mW and 2.04 mW in standby, with its standby analysis then still counting clk_fb8 at 100 MHz and every flop's output as active. Its timing was 2.381 and 0.255 ns at slow and 3.958 and 0.108 ns at fast with 1695 cells.

In standby the clk_ref8 tree takes most of the power (0.19 mW of 0.229 mW with pin capacitance only). It feeds the four clock gates, the nine flops that stay clocked (reset and input synchronisers, the lock_clr flop) and 18 delay buffers that the clock tree inserts to balance the ungated flops against the gated ones. The gated flops themselves take no clock power there.

With pin capacitance only, the locked power rose from 2.11 to 2.41 mW with the gates. Vectorless propagation finds every enable mostly high, and the gates, the output comparator and the delay buffers add their own power. In lock the register and output groups are closed on most cycles, which this analysis does not see.

Until commit 4b10d48 the timing and power steps read no wire capacitance. extract_parasitics leaves its result in the database, where the timer does not see it, and report_parasitic_annotation found 1812 unannotated drivers, so the figures of commit 7f43f74 (2.352 and 0.171 ns at slow, 3.945 and 0.061 ns at fast, 2.41 mW, 0.229 mW in standby) held pin capacitance only. The script now writes the extracted SPEF and reads it back, after renaming the clock tree's buffers and nets whose names carry fbcount[2], and the bench fails if any cell output is left without parasitics. The clock tree's dummy loads and the unused input cfg_wdata[7] drive no wire and stay unannotated.

The detailed router took 562 s of the run. After the fourth pass one Metal3 spacing fault stayed between the fbcount[2] port's wire and the VDD ring at the die's edge, and six more passes were needed to clear it. The layout without clock gates routed clean after four passes in 282 s, so the bench's CPU depends on where the router lands more than on the gates.
