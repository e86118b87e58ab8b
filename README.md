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

The table gives each row at the three corners: tt (1.2 V, 2.5 V, 25 °C), slow (ss, wcs passives and HBT, 1.14 V, 2.375 V, 125 °C) and fast (ff, bcs, 1.26 V, 2.625 V, −40 °C). Every figure comes from one `bash .ci/run` in a fresh clone of commit 940d574 (the sign-off run's bench logs and values), except the model's figures at tt, which come from a standalone model run on commit 383e6bd (below). The source column says where a figure comes from: "extracted ILFD" marks a bench that simulates the ILFD's extracted layout with every other block as its schematic, "schematic" a bench without the ILFD, and "model" the behavioural loop, built from block runs at the same corner (the ILFD extracted, the rest schematic). A figure in bold misses its limit and stands in signoff/pending.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lowest output frequency (GHz) | ≤ 14.7 | 13.80 | 13.31 | 14.34 | extracted ILFD, vco |
| highest output frequency (GHz) | ≥ 15.3 | 16.12 | 15.68 | 16.58 | extracted ILFD, vco |
| smallest band overlap (MHz) | ≥ 0 | 141.3 | 125.0 | 150.3 | extracted ILFD, vco |
| largest band step over the smallest, serving bands | ≤ 1.3 | **1.33** | 1.19 | **1.32** | extracted ILFD, vco |
| KVCO spread over 0.43 to 0.77 V (%) | ≤ ±12 | **13.4** | **19.9** | 8.5 | extracted ILFD, vco |
| peak Vce (V) | ≤ 1.6 | 1.524 | 1.499 | 1.552 | extracted ILFD, vco |
| lv device stress (V) | ≤ 1.32 | 1.280 | 1.268 | **1.342** | extracted ILFD, vco |
| control-port pole (MHz) | ≥ 40 | 94.8 | 78.8 | 114.6 | extracted ILFD, vco |
| lock vctrl, band of −40 °C at 125 °C (V) | 0.33 to 0.87 | 0.434 to 0.738 | 0.450 to 0.737 | 0.400 to 0.705 | extracted ILFD, vco |
| lock vctrl, band of 125 °C at −40 °C (V) | 0.33 to 0.87 | 0.498 to 0.782 | 0.506 to 0.742 | 0.520 to 0.832 | extracted ILFD, vco |
| buffer swing at the far end of the tree (V) | ≥ 0.3 | 0.388 | 0.340 | 0.433 | extracted ILFD, vco |
| ILFD lock, lowest input (GHz) | ≤ 14.5 | 13.72 | 14.36 | 13.72 | extracted ILFD, ilfd |
| ILFD lock, highest input (GHz) | ≥ 15.5 | 16.16 | 15.71 | 16.25 | extracted ILFD, ilfd |
| ILFD trim code reached | ≤ 4 | 1 | 2 | 0 | extracted ILFD, ilfd |
| ILFD bank step (%) | ≤ 1 | 0.61 | 0.68 | 0.52 | extracted ILFD, ilfd |
| ILFD power (mW) | ≤ 6 | 5.17 | 4.44 | 5.69 | extracted ILFD, ilfd |
| M4 source-drain headroom (V) | ≥ 0.15 | 0.435 | 0.322 | 0.504 | extracted ILFD, ilfd |
| ILFD drift cases: lock held, swing left (V) | lock, ≥ 0.15 | | yes, 0.280 and 0.347 | yes, 0.322 and 0.305 | extracted ILFD, ilfd |
| drawn ILFD alone, lock lowest input (GHz) | ≤ 14.5 | | 14.463 | | extracted, ilfd of signoff/ilfd.toml |
| drawn ILFD alone, lock highest input (GHz) | ≥ 15.5 | | 15.689 | | extracted, ilfd of signoff/ilfd.toml |
| injection phase spread at 15.1 GHz (deg) | ≤ 30 | **87.30** | **81.20** | **85.07** | extracted ILFD, inject |
| peak detector trip (mV zero-peak) | 225 to 275 | 252.7 | 269.9 (242.6 at −40 °C) | 241.8 (249.6 at 125 °C, 1.14 V) | schematic, peakdet |
| divider ratio, ILFD output to feedback | 8 | 8 | 8 | 8 | schematic, divider |
| CML-to-CMOS duty cycle (%) | 45 to 55 | 51.3 | 52.0 | 50.7 | schematic, divider |
| first CML stage toggle range, 0.15 V in (GHz) | ≤ 4.6, ≥ 5.5 | 0.95 to 9.05 | 1.59 to 7.63 | 0.76 to 10.17 | schematic, cml_toggle |
| PFD blind time (share of the period) | ≤ 0.35 | 0.223 | 0.313 | 0.164 | schematic, pfd |
| lock detector at ±100 ps flagged, 0 and ±30 ps clear | 1 | 1 | 1 | 1 | schematic, pfd |
| bandgap over −40 to 125 °C and ±5% supply (V) | 0.588 to 0.612 | 0.594 to 0.603 | 0.593 to 0.604 | 0.597 to 0.603 | schematic, bias |
| tri-stated pump leakage (nA) | ≤ 10 | 0.02 | 2.13 | 0.05 | schematic, cp |
| preset settling to 5 mV, real bandgap (µs) | ≤ 1 | 0.42 | 0.70 | 0.24 | schematic, cp |
| net pump charge a cycle at zero offset (fC) | ≤ 1.5 | 0.51 | 0.86 | 0.60 | schematic, pfdcp |
| static phase error, worst of 16 mismatch samples (ps) | ≤ 30 | 19.9 | 26.6 | 12.4 | schematic, pfdcp |
| reference spur (dBc) | ≤ −42 (stretch −45) | −73.5 | −71.3 | −72.1 | schematic, pfdcp |
| pump charge has the offset's sign over a full period | 1 | 1 | 1 | 1 | schematic, pfdcp_period |
| bandwidth over the five printed cases (MHz) | 3 to 5 | 3.30 to 4.66 | 3.01 to 4.70 | 3.11 to 4.32 | model (tt from the standalone model run, same figures) |
| phase margin over the same cases (deg) | ≥ 55 | 65.3 to 69.1 | 63.2 to 69.0 | 66.3 to 68.8 | model (tt from the standalone model run, same figures) |
| random jitter, 10 kHz to 40 MHz (ps rms, estimate) | ≤ 1.3 (stretch 1.0) | 0.635 | | | model (standalone model run at tt, see below) |
| cold start, worst of three start phases (µs) | ≤ 30 | 23.12 | 23.36 | 22.80 | model (tt from the standalone model run) |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus |
| loop start error, settling run (ps) | ≥ 100 | 234.9 | 267.5 | 212.3 | extracted ILFD, loop (fitted oscillator) |
| largest error over the last 10 cycles, settling run (ps) | ≤ 30 | 19.3 | 23.5 | 23.6 | extracted ILFD, loop (fitted oscillator) |
| static error and drift over ten cycles at 192 cycles, settling run (ps) | drift ≤ 0.1 | −19.0, **0.64** | −23.2, **5.14** | −23.2, **0.69** | extracted ILFD, loop (fitted oscillator) |
| peak-to-peak error over the last 10 cycles, settling run (ps) | ≤ 2 | 0.57 | 0.75 | 0.83 | extracted ILFD, loop (fitted oscillator) |
| VCO cycles per feedback cycle, 20 transistor cycles | 23.95 to 24.05 | 24.0022 | 23.9999 | 24.0008 | extracted ILFD, loop |
| correction of the right sign, transistors | 1 | 1 | 1 | 1 | extracted ILFD, loop |
| locked power, both supplies, transistors (mW) | ≤ 60 at tt | 48.33 | 39.86 | 59.26 | extracted ILFD, loop |
| model against the transistors on the same phase step (%) | ≤ 20 | **22.2** | **90.4** | **26.5** | model and extracted ILFD, loop |

The model bench at tt did not finish in that CI run: it passed its 15-minute limit on the loaded machine, and its noise budget still named the ILFD's schematic devices, which the extracted cell does not have. With a 30-minute limit and the devices found by their nets (commit 383e6bd), a standalone run at tt (`signoff sim signoff/vielock.toml model --corner tt`, 795 s of CPU) gave the same bandwidth and margin cases as the CI run's log, a cold start of 23.12 µs and a jitter estimate of 0.635 ps, which splits as VCO 588 fs, pump 188 fs, dividers 132 fs, filter 45 fs, reference path 36 fs, reference source 33 fs (the plan's −150 dBc/Hz floor, not simulated), ILFD 21 fs and varactor feeds 19 fs. doc/noise.rst and doc/plots/phase_noise.png show the budget's method and an earlier `make noise` run with the planned loop values. Relock, standby power and the logic's flow are not measured yet, and signoff/pending lists each of them.

The crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors) are in doc/crossings.rst with their misses.

### The drawn ILFD

The ILFD is the one block that is drawn. layout/ilfd.py places the kit's Magic device generators in rows and wires them, with the two halves mirror images about the cell's axis (doc/ilfd.rst, Layout). The cell measures 194.96 × 267.26 µm, 52105 µm² (reported, not a limit). `signoff run signoff/ilfd.toml` passes DRC in the kit's KLayout deck, LVS with Magic and netgen, and the extraction, which carries 1252 fF of wiring capacitance and 167 devices against 98 in the schematic, since Magic writes one device a finger. Every bench of the IP that holds the ILFD (ilfd, inject, vco, model and loop) simulates this extracted netlist, and the table marks those figures "extracted ILFD". The other blocks are their schematics with estimated wiring between them.

The drawn cell alone, without the peak detector and dividers (its tank still loaded by their schematics), trims and centres from its own waveform and holds lock from 14.463 to 15.689 GHz at slow (limits ≤ 14.5 and ≥ 15.5, CI run of 940d574, extracted). A planted slip in the drawing, one tail unit's gate strap left on the mirror net g4 (tests/faults/layout_tail_gate.patch), is caught by LVS.

![The drawn ILFD](doc/plots/ilfd_layout.png)

### The closed loop

The whole loop on transistors costs 17 to 25 s of CPU for each nanosecond at 50 steps a VCO cycle, so the loop bench (`benches/model.py --loop`) makes the split run that the specification allows, at every corner, two ngspice runs at a time:

- a fit run, the VCO with all its loads on transistors, measured once its frequency has stopped moving from the HBTs' self-heating (under 1 MHz from one 1 ns window to the next), at four points that give a cubic tuning curve. An AC run gives the control port's network, a 0.1 V step of vctrl on the running VCO gives the port's lag, and a short pump run gives its charge a cycle at equal edges;
- twenty reference cycles with every block on transistors, started at the fit's first estimate of the lock voltage from a phase step of about 150 ps, which give the divide ratio, the sign of the correction and the locked power. A first run with the pump off, beside the rest of the fit, places the reference;
- a settling run beside it, in which a Verilog-A model of the oscillator and dividers, fitted by the first run and carrying the port's network, the curve and the measured feedback edge, closes the loop through the transistor reference side (reference buffer, feedback buffer, PFD, lock detector, pump, filter, bias and prescalers) from the feedback 150 ps late. It goes on until the error drifts less than 0.1 ps over ten cycles, up to 192 cycles, and prints its static error;
- the model bench's block runs, and then the behavioural loop from the transistor run's own start, which the bench compares with the twenty transistor cycles (agreement_pct, doc/model.rst).

The phase error is measured between the two buffered edges at the PFD inputs. The divider's own output rises in about 106 ps, and before the feedback was squared by a copy of the reference buffer the settling run settled near −58 ps and the whole transistor run ended at −48.6 ps.

![Settling run at tt from the CI run](doc/plots/lock_transient.png)

`make loop-full` runs the whole transistor loop at tt for 0.3 µs. Its last run, on commit 5afabe4 before the ILFD was drawn (schematic ILFD, 6368 s of CPU, beside the CI run), started 239.9 ps late at 0.6154 V in band 7 and ended with a largest error of 9.78 ps over its last ten cycles (limit 30), a wander of 0.26 ps, a ratio of 24.0000 and 47.95 mW, but its error still drifted 0.285 ps over ten cycles, above the 0.1 ps slope that the loop bench names, so whole_loop_settling stays in signoff/pending with that drift. It has not been run on the drawn ILFD.

![Whole loop on transistors at tt](doc/plots/lock_transient_full.png)

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges every row), ngspice 45, xschem, OpenVAF, Icarus Verilog (iverilog and vvp), Magic, netgen, KLayout, GNU make, and Python 3 with the packages in requirements.txt (the layout script imports KLayout's Python module). The kit must lie under `$PDK_ROOT/ihp-sg13g2`. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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
| `make layout-plot` | doc/plots/ilfd_layout.png from the drawn ILFD |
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

CPU seconds of one corner (tt / slow / fast) in the CI run of the results table (940d574), as the command benches print them (cpu_s). The deck benches print no CPU time, so their figure is the wall time of one single-threaded ngspice run in the CI run of 5afabe4, an upper bound of its CPU; their circuits have not changed since.

| bench | CPU a corner (s) |
|---|---|
| loop | 2769 / 2863 / 3311 (fit, 20 transistor cycles and the settling run, two ngspice runs at a time, and the block runs of the model) |
| vco | 1127 / 919 / 1152 |
| model | 795 (standalone run, see Results) / 524 / 592; at 125 °C it runs again at slow and stops at once at tt and fast, where only the relock row asks for it |
| ilfd | 321 / 499 / 536 |
| inject | 377 / 350 / 375 |
| ilfd of signoff/ilfd.toml (drawn cell alone) | 375, at slow only |
| pfdcp | 70 on average, 85 at most, a run (wall), 17 runs a corner (16 mismatch samples and the nominal one) |
| pfd | about 305 (wall) |
| divider | about 260 (wall) |
| pfdcp_period | about 140 (wall) |
| peakdet | about 100 (wall), plus one run each at ss −40 °C and ff 125 °C 1.14 V |
| cml_toggle, cp, bias | about 85, 50 and 5 (wall) |
| logic | about 25, once |
| drawn ILFD: `make layout`, DRC, LVS and extraction | about 8, 21, 3 and 2 (wall) |

The CI run of 940d574 took about 78 minutes on 8 cores (17:02 to 18:20 UTC): 59 minutes of specification rows, of which the loop bench took about the last half, and 19 minutes of planted faults, while the drawn ILFD's configuration ran beside the rows for their first 7 minutes. That is over the 60-minute budget, and its CPU, summed as above, is about 460 minutes, over the 240-minute budget. The extracted ILFD made every bench that holds it slower (vco by about 70%, inject by about 120%, loop by about 20%), and the loop bench takes about a third of the whole.
