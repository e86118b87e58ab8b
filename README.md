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

RESULTS_TABLE

Every figure above comes from the schematic netlists with the kit's models, from the run of `signoff run signoff/vielock.toml` named in the table. None comes from an extracted layout yet, and no figure of the model is given yet. Random jitter, spur, static phase error, bandwidth, cold start, relock and standby power are not measured yet. signoff/pending lists each of them with its reason.

### The closed loop

The whole loop on transistors costs about 17 s of CPU for each nanosecond at 50 steps a VCO cycle, so the 0.3 µs settling run would take about 90 minutes a corner. The loop bench therefore makes the split run that the specification allows, at every corner:

- a fit run, the VCO with all its loads on transistors at two vctrl values, which gives the oscillator's frequency and gain at the corner and the lock voltage;
- a settling run, in which a Verilog-A model of the oscillator and dividers, fitted by the first run, closes the loop through the transistor reference buffer, PFD, lock detector, pump, filter, bias and prescalers, from the lock voltage with the feedback 150 ps late;
- ten reference cycles with every block on transistors, started from the lock voltage with the feedback 150 ps late, which give the divide ratio, the sign of the correction and the locked power.

start_error_ps, settled_error_ps and wander_ps come from the settling run, and divide_ratio, correction_right (over the ten cycles) and power_mw from the transistor run. The bench prints which run made each figure. At slow the whole core has no operating point, so the transistor run cannot start there, and those rows stand in signoff/pending.

`make loop-full` runs the whole transistor loop at tt for 0.3 µs. It takes about 100 minutes and has not been run to completion on this design: a run on an earlier design was stopped when the ILFD was recentred for the dividers' real load. Its result is not recorded yet.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges every row), ngspice 45, xschem, OpenVAF, GNU make, and Python 3 with the packages in requirements.txt. The kit must lie under `$PDK_ROOT/ihp-sg13g2`. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` netlists the cells, compiles the Verilog-A models, runs the unit tests and then `signoff run signoff/vielock.toml`. The unit tests alone are `make test`. `make loop` runs the loop bench at tt and draws doc/plots/lock_transient.png. `.ci/run` is what CI runs.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells and their symbols |
| spice/ | the coil model and the PLL core above the leaf cells |
| benches/ | ngspice decks and bench scripts |
| model/ | Verilog-A oscillators, the behavioural loop, measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | design review, failure notes, sequencer rules, plots |

## Bench times

BENCH_TIMES
