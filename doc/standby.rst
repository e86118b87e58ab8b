Standby and wake
================

In standby the logic clears vco_en, ilfd_en and buf_en, stops the dividers (div_en and count_en low), tri-states the pump (cp_en low) and opens the preset switch (vctrl_preset low). Every code is kept and the filter holds vctrl. The bias block, the bandgap, the reference buffer and the reference prescaler stay on, because the logic runs from clk_ref8. On wake the logic enables the three tails, waits eight clk_ref8 cycles, then raises div_en and cp_en together on a clk_ref8 edge, which is a reference edge.

The standby bench (benches/standby.py) measures the core's power in that state at every corner. The same script runs the wake of the whole core on transistors at tt with the logic's full wait (``make wake``, bench wake_core of benches/wake.toml), which takes over an hour of CPU and so stays outside CI. The logic's own power is not in a transistor deck. It comes from the flow.

Bench
-----

The levels come from the RTL itself. tb/vielock_standby_tb.sv runs vielock_ctrl in Icarus around the behavioural core of tb/vielock_plant.sv. It writes the corner's preset codes as manual codes, waits for lock, raises the standby pin and prints every output in standby. It then releases the pin and prints each output change with the clk_ref8 cycle that made it. The bench checks that the codes in standby are the presets, that lock_clr still follows clk_ref8, and that the logic locks again after the wake.

The transistor deck drives the core as the logic would, with kit standard cells on a supply of their own (vdd_logic, not counted):

- each code from an sg13g2_buf_1 whose input is tied to the level printed by Icarus;
- each enable from an sg13g2_dfrbpq_1 clocked by the core's own clk_ref8, reset for the first 0.5 ns, whose D input steps half a cycle before the edge that must take it;
- lock_clr from an sg13g2_and2_1 of clk_ref8 and a high enable, as in the RTL;
- peak_hi, phase_bad and fbcount[2:0] each loaded by an sg13g2_dfrbpq_1, as the synchronisers load them.

The reference comes through 50 Ω with 30 ps edges, the clock tree loads the buffer, and vctrl starts at the lock voltage of the loop bench's fit at the corner (0.58, 0.71 and 0.73 V at tt, slow and fast) and is then held by the filter alone.

Each block's supply pin gets a 0 V ammeter in a copy of the core netlist, so the bench prints a split by block as well as by supply. The supply currents are averaged over whole clk_ref8 cycles, because the reference path draws a current that repeats with clk_ref8. The run lasts three clk_ref8 cycles and the figure is the mean of the last two. They must agree within 1%, or the run is doubled (up to 16 cycles) and the bench fails if they still do not.

Wake run
--------

``make wake`` runs the wake on the whole core at tt. The D inputs of the enable flops follow the schedule that Icarus printed, counted in clk_ref8 cycles from the tails' enable, and the flops move on the clk_ref8 edges of the standby run at the same corner. The bench fails if an enable does not leave ground within 1 ns of its edge. Times in the wake are counted from these clk_ref8 edges, as the logic counts its wait, so the enables' own slopes fall inside the figures.

The run keeps the logic's wait of eight cycles (102.4 ns). ``--wait`` can cut it for a scratch run, which is allowed only where the wake has settled before the release. Over the 2 ns before the release, no swing may move by more than 1% a nanosecond, and the VCO's frequency may not step by 1 MHz or more from one 1 ns window to the next (the loop bench's warm-up limit). Otherwise wake_ready is left out of the bench's output and its row fails, while the standby power of the same run still counts. No logic output changes in the cycles that are cut.

A transient has no noise, so each tank takes a charge of 0.03 fC (1.5 µA for 20 ps) every nanosecond from 0.2 ns after the tails' clk_ref8 edge. That is about the charge of the tank's own kT/C noise. A larger charge would start the oscillators sooner and shorten wake_ready.

wake_ready_ns is the time from the tails' clk_ref8 edge until all of these hold:

- the VCO, ILFD and buffer swings (zero-peak per side, the buffer's at the far end of the clock tree) stay within 5% of their mean over the last 2 ns before the release;
- the VCO's frequency has stopped moving (the 1 MHz steps above);
- the ILFD divides by three, that is every ILFD period spans three VCO periods within 0.01 of a period, for at least five periods up to the release.

After the release the bench runs seven reference cycles. It counts the VCO periods in every feedback period at the PFD's input, and takes the start phase error from the first feedback edge against its nearest reference edge. wake_correction_right is 1 when vctrl has moved over the first three compared cycles in the direction that shrinks that error and the error has shrunk.

Wake bench
----------

The wake bench (benches/wake.py, ``signoff sim signoff/vielock.toml wake --corner tt -j 1``) runs the front end alone at every corner, so that the wake can be judged in CI. Its deck holds the bias block, pll_rf as spice/pll_core.sp wires it (VCO, coils, buffer, ILFD, peak detector and the divider chain down to fb), a feedback prescaler on fb, the clock-tree load of the loop bench, the corner's preset codes and vctrl held at the same lock voltages as the standby bench. clk_ref8 is an ideal 78.125 MHz source, since no PFD or pump is in the deck. The ILFD is the extracted cell, and every other block its schematic.

The bench makes three runs at the corner:

- A running run of 10 ns with every enable high, started warm and then run long enough. The HBTs' thermal nodes (VCO and buffer) start at their settled rise at tt, and the base-bias networks of the VCO and the buffer at their running levels, with the VCO's bases 10 mV either side of theirs as the start-up kick. Without these presets the operating point leaves the VCO's base bias about 20 mV high, and a kick of 50 mV puts the whole tail through one HBT and heats it 0.6 K above the other. Both pull the VCO by several MHz as they settle. The operating point still dissipates more than the running VCO and the ILFD's replica loop settles slowly, so the VCO still steps by about 1.5 MHz a ns after 4 ns. The frequency before standby is the last 1 ns window, which must differ from the one before by less than 0.5 MHz, and the thermal rise extrapolated with the time constant of 5.2 ns must have less than 1 K still to come. The run also gives the swings, the ILFD's ratio, each block's power and the voltage of each held node.
- A standby run of 100 µs with the logic's standby levels, which starts with every held node held at its running voltage through an ammeter until 1 ps. The ammeter's current at the start is the current that the standby circuit pushes into the node, and the node's voltage after 100 µs gives its move. clk_ref8 and the tanks' kicks are stopped in this run, because nothing in standby needs them and they would hold the step to a nanosecond, and no node is shunted, because 1 GΩ on every node would leak about 0.6 nA. A linear estimate from each node's AC admittance was tried first, and read a negative capacitance on vb1, whose loop is open in standby.
- The wake, which starts from the standby operating point with each held node forced, until 1 ps, to its voltage at the end of the standby run.

The held nodes are the VCO's filtered tail bias (the net tail_bias of the vco cell), its varactor references (vtune, vcomp and vmid), and the ILFD's replica and tail loops and M2's bias (vb1, vbp and vb2). A held node that a cell does not have is named on the bench's output, counted in wake_held_missing, and fails the bench.

The wake run drives the enables from the logic's standby levels and its wake schedule in Icarus, through the same kit cells as the standby bench. The tails take the first clk_ref8 edge, 1.5 ns into the run, and div_en the edge that the RTL gives it (eight cycles later). The prescaler is enabled throughout, so it counts from the first feedback edge. Both tanks take the standby bench's charge every nanosecond.

The run keeps the logic's whole wait of eight clk_ref8 cycles (102.4 ns) and then counts two more, about 130 ns in all. Each clk_ref8 cycle costs about 300 s of CPU, so a run that releases the dividers once the wake has settled was tried: it was paused after each clk_ref8 edge and checked, and div_en's D input was raised with ``alter`` at the pause. ngspice stopped on the first resume with "timestep too small" in the buffer's HBT, so the bench runs the whole wait in one transient.

Every frequency is taken over a whole number of ILFD periods (three VCO periods each) within its 1 ns window, because the ILFD pulls the VCO once every three periods and a window that ends part way through biases the figure by about a MHz. The figures are:

======================= ==============================================================================
figure                  taken as
======================= ==============================================================================
wake_vco_offset_pct     VCO frequency in the 1 ns before the release against that before standby
wake_vco_slope_mhz_ns   straight line through the last four 1 ns windows before the release
wake_ilfd_ratio         of the five ILFD periods before the release, the one farthest from three VCO periods
wake_ready_ns           tails' edge until the VCO stays within 0.1% of its frequency before standby and every ILFD period spans three VCO periods within 0.01, for five periods or more
wake_fb_count           1 when each of the two clk_ref8 cycles from the release edge holds eight transitions of the prescaler's first stage
======================= ==============================================================================

A figure that cannot be taken is left out of the output with its reason, so its row fails and the bench exits with an error. ``wake.front_end`` returns the same runs' offset and slope, so that the model bench can start its relock from them at the relock row's temperature.

Results
-------

Standby power at tt is 2.364 mW against the specification's 2 mW, so the row is not met. The figure comes from the schematic with the extracted ILFD, standby bench at tt (``signoff sim signoff/vielock.toml standby --corner tt``), averaged over 7.53 to 33.13 ns. Runs of the standby part alone read 1.964 mW at slow and 2.857 mW at fast, which the row does not judge.

================================ =========== =====================================================
block                            power (mW)  what draws it
================================ =========== =====================================================
VCO                              0.694       dividers and bias networks on vdd25 and vdd, tail off
pump                             0.550       source and sink into the dump node, amplifiers
buffer                           0.425       base divider on vdd25, tail off
bias and bandgap                 0.367       on by design
ILFD                             0.121       vdd25, tail off
reference prescaler              0.100       toggles at 625 MHz
reference buffer                 0.069       toggles at 625 MHz
lockdet                          0.037       cleared every clk_ref8 cycle
every other block                below 0.001
total (vdd 1.255, vdd25 1.108)   2.364
================================ =========== =====================================================

The plan gave the VCO, buffer and ILFD leakage alone in standby. Together with the pump's running source and sink they take 1.79 mW of the 2.36 mW. The failure notes give the changes that the row needs.
The wake with the logic's full wait does not relock. The figures below come from the schematic with the extracted ILFD, ``make wake`` on commit f69a1a4 (``signoff sim benches/wake.toml wake --corner tt``, 4807 s of CPU).

=================================================== ==================
figure                                              value
=================================================== ==================
vco_en at mid-rail after its clk_ref8 edge          5.52 ns
div_en at mid-rail after its clk_ref8 edge          0.34 ns
wait from the tails' edge to the release            102.4 ns
VCO swing at the release                            0.362 V, −1.90%/ns
VCO frequency at the release, vctrl 0.58 V          15.43 GHz, +12.1 MHz/ns
ILFD swing at the release                           0.99 V, settled from 88.4 ns
VCO periods in an ILFD period at the release        3.20
buffer swing at the clock tree's far end            0.401 V, settled from 34.3 ns
feedback edges in seven reference cycles            0
vctrl at the end of the run                         1.13 V
=================================================== ==================

The ILFD's tail comes up slowly, and its swing settles only 14 ns before the release, while the VCO is still warming up and moving 12 MHz a nanosecond. At the release the ILFD runs free at 3.2 VCO periods, so it is not locked, and the divider chain gives no feedback edge at the PFD in the seven reference cycles that follow. The pump, enabled at the release, then drives vctrl towards the rail. wake_ready, the feedback count and the correction therefore have no value, and the wake stands in the pending list. The model's relock run assumes an ILFD locked and dividers counting at the release, which the transistors do not show. The ILFD's tail bias (M4's gate node, held at vdd in standby and brought down across its filter capacitor after ilfd_en) and the VCO's warm-up are the first suspects. No design change has been tried.

Runs with the wait cut to one and two clk_ref8 cycles (the bench's ``--wait``, on the same netlist) gave no ILFD output at all. In the one-cycle run the VCO swung 0.495 V 12.8 ns after the tails' edge, falling 2.3% a ns, at 15.54 GHz, and the ILFD carried 22 mV at the VCO's own frequency. In the two-cycle run the VCO settled at 0.380 V from 20.9 ns and the ILFD still carried 17 mV at 25.6 ns.

CPU time
--------

The standby part takes 105 s of CPU at tt in the CI run of commit f4a6e2d. The wake with the full wait took 4807 s of CPU at tt (``make wake``), about 40 s a simulated nanosecond on a machine shared with a sign-off run, against 17 to 25 s measured for the loop on an idle one.
