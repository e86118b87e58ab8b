Design failures
===============

Each note gives what failed, its cause and the fix.

Coil model
----------

- **Centre-tapped coil at a third of its inductance.** The first pi model oriented both halves from their end towards the tap, so a differential current subtracted their mutual flux and k = 0.5 gave l/3 instead of l. The second half is now oriented from the tap to its end, and an AC run gives l for k = 0 and k = 0.5 alike.

Behavioural loop
----------------

- **First model parameter ignored.** An OSDI model card written as ``vco(f0=...)`` silently dropped f0, and the loop locked at the wrong vctrl. ngspice drops the first parameter when no space stands before the parenthesis, so the cards are written ``vco (f0 = ...)``.
- **Oscillator never started.** The quadrature model sat at zero, a valid operating point, because .ic cannot reach an OSDI device's internal nodes. The model now pins its states to a known phase while ``$abstime`` is zero.
- **Oscillator ran slow.** At a 0.5 ps step the trapezoidal rule turned the quadrature pair slightly less than ωh a step, about 2.8 MHz slow, which moved lock by 5.6 mV. The runner raises f0 and KVCO by (ωh)²/12.
- **No correction seen from a start 10 MHz off.** Over the first three cycles the frequency slip cancelled the proportional correction, and correction_right read 0. The start now lies within the 0.5% window that the transistor loop uses.

Transistor loop
---------------

- **Whole loop far over its CPU budget.** A first run of the whole core took 85 s of CPU for 5 ns at 50 steps a VCO cycle, so 0.3 µs would take about 90 minutes a corner, three times the limit of a run. The loop bench makes the split run in CI, and ``make loop-full`` runs the whole transistor loop at tt.
