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

The table gives each row at the three corners: tt (1.2 V, 2.5 V, 25 °C), slow (ss, wcs passives and HBT, 1.14 V, 2.375 V, 125 °C) and fast (ff, bcs, 1.26 V, 2.625 V, −40 °C). Every figure comes from the schematic netlists. The block rows come from one `bash .ci/run` in a fresh clone of this design (spec/values.csv of `signoff run signoff/vielock.toml`). The loop rows come from the loop bench's split run, described below, run by `signoff sim signoff/vielock.toml loop` at each corner after the bench's last change (the fit's third point).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| lowest output frequency (GHz) | ≤ 14.7 | 13.95 | 13.36 | 14.57 |
| highest output frequency (GHz) | ≥ 15.3 | 16.55 | 15.93 | 17.16 |
| smallest band overlap (MHz) | ≥ 0 | 94.1 | 66.8 | 105.8 |
| injection phase spread at 15.1 GHz (deg) | ≤ 30 | 6.1 | 44.3 (pending) | 25.9 |
| M4 source-drain headroom (V) | ≥ 0.15 | 0.58 | 0.53 | 0.64 |
| buffer swing at the far end of the tree (V) | ≥ 0.3 | 0.349 | 0.333 | 0.351 |
| lock vctrl, band of −40 °C at 125 °C (V) | 0.33 to 0.87 | 0.693 | | |
| lock vctrl, band of 125 °C at −40 °C (V) | 0.33 to 0.87 | 0.514 | | |
| peak detector trip (mV zero-peak) | 225 to 275 | 250.4 | 257.4 | 240.2 |
| divider ratio, ILFD output to feedback | 8 | 8 | 8 | 8 |
| CML-to-CMOS duty cycle (%) | 45 to 55 | 51.3 | 52.0 | 50.7 |
| first CML stage toggle range, 0.15 V in (GHz) | ≤ 4.6, ≥ 5.5 | 0.95 to 9.05 | 1.59 to 7.63 | 0.76 to 10.17 |
| PFD blind time (share of the period) | ≤ 0.35 | 0.223 | 0.313 | 0.164 |
| lock detector at −100, 0, ±20, +100 ps | flags ±100 only | yes | yes | yes |
| bandgap over −40 to 125 °C and ±5% supply (V) | 0.588 to 0.612 | 0.595 to 0.603 | 0.593 to 0.604 | 0.597 to 0.603 |
| tri-stated pump leakage (nA) | ≤ 10 | 0.02 | 1.70 | 0.04 |
| loop start error, settling run (ps) | ≥ 100 | 150.34 | 150.35 | 150.45 |
| largest error over the last 10 cycles, settling run (ps) | ≤ 30 | 1.69 | 2.67 | 6.45 |
| peak-to-peak error over the last 10 cycles, settling run (ps) | ≤ 2 | 0.59 | 0.34 | 0.67 |
| VCO cycles per feedback cycle, transistors | 23.95 to 24.05 | 24.002 | 24.002 | 24.005 |
| correction of the right sign, transistors | 1 | 1 | 1 | 1 |
| locked power, both supplies, transistors (mW) | ≤ 60 at tt | 40.55 | 41.03 | 43.21 |

Random jitter, spur, static phase error, bandwidth, phase margin, cold start, relock, standby power and the ILFD's locking range are not measured yet. signoff/pending lists each of them with its reason and any figure seen.

### The closed loop

The whole loop on transistors costs 17 to 25 s of CPU for each nanosecond at 50 steps a VCO cycle, so the loop bench makes the split run that the specification allows, at every corner:

- a fit run, the VCO with all its loads on transistors, measured once its frequency has stopped moving from the HBTs' self-heating (under 1 MHz from one 1 ns window to the next), at four points that give a cubic tuning curve. An AC run gives the control port's network, a 0.1 V step of vctrl on the running VCO gives the port's lag, and a short pump run gives its charge a cycle at equal edges;
- a settling run, in which a Verilog-A model of the oscillator and dividers, fitted by the first run and carrying the port's network, the curve and the measured feedback edge, closes the loop through the transistor reference side (reference buffer, feedback buffer, PFD, lock detector, pump, filter, bias and prescalers) from the feedback 150 ps late. It goes on until the error drifts less than 0.1 ps over ten cycles, up to 192 cycles, and prints its static error;
- twenty reference cycles with every block on transistors from the same phase step, which give the divide ratio, the sign of the correction and the locked power.

The phase error is measured between the two buffered edges at the PFD inputs. The divider's own output rises in about 106 ps, and before the feedback was squared by a copy of the reference buffer the settling run settled near −58 ps and the whole transistor run ended at −48.6 ps.

`make loop-full` runs the whole transistor loop at tt for 0.3 µs. It was not run on the present circuits, because a run takes about two hours of CPU. Its last run, on the first-cut circuits before the feedback buffer, ended 52.6 ps from zero (doc/failures.rst), and whole_loop_settling stands in signoff/pending.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges every row), ngspice 45, xschem, OpenVAF, Icarus Verilog (iverilog and vvp), GNU make, and Python 3 with the packages in requirements.txt. The kit must lie under `$PDK_ROOT/ihp-sg13g2`. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` netlists the cells, compiles the Verilog-A models, runs the unit tests and then `signoff run signoff/vielock.toml`. The unit tests alone are `make test`. `.ci/run` is what CI runs. Other targets, outside CI:

| target | what it runs |
|---|---|
| `make loop` | the loop bench at tt, and doc/plots/lock_transient.png |
| `make loop-full` | the whole transistor loop at tt for 0.3 µs (about two CPU-hours) |
| `make noise` | the noise budget at tt, and doc/plots/phase_noise.png |
| `make crossings` | each block's shortest bench at the four crossings (doc/crossings.rst) |
| `make crossings-ilfd` | the ilfd bench at ss −40 °C and ff 125 °C |
| `make logic`, `make logic-synth`, `make logic-cosim` | the logic bench, a Yosys synthesis that fails on any latch, and the RTL in ngspice through d_cosim |

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells and their symbols |
| spice/ | the coil model and the PLL core above the leaf cells |
| rtl/, tb/ | the SystemVerilog logic and its benches |
| benches/ | ngspice decks and bench scripts |
| model/ | Verilog-A oscillators, the behavioural loop and the noise budget |
| measure/ | measurement code that the benches share |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | design notes (ILFD, pump, model, noise, sequencer), design review, crossings, failure notes, plots |

## Bench times

Wall-clock times of one corner on this machine, with the corners run side by side: vco about 6 minutes, inject about 3, divider about 2, cml_toggle 1 to 2, pfd about 3, cp and bias under a minute each, and loop 25 to 33 minutes (about 1,300 to 1,900 s of CPU, printed by the bench as cpu_s). A whole `signoff run` with both planted faults takes about 40 minutes on 8 cores.
