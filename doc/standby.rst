Standby and wake
================

In standby the logic clears every enable: vco_en, ilfd_en and buf_en (the tails), div_en and count_en, cp_en and vctrl_preset. Every code is kept and the filter holds vctrl. In the circuits ilfd_en also switches the bias of the two CML dividers and the level converter, vco_en the pump's source and sink legs, and each tail's enable the base divider of its HBT pair. What stays on holds a node that the wake or the logic needs:

=========================== ================================================ ================================================
block                       what stays on                                    what it holds
=========================== ================================================ ================================================
bias block and bandgap      beta multiplier, bandgap, output mirrors         every bias current and vbg, ready at the wake
VCO                         varactor references (vtune, vtune2, vcomp, vmid) the varactors' bias, so the frequency returns
VCO                         mirror diode from the bias block                 the filtered tail bias ibf, on the diode
ILFD                        replica loop, tail loop, M2's bias               vb1, vbp and vb2, so the injectors are biased
pump                        reference and replica amplifiers, dump buffer    the legs' gate biases and the dump node at vctrl
reference buffer, prescaler the reference path                               clk_ref8, the logic's clock
lock detector               its flops, cleared each clk_ref8 cycle           nothing the wake needs, its current follows ref
logic                       synchronisers and clock gates on clk_ref8        the standby request and the wake's timing
=========================== ================================================ ================================================

On wake the logic raises the three tails on a clk_ref8 edge, which also turns on the dividers' bias and the pump's legs. Eight clk_ref8 cycles later it raises div_en on a reference edge, which releases the clock of the TSPC stage. Two one-cycle counts of the feedback prescaler follow, and the pump is enabled 23 cycles after the tails only if each count reads 7 to 9 and both 15 to 17. Otherwise the codes are marked invalid and the calibrations run at once (Sequencer and calibration, Wake).

The standby bench (benches/standby.py) measures the core's power in that state, entered from a running lock (at tt in CI, where the row is judged; the bench runs at any corner), and adds the logic's own supply from its gate netlist, with the cells that still switch on the kit's transistors and the others at their Liberty leakage. The same script runs the wake of the whole core on transistors at tt with the logic's full wait (``make wake``, bench wake_core of benches/wake.toml), which takes over an hour of CPU and so stays outside CI.

Bench
-----

The levels come from the RTL itself. tb/vielock_standby_tb.sv runs vielock_ctrl in Icarus around the behavioural core of tb/vielock_plant.sv. It writes the corner's preset codes as manual codes, waits for lock and prints every output in lock. It then raises the standby pin and prints every output in standby, releases the pin and prints each output change with the clk_ref8 cycle that made it. The bench checks that the codes in lock and in standby are the presets, that lock_clr still follows clk_ref8, and that the logic locks again after the wake. The RTL files come from the flow's list (VERILOG_FILES in flow/config.mk), for this testbench and for the synthesis below.

Analog blocks
~~~~~~~~~~~~~

The transistor deck starts the core locked and running, then puts it in standby as the logic would. The logic's outputs come from kit standard cells on a supply of their own (vdd_logic, not counted, since the logic's own run below counts it):

- each code from an sg13g2_buf_1 whose input is tied to the level printed by Icarus;
- each enable from a flop clocked by the core's own clk_ref8 and reset for the first 0.5 ns, so that the reset sets the level of lock. An enable that is low in lock takes Q of an sg13g2_dfrbpq_1, and one that is high takes Q_N of an sg13g2_dfrbp_1 with its D inverted;
- lock_clr from an sg13g2_and2_1 of clk_ref8 and a high enable, as in the RTL;
- peak_hi, phase_bad and fbcount[2:0] each loaded by an sg13g2_dfrbpq_1, as the synchronisers load them.

At the operating point the enables are those of lock (vco_en, ilfd_en, buf_en, div_en, count_en and cp_en high, vctrl_preset low), and the band and vctrl are those where the loop bench locks at the corner (band 6 at 0.596 V, band 3 at 0.684 V and band 10 at 0.642 V at tt, slow and fast). The presets' bands are only where the loop bench's band search starts. The preset fixture lets go 1 ps into the run. The running core has no phase lock, so its pump drives vctrl from 0.596 to about 0.87 V at tt before the entry, and the filter then holds that voltage in standby. The bench prints vctrl at the entry and at the end. Holding vctrl with the fixture while cp_en is high stopped the run at 0.58 ns with a time step too small on the VCO's varactor node, so the bench does not do it yet. The VCO starts from a kick on its bases (.ic, as in the loop bench) and the ILFD's tank takes one pulse of 0.5 mA for 40 ps, as in the model bench. The reference comes through 50 Ω with 30 ps edges and the clock tree loads the buffer.

The D inputs of the enable flops step to the standby levels at 2 ns, so the first clk_ref8 edge after that (about 7.5 ns at tt) enters standby. The bench fails if an enable does not leave its rail (90% of vdd) within 1 ns of that edge, or if the VCO or the ILFD does not swing in the nanosecond before it. vco_en takes about 3 ns more to reach mid-rail, because of its load. The run keeps the standby's step limit of 100 ps throughout, so the oscillators before the entry run at the steps that the truncation error sets. Their frequency is not measured, only their swing, which the bench prints.

Each block's supply pin gets a 0 V ammeter in a copy of the core netlist, so the bench prints a split by block as well as by supply. Power is averaged over whole clk_ref8 cycles from the entry edge, because the reference path draws a current that repeats with clk_ref8. The run is one transient to eight cycles after the entry. The bench then takes the first cycle count, from three on, at which each of the last two cycle means lies within 1% of their mean, and that mean is the figure, as a run paused cycle by cycle would have taken it. The bench fails if this is not met within eight cycles of the entry. A session paused after three cycles and resumed, as the bench first ran, stopped on resuming once the VCO's bases fell to 0 V in standby (Design failures, Standby). It also prints the first cycle from which every later cycle lies within the 1%.

Logic
~~~~~

The logic is synthesised as ``make logic-synth`` does it (Yosys with read_slang and the kit's typical Liberty), then mapped to the kit's cells with dfflibmap and abc, the flow's don't-use cells and its tie cells. The result has 1411 cells, among them 218 flops and the four clock gates. This is the netlist before placement. It has no clock tree, no buffers from timing repair and no wire load. The flow's routed design has 18 clock buffers on the branches that keep running in standby, and the flow's standby analysis (commit 7f43f74, pin capacitance only) puts them at 0.12 mW. The bench does not count them, and its logic figure is low by that share.

Reaching the settled standby from reset takes about 28 clk_ref8 cycles, so those cycles run on the netlist's own function in Icarus, with the cells' functions from the Liberty through Yosys and the clock gate as a latch and an AND. The stimulus takes the shortest route that the RTL allows:

- rst_n is released before clk_ref8 edge 1, and the reset synchroniser lets the registers go at edge 2;
- ctrl is written with enable, start and relock on edge 3 while the standby pin rises, so the sequencer enters trim at edge 4 with the shortest timer of any state (24 cycles);
- the synchronised standby pin moves it to standby at edge 5, with the codes marked invalid;
- the timer runs out near edge 28, and the sequencer's clock gate then closes.

Icarus runs 36 edges and dumps the last four cycles. The bench fails if any gated clock (sequencer, registers, outputs, counter) moves in them, if the status register does not read 0x20 (idle, codes invalid) at the end, or if an enable is high. In that state the sequencer is in standby with the timer at zero, ctrl is enabled with automatic codes, the counter is idle, both synchronisers hold their settled inputs (standby high, peak_hi and phase_bad low) and clear_enable is high.

The clock gating is that of a standby entered from lock. Each gate closes on its own condition, none of which depends on how standby was reached: the sequencer's in standby with the request present once the timer is zero, the registers' without a write or start request, the outputs' once the outputs hold their standby levels, and the counter's while it is idle and told not to run. The register contents differ from those of a standby entered from lock (codes invalid, band and bank 8, no tail units, other counts), which changes only the leakage. Note that a standby entered within 26 µs of lock keeps the sequencer's clock running until the lock timer has run out.

The logic's supply then comes in two parts.

- The moving cone. Every net that changes in the four dumped cycles is a moving net, and every cell with an input on one is in the cone. In this standby three nets move (clk_ref8, the clock inverter's output and lock_clr), and the cone holds 15 cells: the reset synchroniser (two flops), the input synchroniser (six), clear_enable (one flop, clocked through the inverter), the inverter, the four clock gates and lock_clr's AND gate. The bench fails if a moving net is driven from outside the cone. The cone is simulated on the kit's SPICE cells on a supply of its own, with every other input tied to its level from Icarus, each flop's latch and every cone net set by .ic, lock_clr loaded by an sg13g2_inv_1 on another supply, and clk_ref8 an ideal 78.125 MHz source with 50 ps edges. The run lasts five clk_ref8 cycles at a 20 ps step. Its figure is the mean over the last two cycles, which must each lie within 1% of it, as for the analog run. To that is added the charge that each rising clk_ref8 edge puts into the cone's clock pins, taken from the source's current over a quarter period either side of the edge and counted at vdd, since the clock's own driver draws it from its supply.
- The cells whose inputs all hold draw only leakage, which comes from the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C). Each cell takes the leakage_power entry whose when condition matches its pins' levels from Icarus, outputs included. A cell with no state table (the tie cell) takes its cell_leakage_power, and the bench prints how many did. It fails if two states match or a pin in a condition has no level.

The cone's own leakage is inside its transistor run, so no cell is counted twice. The bench prints the analog total (analog_mw, both supplies), each block's share, logic_dynamic_mw (the cone, clock pins included), logic_leakage_mw, their sum logic_mw, the cell count of each part, power_mw (analog and logic together) and the CPU of each part.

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

The wake bench (benches/wake.py, bench wake of benches/wake.toml, ``make wake-front``) runs the front end alone at every corner. At 30 to 43 minutes of CPU a corner it runs outside CI (Results). Its deck holds the bias block, pll_rf as spice/pll_core.sp wires it (VCO, coils, buffer, ILFD, peak detector and the divider chain down to fb), a feedback prescaler on fb, the clock-tree load of the loop bench, the ILFD's preset codes, and the band and vctrl of the loop's lock, as in the standby bench. clk_ref8 is an ideal 78.125 MHz source, since no PFD or pump is in the deck. The ILFD is the extracted cell, and every other block its schematic.

The bench makes three runs at the corner:

- A running run with every enable high, started warm and then run long enough. The HBTs' thermal nodes (VCO and buffer) start at their settled rise at tt, and the base-bias networks of the VCO and the buffer at their running levels, with the VCO's bases 10 mV either side of theirs as the start-up kick. Without these presets the operating point leaves the VCO's base bias about 20 mV high, and a kick of 50 mV puts the whole tail through one HBT and heats it 0.6 K above the other. Both pull the VCO by several MHz as they settle. The operating point still dissipates more than the running VCO and the ILFD's replica loop settles slowly, so the VCO still steps by about 1.5 MHz a ns after 4 ns. The frequency before standby is the last 1 ns window, which must differ from the one before by less than 0.5 MHz, and the thermal rise extrapolated with the time constant of 5.2 ns must have less than 1 K still to come. The run lasts 10 ns, and is made again from the start at 14 and then 20 ns while either test fails. At fast the ILFD's replica loop still rings at 10 ns (vb1 ±9 mV about its level, with a period near 16 ns), and the step falls below 0.2 MHz from 14 ns. The run also gives the swings, the ILFD's ratio, each block's power and the voltage of each held node.
- A standby run of 100 µs with the logic's standby levels, which starts with every held node held at its running voltage through an ammeter until 1 ps. The ammeter's current at the start is the current that the standby circuit pushes into the node, and the node's voltage after 100 µs gives its move. clk_ref8 and the tanks' kicks are stopped in this run, because nothing in standby needs them and they would hold the step to a nanosecond, and no node is shunted, because 1 GΩ on every node would leak about 0.6 nA. A linear estimate from each node's AC admittance was tried first, and read a negative capacitance on vb1, whose loop is open in standby.
- The wake, which starts from the standby operating point with each held node forced, until 1 ps, to its voltage at the end of the standby run.

The held nodes are the VCO's filtered tail bias (ibf), its varactor references (vtune, vtune2, vcomp and vmid), and the ILFD's replica and tail loops and M2's bias (vb1, vbp and vb2). A held node that a cell does not have is named on the bench's output, counted in wake_held_missing, and fails the bench.

The wake run drives the enables and the codes from the logic's standby levels and its wake schedule in Icarus, through the same kit cells as the standby bench, while the running run drives the codes from ideal sources. The tails take the first clk_ref8 edge, 1.5 ns into the run, and div_en the edge that the RTL gives it (eight cycles later). The prescaler is enabled throughout, so it counts from the first feedback edge. Both tanks take the standby bench's charge every nanosecond.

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

A figure that cannot be taken is left out of the output with its reason, so its row fails and the bench exits with an error.

Results
-------

Standby power
~~~~~~~~~~~~~

Standby power at tt is 1.3361 mW against the specification's 2 mW: analog blocks 1.3088 mW (vdd 0.9595 mW, vdd25 0.3493 mW) and logic 0.0273 mW (``signoff sim signoff/vielock.toml standby --corner tt -j 1`` on commit 095e590, schematic with the extracted ILFD, 369 s of CPU). The mean is that of the third and fourth clk_ref8 cycles after the entry (33.23 to 58.83 ns), which lie within 0.627% of each other. vctrl read 0.8705 V at the entry and 0.7965 V at the end.

================================ =========== =====================================================
block                            power (mW)  what draws it
================================ =========== =====================================================
pump                             0.2957      reference and replica amplifiers, dump buffer
VCO                              0.2947      varactor references on vdd25
bias and bandgap                 0.2925      on by design
ILFD                             0.1808      replica loop, tail loop and M2's bias
reference prescaler              0.1139      toggles at 625 MHz
reference buffer                 0.0684      toggles at 625 MHz
lockdet                          0.0373      cleared every clk_ref8 cycle
logic                            0.0273      moving cone on transistors, the rest at Liberty leakage
VCO coil                         0.0128      the collectors' current while the bases fall
peak detector                    0.0093      leakage with its 50 µA cut
first CML divider                0.0022      leakage
buffer                           0.0006      leakage
every other block                below 0.001
total                            1.3361
================================ =========== =====================================================

The reference prescaler draws 13.7 µW more than before its own clock gate in front of its first stage (1.3225 mW in all on commit e745572). The VCO's band lines gained 1 pF each after this run, which carries no current in standby. The earlier form of the standby bench read 2.364 mW at tt, with the pump's legs, the base dividers and the peak detector's bias running (Design failures, Standby).

Front-end wake
~~~~~~~~~~~~~~

The wake bench meets every row at every corner (``signoff sim benches/wake.toml wake --corner X -j 1``, schematic with the extracted ILFD, on commit 0d8b77c; 1944, 2075 and 2580 s of CPU at tt, slow and fast):

=================================================== ==================== ==================== ====================
figure                                              tt                   slow                 fast
=================================================== ==================== ==================== ====================
running run, VCO before standby (GHz), last step    10 ns, 14.9883,      10 ns, 14.9968,      14 ns, 14.9873,
                                                    0.40 MHz             0.11 MHz             0.14 MHz
VCO at the release (GHz), slope a ns                14.9819, +0.03 MHz   14.9904, +0.13 MHz   14.9864, −0.09 MHz
wake_vco_offset_pct (at most 0.1)                   0.042 (low)          0.042 (low)          0.006 (low)
wake_ilfd_ratio (2.99 to 3.01)                      3.00008              3.00007              2.99998
feedback cycles in the two clk_ref8 cycles          8 and 8              8 and 8              8 and 8
wake_ready_ns (at most 75): VCO, ILFD               49: 49, 6.9          71: 71, 8.1          32: 32, 4.7
vco_en and div_en at mid-rail after their edges     0.19 and 0.15 ns     0.26 and 0.21 ns     0.14 and 0.11 ns
swings at the release: VCO, ILFD, buffer (V)        0.355, 0.301, 0.406  0.306, 0.300, 0.349  0.451, 0.294, 0.464
move over 100 µs: ibf, vtune, vcomp, vmid (mV)      0.62, 0.41, 0.00,    0.75, 0.27, 0.09,    −0.35, 0.82, 0.38,
                                                    −0.18                −0.26                0.12
move over 100 µs: vb1, vb2, vbp (mV)                2.77, 9.06, 1.54     7.09, 9.57, 2.10     −4.01, 4.16, −0.02
=================================================== ==================== ==================== ====================

The ILFD divides by three within 9 ns of the tails' edge at every corner, since its bias loops stay on. The VCO comes back from below and is within 0.1% of its frequency before standby 32 to 71 ns after the edge, against the logic's wait of 102.4 ns. At slow that leaves 31 ns of the wait and 4 ns of the row's 75 ns. The TSPC stage now parks its output low, so the first feedback edge after the release is a rising one (0.99 ns to the prescaler's first transition at slow in the run of commit 01ee452), and the VCO's band lines carry 1 pF each, so the logic's code drive no longer pulls the VCO (Design failures, Standby). Before these two changes the bench counted 7 and 8 feedback cycles at slow and read the VCO 0.20% high at fast.

Whole-core wake
~~~~~~~~~~~~~~~

``make wake`` on commit e745572 (``signoff sim benches/wake.toml wake_core --corner tt -j 1``, schematic with the extracted ILFD, 6898 s of CPU) ran the whole core at the loop's lock (band 6, vctrl 0.596 V) through standby and the logic's full wait to 21.5 reference cycles after cp_en:

=================================================== ==================
figure                                              tt
=================================================== ==================
vco_en and div_en at mid-rail after their edges     0.35 and 0.23 ns
VCO, ILFD and buffer swings settled (5%)            5.8, 23.9 and 42.8 ns
VCO within 1 MHz a window                           38.5 ns (14.994 GHz at the release)
ILFD dividing by three                              6.1 ns (ratio 3.0000)
wake_ready (at most 102.4 ns)                       42.8 ns
feedback periods after the release                  23.998 to 24.013 VCO periods, 8 a clk_ref8 cycle
first feedback edge after the release               0.97 ns
pump enabled after the release                      192.1 ns
phase error at the pump's enable, 20 cycles later   458 ps, 247 ps
vctrl over those 20 cycles                          +221 mV
=================================================== ==================

Every row of the run is met: the ILFD divides by three from 6.1 ns, the dividers count eight feedback cycles in every clk_ref8 cycle, and the pump's first corrections shrink the start error. The run predates the TSPC stage's park, the prescaler's own clock gate and the band lines' capacitors (Design failures, Standby), which the front-end wake bench covers at every corner, and ``make wake`` has not been rerun on them. The first run of the bench, on commit afb5168, held vctrl at 0.58 V in the presets' band 5, where the VCO ran 0.79% fast, so the pump spent its first cycles slowing the VCO while the phase error stayed near −721 ps (Design failures, Standby).

VCO and buffer in standby
-------------------------

The VCO and the buffer keep only what the wake needs while their tails are off:

- An hv pMOS header above each base divider (MSB in the VCO, M4 in the buffer, 40/0.45 µm) opens with the tail, and the lower leg, now tied to vss, takes the bases to 0 V. A cross-coupled hv level shifter in each cell (MLN1, MLN2, MLP1 and MLP2 in the VCO, M7 to M10 in the buffer, with a small inverter M5 and M6 for the buffer's complement on a new vdd pin) drives the header's gate to vdd25 in standby with no static current. It turns the header off about 1.3 ns after the enable falls and on about 0.6 ns after it rises, and the bases then fall with a time constant of about 12 ns in the VCO and 6 ns in the buffer and rise within about 6 ns of the wake (hand run of the shifter with the VCO's divider at tt, ss and ff). A small hv nMOS on each emitter node (MSE in the VCO, M11 in the buffer, 1/0.45 µm) pulls the emitters to 0 V in standby, where the open tail switch would leave them floating near 1.4 V over bases at 0 V. R3 and R5 are 0.75 and 0.48 µm shorter for the header's resistance, so the running bases sit within 3 mV of their level before the change (operating point at tt: 2.0455 and 1.6107 V against 2.0450 and 1.6078 V).
- An earlier form opened each divider at its lower leg with an hv nMOS, which let the bases float up to vdd25 and the emitters to about 2 V, above the 1.32 V that the buffer's lv tail switch may see; a header whose gate was pulled up through 500 kΩ turned off too slowly (Design failures, Standby).
- The VCO's bank offsets and band inverters run from vddb, which a pMOS header (MSH) cuts in standby.
- A two-stage buffer in the VCO drives M3's 4 pF gate, so vco_en itself sees only about 25 fF.
- The varactor references stay on, because vtune and vcomp set the frequency and sit behind 3.7 pF each.

The tail mirror's gate (ibf) is fed from the diode through RF (rhigh, 250 kΩ) and held by CF (cmim, 20 pF). With the mirror's own gates the corner is about 26 kHz, two decades below the loop's unity-gain frequency. M2's thin-oxide gate leaks about 3 nA, which drops 0.63 mV across RF while running and limits RF. It also rules out a switch that opens in standby, because the first cut's open filter (1.5 MΩ into 12 pF) lost 25 mV in 100 µs. The filter therefore stays on the diode, which the bias block keeps biased, and settles 0.87 mV below it in standby. Its one switch is a bypass (MF2 and MF3) that shorts RF while bias_en, the ILFD's enable, is high and en is low, that is during trim and centring. CF is then within 0.7 mV of the diode 1.9 µs after bias_en rises, well before the band search, which starts at least 9.7 µs later. At the wake M2's drain leaves 0 V and its channel gives charge back to the gate. MF4, a 106 µm dummy whose source and drain follow the inverted enable, takes that charge back.

The figures below come from hand runs at tt on commit e75e9e8 (schematic VCO, buffer, bias block and ILFD, with the coils and the clock tree as in the vco bench). The standby currents are an operating point with both enables low. The wake runs the VCO at band 5 and vctrl 0.58 V from a warm start, takes en and bias_en low at 20 ns for 20 ns, and compares 1 ns windows after the wake with the last 2 ns before standby (15.492 GHz, still falling 0.8 MHz/ns).

In standby the VCO draws 0.294 mW, all of it the varactor references on vdd25 (0.694 mW before), and the buffer 0.06 µW (0.425 mW before). M3's gate crosses mid-rail 237 ps after en at the wake and 461 ps after it at standby entry, against 5.5 ns when the logic drove it.

=========================================== ============== ==================
after the wake                              ILFD held on   ILFD with the VCO
=========================================== ============== ==================
frequency at 20 ns, against before standby  −0.19%         −1.22%
frequency at 40 ns                          −0.06%         −0.84%
frequency at 80 ns                          −0.03%         −0.16%
ibf against its level before standby        within 0.4 mV  within 0.6 mV
=========================================== ============== ==================

With the ILFD held on, the VCO comes back with a time constant of about 12 ns, and from 40 ns on its frequency wanders by about ±5 MHz, as it did before standby. Two shorter hand runs (10 ns running, 20 ns of standby, 40 ns after the wake, ILFD held on) separate the cause. With the cell as built the VCO reads −0.42%, −0.22%, −0.15% and −0.09% at 10, 20, 30 and 40 ns, and with MSB and MSH replaced by shorts, so that the base divider and the bank offsets stay on, −0.44%, −0.16%, −0.09% and −0.09%. The base divider's return is worth about 0.06% at 20 to 30 ns (vbase 21 mV high at 10 ns, back within 2.5 mV at 20 ns). vtune, vcomp and vmid stay within 0.5 mV and ibf within 0.1 mV in both runs, so the rest of the settling is not in the tail or the references. With the ILFD taken to standby as well, its restart pulls the VCO much further and for longer, which the wake run above also shows.

The vco bench at tt on e75e9e8 (``signoff sim signoff/vielock.toml vco --corner tt -j 2``, schematic VCO with the extracted ILFD, 1062 s of CPU) still meets every row: range 13.87 to 16.18 GHz, KVCO spread 10.04%, band step ratio 1.234, peak Vce 1.524 V, lv stress 1.292 V, control-port pole 94.8 MHz and buffer swing 0.391 V, against 13.81 to 16.13 GHz, 13.41%, 1.280, 1.52 V, 1.280 V, 94.8 MHz and 0.389 V in the CI run of f4a6e2d. That run predates other changes as well, so the differences are not all this change's.

CPU time
--------

The standby bench took 314 s of CPU at tt, 299 s in the analog run and 15 s in the logic (commit afb5168's tree, on a machine shared with other runs), most of it in the 7.5 ns before the entry, where the oscillators set steps of a few ps. The front-end wake bench took 1769 s at tt, 1639 s of it in the wake's 130 ns. The whole core's wake with the full wait (``make wake``) took 4807 s of CPU at tt on commit f69a1a4, about 40 s a simulated nanosecond on a machine shared with a sign-off run, and on commit afb5168 its wake transient of 335 ns ran 110 minutes on one core of a machine shared with up to eight other runs (the bench stopped before printing its CPU). The two wake benches stay outside CI for their cost.
