# vielock

vielock is a 15 GHz integer-N clock IP on IHP SG13G2 for the sampling clock of a time-interleaved ADC. A 625 MHz reference (612.5 to 637.5 MHz) and a fixed ratio of 24 give 14.7 to 15.3 GHz. The first divider is an injection-locked divide-by-three with dual-injection secondary locking, so the oscillator's 15 GHz never drives a CML latch. Every block is designed at transistor level on the kit, in xschem leaf cells with hand-written SPICE above them.

## Block diagram

```
 ref_in ─► refbuf ─┬─────────────────────────► pfd ─► cp ─► lpf ──┬─ vctrl
 625 MHz           │                            ▲  │              │
                   │                            │  └► lockdet ─► phase_bad
                   └► prescaler ÷8 ─► clk_ref8  │ fb             ▼
 clk_out ◄─ buffer ◄──┬─────────────── vco (2.5 V) ◄──── band[3:0], vctrl
  15 GHz              │ 15 GHz
                      ▼
                    ilfd ÷3 ─► cml_div2 ─► cml_div2 ─► cml2cmos ─► tspc_div2 ─► fb (625 MHz)
                 5 GHz │ peakdet ─► peak_hi                                 └► prescaler ÷8 ─► fbcount[2:0]
```

The VCO and the output buffer run from vdd25 (2.5 V), every other block from vdd (1.2 V). The coils are pi models (Q 10) outside every cell. The bias block holds a beta multiplier for the tail currents and a bandgap that gives the pump and the preset their 0.6 V.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the IP's ports, registers and operating conditions and every row of the sign-off at each corner, with the source and run of each figure. The table below holds the specification's own rows, with the same figures. The corners are tt (1.2 V, 2.5 V, 25 °C), slow (ss, wcs passives and HBT, 1.14 V, 2.375 V, 125 °C) and fast (ff, bcs, 1.26 V, 2.625 V, −40 °C). The source column names the bench and the netlist that it simulated: "extracted" marks a bench that simulates the ILFD's extracted layout with every other block as its schematic, and the model's figures come from the behavioural loop built from block runs at the same corner. A figure in bold misses its limit and stands in signoff/pending with its reason.

<!-- RESULTS -->

The table below is written by doc/datasheet.py from the values of the CI run of commit f133911 (.ci/run in a fresh clone with an empty HOME).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lowest output frequency (GHz) | ≤ 14.7 | 13.87 | 13.34 | 14.43 | vco, schematic, extracted ILFD |
| highest output frequency (GHz) | ≥ 15.3 | 16.25 | 15.74 | 16.73 | vco, schematic, extracted ILFD |
| smallest band overlap (MHz) | ≥ 0 | 213.2 | 213.6 | 194.1 | vco, schematic, extracted ILFD |
| ILFD lock, lowest input (GHz) | ≤ 14.5 | 13.9 | 14.41 | 13.7 | ilfd, schematic, extracted ILFD |
| ILFD lock, highest input (GHz) | ≥ 15.5 | 16.01 | 15.6 | 16.22 | ilfd, schematic, extracted ILFD |
| drawn ILFD alone, lowest input (GHz) | ≤ 14.5 |  | 14.45 |  | ilfd, extracted ILFD alone |
| drawn ILFD alone, highest input (GHz) | ≥ 15.5 |  | 15.59 |  | ilfd, extracted ILFD alone |
| injection phase spread at 15.1 GHz (deg) | ≤ 30 | **88.17** | **74.44** | **94.99** | inject, schematic, extracted ILFD |
| static phase error between the buffered reference and feedback edges at the PFD inputs (ps) | ≤ 30 | 2.992 to 22.43 | 4.363 to 24.19 | 3.161 to 18.94 | pfdcp, schematic |
| reference spur (dBc) | ≤ -42 | -75.11 | -76.24 | -77.69 | pfdcp, schematic |
| reference spur, stretch (dBc) | ≤ -45 (stretch) | -75.11 | -76.24 | -77.69 | pfdcp, schematic |
| bandwidth, open-loop unity-gain frequency (MHz) | 3 to 5 | 3.598 to 4.385 | 3.393 to 4.551 | 3.192 to 4.668 | model, behavioural loop from schematic blocks and the extracted ILFD |
| phase margin (deg) | ≥ 55 | 62.33 to 65.09 | 61.55 to 66.1 | 61.78 to 65.9 | model, behavioural loop from schematic blocks and the extracted ILFD |
| random jitter, 10 kHz to 40 MHz (ps rms, estimate) | ≤ 1.3 | 0.2467 |  |  | model, behavioural loop from schematic blocks and the extracted ILFD |
| random jitter, stretch (ps rms, estimate) | ≤ 1 (stretch) | 0.2467 |  |  | model, behavioural loop from schematic blocks and the extracted ILFD |
| cold start (µs) | ≤ 30 | 22.97 | 23.11 | 22.88 | model, behavioural loop from schematic blocks and the extracted ILFD |
| relock after standby, at 125 °C (µs) | ≤ 2 | 0.8882 | 0.8322 | 0.9106 | model, behavioural loop from schematic blocks and the extracted ILFD |
| loop start error (ps) | ≥ 100 | 234.99 | 267.6 | 212.3 | loop, schematic, extracted ILFD |
| largest error over the last 10 cycles (ps) | ≤ 30 | 5.169 | 5.615 | 4.291 | loop, schematic, extracted ILFD |
| peak-to-peak error over the last 10 cycles (ps) | ≤ 2 | 0.537 | 0.598 | 0.588 | loop, schematic, extracted ILFD |
| VCO cycles per feedback cycle | 23.95 to 24.05 | 24.0023 | 24.0013 | 24.0015 | loop, schematic, extracted ILFD |
| correction of the right sign | 1 | 1 | 1 | 1 | loop, schematic, extracted ILFD |
| model against the transistors (%) | ≤ 20 | **64.8** | **102.1** | **118.1** | loop, schematic, extracted ILFD |
| locked power, both supplies (mW) | ≤ 60 | 48.72 |  |  | loop, schematic, extracted ILFD |
| standby power, both supplies (mW) | ≤ 2 | 1.336 |  |  | standby, schematic, extracted ILFD |
| logic bench failures | 0 | 0 |  |  | logic, RTL in Icarus |
| unknown outputs after reset | 0 | 0 |  |  | logic, RTL in Icarus |
| worst setup slack, slow (ns) | ≥ 0 | 1.242 |  |  | flow, routed layout |
| worst hold slack, slow (ns) | ≥ 0 | 0.1955 |  |  | flow, routed layout |
| worst setup slack, fast (ns) | ≥ 0 | 3.502 |  |  | flow, routed layout |
| worst hold slack, fast (ns) | ≥ 0 | 0.0658 |  |  | flow, routed layout |
| routing violations | 0 | 0 |  |  | flow, routed layout |

<!-- END OF RESULTS -->

### The drawn ILFD

The ILFD is the one block that is drawn. layout/ilfd.py places the kit's Magic device generators in rows and wires them, with the two halves mirror images about the cell's axis (doc/ilfd.rst, Layout). With Rcm on the common node and the 40 fF top bank bit it measures 59677 µm² (reported, not a limit), and `signoff run signoff/ilfd.toml` (commit c297788) passes DRC in the kit's KLayout deck, LVS with Magic and netgen, and the extraction, which carries 1435 fF of wiring capacitance, with more devices than the schematic, since Magic writes one device a finger. Every bench of the IP that holds the ILFD (ilfd, inject, vco, model and loop) simulates this extracted netlist, and the table marks those figures "extracted ILFD". The other blocks are their schematics with estimated wiring between them.

The drawn cell alone, without the peak detector and dividers (its tank still loaded by their schematics), trims and centres from its own waveform and holds lock from 14.447 to 15.586 GHz at slow (limits ≤ 14.5 and ≥ 15.5, `signoff run signoff/ilfd.toml` on commit c297788, extracted). A planted slip in the drawing, one tail unit's gate strap left on the mirror net g4 (tests/faults/layout_tail_gate.patch), is caught by LVS.

![The drawn ILFD](doc/plots/ilfd_layout.png)

### The closed loop

The whole loop on transistors costs 17 to 25 s of CPU for each nanosecond at 50 steps a VCO cycle, so the loop bench (`benches/model.py --loop`) makes the split run that the specification allows, at every corner, two ngspice runs at a time:

- a fit run, the VCO with all its loads on transistors, measured once its frequency has stopped moving from the HBTs' self-heating (under 1 MHz from one 1 ns window to the next), at four points that give a cubic tuning curve. An AC run gives the control port's network, a 0.1 V step of vctrl on the running VCO gives the port's lag, and a short pump run gives its charge a cycle at equal edges;
- twenty reference cycles with every block on transistors, started at the fit's first estimate of the lock voltage from a phase step of about 150 ps, which give the divide ratio, the sign of the correction and the locked power. A first run with the pump off, beside the rest of the fit, places the reference;
- a settling run beside it, in which a Verilog-A model of the oscillator and dividers, fitted by the first run and carrying the port's network, the curve and the measured feedback edge, closes the loop through the transistor reference side (reference buffer, feedback buffer, PFD, lock detector, pump, filter, bias and prescalers) from the feedback 150 ps late. It goes on until the error drifts less than 0.1 ps over ten cycles, up to 192 cycles, and prints its static error;
- the model bench's block runs, and then the behavioural loop from the transistor run's own start, which the bench compares with the twenty transistor cycles (agreement_pct, doc/model.rst).

The phase error is measured between the two buffered edges at the PFD inputs. The divider's own output rises in about 106 ps, and before the feedback was squared by a copy of the reference buffer the settling run settled near −58 ps and the whole transistor run ended at −48.6 ps.

![Settling run at tt, loop bench on commit c33a6d5, extracted ILFD](doc/plots/lock_transient.png)

`make loop-full` runs the whole transistor loop at tt for 0.3 µs. Its last run, on commit 5afabe4 before the ILFD was drawn (schematic ILFD, 6368 s of CPU, beside the CI run), started 239.9 ps late at 0.6154 V in band 7 and ended with a largest error of 9.78 ps over its last ten cycles (limit 30), a wander of 0.26 ps, a ratio of 24.0000 and 47.95 mW, but its error still drifted 0.285 ps over ten cycles, above the 0.1 ps slope that the loop bench names, so whole_loop_settling stays in signoff/pending with that drift. It has not been run on the drawn ILFD to its end: a start on the drawn ILFD was stopped after 23 minutes of CPU, on a machine shared with four design runs, where it could not finish in the time left.

![Whole loop on transistors at tt, schematic ILFD (commit 5afabe4)](doc/plots/lock_transient_full.png)

### Standby, relock and the logic

In standby the VCO, ILFD and buffer tails, the pump's legs, the base dividers and the peak detector's bias are off, while the ILFD's bias loops, the VCO's varactor references and filtered tail bias, the bias block and the reference path stay on, each for a node that the wake needs (doc/standby.rst). The standby bench enters standby from a running lock on the transistor core at tt and adds the logic's supply, with the cells that still switch in standby on the kit's transistors and the rest at their Liberty leakage. The wake turns on the tails and the dividers' bias together, releases the dividers' clock eight clk_ref8 cycles later, and enables the pump only after two one-cycle counts of the feedback read about eight each (doc/sequencer.rst). The model bench measures the leakage of the vctrl node and the VCO's wake on transistors at 125 °C, and runs eight standbys and wakes through the RTL in its behavioural loop, which gives relock_us (doc/model.rst). The front end's wake on transistors at every corner (`make wake-front`, 32 to 43 minutes of CPU a corner) and the whole core's wake at tt (`make wake`, about two hours) run outside CI for their cost. The front end meets every wake row at every corner, and the whole core's wake at tt meets its rows, with the pump's first corrections shrinking the start error (doc/standby.rst, Results). Both runs predate the present VCO, ILFD and peak detector, and the front end's rows are listed in signoff/pending with their figures. In standby the VCO's and buffer's base dividers are cut by hv headers driven through level shifters, so their bases and emitters sit at 0 V. The logic goes through the kit's stock OpenROAD flow by flow/run.py, whose timing at the slow and fast Liberty with a 5% derate, router violations and power are rows of the sign-off (doc/flow.rst).

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges every row), ngspice 45, xschem, OpenVAF, Icarus Verilog (iverilog and vvp), Magic, netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME`, GNU make, and Python 3 with the packages in requirements.txt (the layout script imports KLayout's Python module). The kit must lie under `$PDK_ROOT/ihp-sg13g2`. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` netlists the cells, compiles the Verilog-A models, draws the ILFD (`make layout`), runs the unit tests and then signs off both configurations side by side: `signoff run signoff/ilfd.toml` (the drawn ILFD alone: DRC, LVS, extraction, its lock rows at slow and its planted layout fault) and `signoff run signoff/vielock.toml` (every row of the IP). The unit tests alone are `make test`. `.ci/run` is what CI runs. Other targets, outside CI:

| target | what it runs |
|---|---|
| `make loop` | the loop bench at tt, and doc/plots/lock_transient.png |
| `make loop-full` | the whole transistor loop at tt for 0.3 µs (about 6400 s of CPU), and doc/plots/lock_transient_full.png |
| `make noise` | the noise budget at tt, and doc/plots/phase_noise.png |
| `make crossings` | each block's shortest bench at the four crossings (doc/crossings.rst) |
| `make crossings-ilfd` | the ilfd bench at ss −40 °C and ff 125 °C |
| `make vco-full` | the vco bench over all sixteen bands at every corner, with the whole bank's overlap and step ratio, and doc/plots/vco_tuning.png |
| `make ilfd-vco-drive` | the ilfd bench with its lock edges run again at the gate swing that the VCO gives at each corner (200 to 250 s of CPU a corner) |
| `make inject-edges` | the inject bench with the spread also read just inside both lock edges at its codes (600 to 850 s of CPU a corner) |
| `make layout-plot` | doc/plots/ilfd_layout.png from the drawn ILFD |
| `make flow` | the logic through the kit's OpenROAD flow, its timing at slow and fast and its power (doc/flow.rst) |
| `make standby` | the standby bench at tt |
| `make wake` | the whole core's wake from standby on transistors at tt with the logic's full wait, on to twenty reference cycles after the pump's enable (about two hours of CPU, doc/standby.rst) |
| `make wake-front` | the wake bench: the front end from a running state through standby and back at every corner (32 to 43 minutes of CPU a corner, doc/standby.rst) |
| `make logic`, `make logic-synth`, `make logic-cosim` | the logic bench, a Yosys synthesis that fails on any latch, and the RTL in ngspice through d_cosim |

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells and their symbols |
| spice/ | the coil model and the PLL core above the leaf cells |
| layout/ | the ILFD's layout script (Magic) and its plot |
| rtl/, tb/ | the SystemVerilog logic and its benches |
| benches/ | ngspice decks and bench scripts |
| model/ | Verilog-A oscillators, the behavioural loop and the noise budget |
| measure/ | measurement code that the benches share |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | design notes (ILFD, pump, model, noise, sequencer), design review, crossings, failure notes, plots |

## Bench times

CPU seconds of one corner (tt / slow / fast) in the CI run of the results table (commit f133911), as the command benches print them (cpu_s). That run shared the machine with one model bench run for its first minutes. The deck benches print no CPU time, so their figure is the wall time of one single-threaded ngspice run in the CI run of 5afabe4, an upper bound of its CPU.

| bench | CPU a corner (s) |
|---|---|
| loop | 1603 / 1488 / 1993 (fit, 20 transistor cycles and the settling run, two ngspice runs at a time, and the block runs of the model) |
| vco | 483 / 376 / 445 (the bands around the output range and the two end bands; every band is `make vco-full`) |
| model | 454 / 762 / 298; at 125 °C (relock, with the VCO's wake run past the release) 738 / 777 / 755 |
| ilfd | 150 / 234 / 247 |
| inject | 308 / 207 / 216 (its own trim and centring for 15.1 GHz, and at tt the earlier DC-reference copy) |
| standby | 432 at tt (standby power alone, one transient; the wake is `make wake`) |
| flow | 239, once, on one core |
| ilfd of signoff/ilfd.toml (drawn cell alone) | 171, at slow only |
| pfdcp | 70 on average, 85 at most, a run (wall), 17 runs a corner (16 mismatch samples and the nominal one) |
| pfd | about 305 (wall) |
| divider | about 260 (wall) |
| pfdcp_period | about 140 (wall) |
| peakdet | about 100 (wall), plus one run each at ss −40 °C and ff 125 °C 1.14 V |
| cml_toggle, cp, bias | about 85, 50 and 5 (wall) |
| logic | about 20, once |
| drawn ILFD: `make layout`, DRC, LVS and extraction | about 8, 21, 3 and 2 (wall) |

The CI run of c74cdeb took 44.5 minutes on 8 cores and 258.8 CPU-minutes in all (user and system time of .ci/run, from its `time`), and the CI run of f133911, one filter capacitor later, took 50.4 minutes and 299.7 CPU-minutes, on a machine that ran one model bench beside it for its first minutes. CI is therefore still over the budget of 40 minutes on 8 cores and of 200 CPU-minutes in all. The loop bench is the longest pole, about 25 minutes of wall time at fast. The ilfd bench needs up to 250 s of CPU a corner, and its time limit of 20 minutes leaves room on a loaded machine.
