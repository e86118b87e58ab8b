Logic flow
==========

The logic (vielock_ctrl with vielock_count and vielock_sync) is placed and routed by the kit's stock OpenROAD-flow-scripts on the ihp-sg13g2 platform. flow/run.py runs the flow from the RTL to a routed and filled layout, then times the final layout at the slow and fast Liberty and estimates its power. ``make flow`` runs it into build/flow, and the flow bench runs it in its own folder. Both use one core.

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

flow/run.py then times 6_final.odb in a fresh openroad session for each corner, with that corner's Liberty alone, propagated clocks, parasitics extracted with the flow's OpenRCX rules and a 5% derate on cell and net delays (1.05 late, 0.95 early). The flow's 6_final.spef is not read, because it escapes the brackets in the clock tree's net names and read_spef then drops those nets. A warning or error in these sessions fails the bench, as does a missing router report.

Power is taken at the typical Liberty (typ_1p20V_25C), with both clocks at 78.125 MHz (clk_fb8 as in lock) and every data input toggling once in ten cycles (activity 0.1).

Results
-------

Routed layout with extracted parasitics, from ``signoff sim signoff/vielock.toml flow`` on commit b982840, one core.

========================== ============ ======================================
figure                     value        note
========================== ============ ======================================
setup slack, slow          2.381 ns     cfg_addr[2] to cfg_rdata[0]
hold slack, slow           0.255 ns     the counter's synchroniser
setup slack, fast          3.958 ns     cfg_addr[2] to cfg_rdata[0]
hold slack, fast           0.108 ns     the counter's synchroniser
route violations           0
cells                      1695         without fill
power, typical             2.11 mW      activity 0.1
CPU time                   404 s        one core, shared machine
========================== ============ ======================================

The hold figures come from the first to the second stage of the feedback count's synchroniser, a direct path from one flop to the next.

The power is four times the plan's 0.5 mW budget for the logic. Flops take 51% of it and the clock tree 30%, mostly as internal power at the clock pins of the 213 flops, so it moves little with the activity. Hand runs of the power step on the same layout gave 2.01 mW at an activity of 0.02 and 2.23 mW at 0.2.

The bench needs 404 to 451 s of CPU against a budget of 300 s (the bench run above and a later ``make flow`` of the same layout, on a machine loaded by other runs). The detailed router takes 210 to 270 s of it, in three passes over the whole die of about a minute each, whatever the floorplan (Design failures, Logic flow). The same flow on two threads took 421 s.
