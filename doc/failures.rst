Design failures
===============

Each note gives what failed, its cause and the fix.

Coil model
----------

- **Centre-tapped coil at a third of its inductance.** The first pi model oriented both halves from their end towards the tap, so a differential current subtracted their mutual flux and k = 0.5 gave l/3 instead of l. The VCO tank ran at 36 to 40 GHz. The second half is now oriented from the tap to its end, and an AC run gives l for k = 0 and k = 0.5 alike.

VCO and buffer
--------------

- **Retune after the coil fix.** The coil's common-mode coupling moved the top of the range down 1.5% and lowered KVCO. The band LSB went from 11 to 12 fF, the varactors grew about 20%, and the fixed capacitor went from 120 to 107 fF.
- **Transient stopped at fast.** An .ic kick across the coil set about 50 mA of coil current at the operating point. The kick is applied on the bases.
- **ngspice aborted after about 14 transients in one process** with a corrupted heap. The vco bench runs one ngspice process for each point.
- **VCO tail at 3.5 mA at slow.** The lv mirror drain was starved (0.23 V) behind the enable cascode. A wider hv cascode and a 1 µm long diode and mirror fixed it.
- **Buffer cascode in triode at slow.** The bases sat at 0.6 of vdd25 from a weak divider. They now sit at 0.67 of vdd25 from a stiffer one, and an lv enable switch replaces the hv cascode.
- **Band chosen from end points alone.** The tuning curves are S-shaped, so the band picked from its end points put 15 GHz at 0.3 V. The bench sweeps the two best bands over the window.

ILFD and peak detector
----------------------

- **Floating-source injector 150 to 170° away from M2 and M4.** The lv nMOS injector sat below threshold on a 0.54 V tank with its body at vss and conducted in narrow pulses, so the common node's input-dependent tone acted back on its sources instead of cancelling. The injector is a thick-oxide nMOS biased at 0.8 of vdd25, which runs ohmic and lands within 6° of the others at tt.
- **Oscillation stopped with the thick-oxide injector DC-coupled to the VCO tank.** With 1.2 V of overdrive it loaded the tank with a few hundred ohms. Its gates are AC-coupled and biased at 2.0 V.
- **M2 and M4 lagged M1 by 45 to 65°.** The injector common node is capacitive at 2f. A 96 fF and 340 Ω high-pass on both gates gives back about 40°.
- **15.0 and 15.1 GHz never locked at one bank code.** The 2 nH tank locked within ±0.3% under the new injector load. A 4 nH coil with scaled capacitors and a doubled M4 locks 14.9 to 15.3 GHz at tt.
- **The planted fault read a noise angle.** With M2 fed from the centre tap its input-dependent current is zero, since the reference copy sees the same centre tap, and the angle of that residue is noise. The post-script reports 180° when any injector delivers less than 1 µA.
- **Tank never started.** The first bank switches were 2 µm wide, which gave the bank branches a Q near 2. They are 4·2^k µm.
- **M2's fundamental vanished.** The transistor's [ids] follows the model's own forward direction, which flips when source and drain swap. The post-script takes the sign from the node voltages.
- **Injection phase 44° at slow, first analysis.** Hand runs of the inject deck at slow (schematic, bank 2, tail 6) with the tank's load capacitor moved a few femtofarads a side show that the ILFD stays locked at 15.1 GHz only from about −6 to +15 fF a side, and that the spread is 120° at −6 fF, 67° at −3 fF, 44° at the nominal load, 19° at +4 fF, 18° at +8 fF and 77° at +15 fF. The spread stays within 30° only over about 8 fF a side near the middle of the lock range, about half of one bank step (some 15 fF a side, estimated from the least bank capacitor's area and its switch's off capacitance), so no bank code is sure to centre the tank at slow. The cause is the narrow locking range at slow, which the ilfd bench (tail trim, centring and lock edges) is to widen; the design is unchanged and injection_phase stays pending.
- **Wrong peak-detector decisions.** The latch's kickback hit the high-impedance node behind the offset resistor. A 200 fF capacitor on that node fixed it.
- **Trip point low.** The follower passes about 0.8 of the amplitude and the latch has an offset of its own. The offset resistor went from 25 kΩ to 16.6 kΩ.

Dividers
--------

- **First stage did not toggle at 5 GHz with 0.15 V.** With 0.6 kΩ loads and 3 to 4 µm latches the loop gain was below one at 0.3 V of swing. Loads of 1.1 kΩ, an 8 µm hold pair and a 16 µm clock pair fixed it.
- **Bias switch too narrow.** The nMOS switch in series with ib ran short of gate drive and lifted ib to 1.6 V. It is 16 µm wide.
- **Clock bias too high.** A 12 kΩ replica resistor put the clock pair in triode. It is 4.2 kΩ.
- **Slow transient aborted at an enable edge.** The 50 Ω enable source drove only gate capacitance, a sub-picosecond node. The bench adds a 10 fF estimated route load.
- **Latches stuck at their balance point.** The decks set .ic on the latch outputs.

PFD and lock detector
---------------------

- **Reset path too slow.** The reset AND was taken from the loaded up and dn outputs. The reset pulse was 260 ps and the blind time about 0.5 of the period at tt. Light copies of up and dn now feed a NAND, which gives 166 ps at tt and 0.31 of the period at slow.
- **Lock detector flagged every cycle.** The slow edge of the long-channel delay line turned off the sampler's clocked pMOS before its node had precharged. Two squaring inverters end each line.
- **Threshold jumped with the delay-line size.** Near l = 0.28 to 0.30 µm it jumped from 38 to 61 ps. The line uses 0.35/0.7 µm devices at l = 0.3 µm.
- **Timestep too small at the end of a run.** The stop time fell on a pulse breakpoint. The stop times lie off the edge grid.

Pump, filter and bias
---------------------

- **Bandgap settled with both npn off** on the supply ramp at fast. R1B is 10% below R1A, so no both-off state can balance.
- **Start-up leakage at 125 °C** raised vbg by 3%. A 0.5/4 µm kicker with a weaker pull-up fixed it.
- **Pump reference out of headroom at 1.14 V.** An nMOS follower under a pMOS diode left Icp 21% low at slow. The amplifier drives the pMOS mirror gate directly.
- **Replica amplifier stuck at out 0.9 V at slow** with its pair in triode. Wider pairs and loads fixed it.
- **Switch drop of 0.3 V at the sink** from body effect. The switches are 24 µm and 12 µm.
- **Icp 3 to 6% high** from DIBL with the sink at 0.6 V and its diode at 0.35 V. The reference resistor was trimmed at tt, and the corner spread remains.
- **Preset settled through the bandgap.** The preset switch tied the filter to the bandgap output, about 68 kΩ into the whole filter, some 12 µs to 10 mV. A unity-gain amplifier inside the pump now buffers the 0.6 V, and a second switch drives C1 directly, because through R1 alone (6 kΩ into 80 pF) the filter needs about 2 µs. The cp bench runs it with the real bias block.
- **Net charge rose when C2 fell to 0.2 pF.** With the retuned filter the pump's kick on the smaller C2 moved the net charge at zero offset to +1.8 fC a cycle at tt and vctrl 0.43 V (pfdcp, schematic). The dn switch turned off about 20 ps ahead of the up switch. The NAND pull-up that turns the up switch off went from 4 to 6 µm, which brings every corner and vctrl to within ±1.1 fC without mismatch. The charge still falls by about 1.7 fC from vctrl 0.43 to 0.87 V, because the switches' effective edges move with their source voltages.
- **Charge windows taken before the pump had settled.** After the start fixture lets go, the charge a cycle moved by about 0.5 fC over the first five cycles. pfdcp measures cycles 4 and 5 and stops with an error when the charge still changes by more than 0.2 fC from one cycle to the next.
- **ngspice bus error in pfdcp at slow.** The deck altered the start fixture's source between runs without a reset, and one run crashed at the third vctrl. Every point now starts from a reset.

Behavioural loop
----------------

- **First model parameter ignored.** An OSDI model card written as ``vco(f0=...)`` silently dropped f0, and the loop locked at the wrong vctrl. ngspice drops the first parameter when no space stands before the parenthesis, so the cards are written ``vco (f0 = ...)``.
- **Oscillator never started.** The quadrature model sat at zero, a valid operating point, because .ic cannot reach an OSDI device's internal nodes. The model now pins its states to a known phase while ``$abstime`` is zero.
- **Oscillator ran slow.** At a 0.5 ps step the trapezoidal rule turned the quadrature pair slightly less than ωh a step, about 2.8 MHz slow, which moved lock by 5.6 mV. The runner raises f0 and KVCO by (ωh)²/12.
- **No correction seen from a start 10 MHz off.** Over the first three cycles the frequency slip cancelled the proportional correction, and correction_right read 0. The start now lies within the 0.5% window that the transistor loop uses.

Model bench
-----------

- **Model package hidden by the bench.** ``python3 benches/model.py`` puts benches/ first on the path, so ``from model import loop`` found the bench itself and failed on a circular import. model/ is now a package with its own ``__init__.py``.
- **Cold start spent 40 to 66 time points a reference cycle.** The reference pulse source set four breakpoints a cycle, each followed by a restart from a tiny step, and the PFD's events forced points while the logic calibrated. The phase model now makes the reference as well, bounds its step to land just after each rising edge, and the pump's enable gates the PFD's inputs. A 34 µs run fell from 53 to 16 s of CPU.
- **Edge times read from two samples.** With steps landing 0.5 ps after each edge and the previous point almost half a cycle earlier, a crossing interpolated between the two read up to 24 ps late. The phase model now gives the feedback lateness itself, and the bench samples it once a reference cycle.
- **Lock never declared in the model.** The lock detector's samplers were delayed by the reset pulse alone, so they caught every pump pulse and phase_bad stayed set. Their delay now also holds the PFD's clock-to-output time, as the transistor lock detector's delay lines do.
- **ILFD too slow for the window at 125 °C.** The free-running ILFD at its top bank gave 8 rising crossings between 0.8 and 2.6 ns. The run lasts 3.0 ns.

Transistor loop
---------------

- **Operating point of the whole core diverged.** An .ic on the filter node, and later a switch element that held vctrl, sent the Newton iteration to NaN, reported at the bandgap's npn. The bench now holds vctrl through the operating point with a smooth 1 S conductance that is removed 1 ps into the run, skips the first plain Newton iteration (noopiter), and gives the transient the operating point's node voltages as nodesets.
- **Lock voltage outside the window.** The ILFD's real input loads the tank less than the 40 fF estimate of the vco bench, so the preset band locked at 0.38 V. The loop bench moves the band once, as the band search would, when the fitted lock voltage falls outside 0.43 to 0.77 V.
- **ILFD slipped in the loop at tt.** The inject bench loaded the tank with a 30 fF estimate for the first CML divider and the peak detector, but the divider alone presents 48 fF a side. The ILFD ran 3% low in the core and slipped cycles, so the ratio read 24.26. The bench now carries 60 fF a side, the fixed capacitor went from 147 fF to 117 fF, and the bank codes moved to 4 at tt, 2 at slow and 5 at fast. With the real load the injection phase at slow became 44°, which stands in the pending list.
- **Operating point of the model deck at slow.** With the model's output at mid-rail or high, the PFD, lock detector and prescaler inputs left the operating point without a solution at 125 °C. The model now starts with its output low and the reference is delayed to give the start error.
- **No correction seen in three cycles at tt.** The fitted lock voltage was about 0.03% slow, so the error rose by 0.4 ps over the first three cycles before the pump turned it, although vctrl rose from the first cycle. The correction is judged over the ten transistor cycles, and the fit runs 6 ns instead of 4 ns.
- **Whole-core operating point diverged at tt after a 0.6 mV change of the preset.** The same deck converged at 0.7352 V and diverged at 0.7346 V. The bench now tries the operating point three ways in order (the 1 S fixture, a 0.01 S fixture, then 1 GΩ from every node to ground) and takes the first that converges, so one chaotic Newton path no longer voids the run.
- **Supply ramp left the bias off.** A whole-core start from a 1 ns supply ramp, tried because the operating point at slow had no solution, left the beta multiplier in its zero state and the VCO tail off. The bias's start-up needs a slower ramp than a 15 GHz run can afford, so the ramp was dropped; the whole-core run at slow now starts from the ordered operating-point settings, where the 0.01 S fixture or 1 GΩ from every node to ground converges, and passes.
- **Whole loop far over its CPU budget.** A first run of the whole core took 85 s of CPU for 5 ns at 50 steps a VCO cycle, so 0.3 µs would take about 90 minutes a corner, three times the limit of a run. The loop bench makes the split run in CI, and ``make loop-full`` runs the whole transistor loop at tt.
- **Whole transistor loop not settled in 0.3 µs.** ``make loop-full`` at tt (schematic) was run twice. The first run (7574 s of CPU) started from the two-point fit's preset of 0.7346 V; its VCO, read from the same record, lay 3.1 to 3.7 MHz below the fitted line at every instant, because the line through 0.5 and 0.7 V was extrapolated where the S-shaped tuning curve flattens. That put the preset about 7 mV (1%) below the transistor loop's own lock voltage, outside the 0.5% start that the loop bench requires, so the fit now adds a point at the first estimate and takes the lock voltage and the model's gain from the line through it and the nearer first point (0.7411 V and 469 MHz/V at tt). The second run (6561 s of CPU) started from that preset, within 0.3 MHz of its own lock, and still undershot: 150.06 ps at the start, −65.6 ps at 186 ns, −48.6 ps at 301 ns, so the largest error of the last ten cycles is 52.6 ps against 30 ps, with a wander of 1.72 ps, a ratio of 24.000 and 40.49 mW. The preset was therefore not the cause of the slow tail. The fitted-model settling run from the same preset undershoots by 4.7 ps only. Two differences between the model and the transistors are seen but not yet shown to be the cause: the transistor VCO's gain falls to about 360 MHz/V over the 0.74 to 0.84 V excursion, against 469 MHz/V at lock, and its varactors take vctrl through four resistors of about 20 kΩ each into their capacitance, a pole and a load on the filter that the model lacks. The bench also judged correction_right of the whole run over all its cycles, where vctrl has come back near its start, and read 0; it now judges it over the first ten cycles after the pump starts, as in the ten-cycle run, where both whole runs read 1.

Logic
-----

- **Outputs unknown in a reset held from time zero.** With rst_n driven low from the start of the simulation, every asynchronously reset flop stayed unknown until the first rising edge of clk_ref8, because an edge-triggered reset sees no assertion. The hardware is not affected. The reset test lets rst_n fall from unknown before any clock edge, and a co-simulation must do the same or hold rst_n low over a clock edge.
- **Standby checks raced the output flops.** The first run of the logic bench reported 16 failures in the standby cases. The checks sampled the enables on the same clock edge that updated them, and the wake check counted eight cycles from the wrong edge. The checks now sample on the falling edge and count the cycles from vco_en to div_en.
- **Gate sweep that never reached the edge case.** In one run the sweep in 50 ps steps read 2048 in every window, since no gate fell within the 3 ps of jitter of a feedback edge. The sweep now ends with eight windows on the feedback edge at 10 ps of jitter, and it checks that the count moves there.
- **Lock detector freeze short by three cycles.** Holding the freeze 32 cycles from the state change ignored only 29 cycles after cp_en rose, because cp_en leaves an output flop and phase_bad passes two synchroniser flops. The freeze is 35 cycles from the state change.

Noise estimate
--------------

- **VCO 10 dB above its tank's own noise.** With the device noise read at the DC balance point, where both npn13G2 conduct at full gain, the tank saw 7.4e-22 A²/Hz, 19 times the coil's loss alone, and the VCO read −99.8 dBc/Hz at 1 MHz from white noise. At that point the base noise of both devices reaches the tank at the full gm, which a switching pair has only near its crossings. The noise is now read at 24 bias points through a settled cycle, with the tank and the bases held at their transient values, and weighted by the sensitivity at each point.
- **First kick read eight times the others.** Its "before" window reached back into the start-up, where the frequency still moves. Every window now has the length of the kick spacing.
- **Kicks bunched over 4 of the 6.3 rad of a cycle.** The step of 4 + 1/24 nominal cycles assumed 15.0 GHz, and the VCO ran at 14.95 GHz. A golden-ratio step spreads the kicks whatever the period.
- **TSPC bias sweep stopped at the switching point.** The .dc sweep of the whole tspc_div2 failed with "Transient op failed, timestep too small" at 0.587 V on clk, where ck crosses mid-rail and the latch flips. The clock stages are copied alone from the corner's netlist, with the latch transistors kept as gate loads.
- **Level converter's last stages at the rails.** At the converter's self-bias point the gate stage sat at 1.09 V and the output at 0 V, far from their thresholds. A copy of those two stages is swept from cn.
- **Tail upconversion from kicks alone read low.** The cycle-averaged product of sensitivity and pair imbalance gave 1.3e11 rad/s/A, and a run with 200 µA more tail current gave 2.6e11 rad/s/A (41 MHz/mA). Kicks shorter than the amplitude's settling miss the amplitude-to-varactor path, so the measured pushing is used.
- **VCO close-in noise set by the bias block's flicker (open).** At tt the VCO reads −61 dBc/Hz at 100 kHz and −86 dBc/Hz at 1 MHz, and the tail group dominates below 3 MHz. Its slow noise is the beta multiplier's flicker (xbias.xmp2, xmn1 and xmp1 lead), which the 330:4 tail mirror passes without a filter. An RC on the mirror gate would remove it. The VCO cell is unchanged here, and the estimate carries the term (320 fs of 402 fs).
