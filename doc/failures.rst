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
- **A falling reference on the tuning varactors moved KVCO off the window.** The first compensation put both tuning groups on a reference that fell 1.07 mV/K (1.19 V at 25 °C, from the bias block's falling current into an rppd). The C-V curve moved with the reference, while the tank's drift comes mostly from elsewhere, so KVCO over 0.43 to 0.77 V spread ±22% at slow (band 4) and ±27% at fast (band 12) against ±13% at tt (scratch runs, schematic). With a flat 1.19 V on both groups the spread was ±9.8%, ±7.5% and ±9.9%. The tuning groups now sit on a reference from the bandgap's current, and a third varactor group, whose gate follows the falling reference, cancels the drift.
- **VCO swing collapsed at slow and −40 °C.** With the tail on the beta multiplier, the slow process at −40 °C ran about 2.5 mA of tail and 0.16 to 0.19 V of swing, and the band chosen there landed at 0.04 V and 1.29 V at the other temperature end (``signoff sim signoff/vielock.toml vco --corner slow``, schematic). The VCO and buffer tails now come from the bandgap's current.
- **Flat tail doubled the drift.** With the flat tail, band 8 at 0.6 V fell 160 MHz from −40 to 125 °C at tt instead of 86 MHz, because the rising tail had been raising the swing and, with it, the frequency. Part of the drift came from the tuning varactors' own threshold, so vtune now rises and falls with a diode of the varactors' device (the remaining drift with a fixed vcomp was −80 MHz at tt and −89 MHz at slow), and the compensation current became Vbe over R1A (about −1900 ppm/K).
- **Compensation strength moved with process.** With vcomp from the falling current into an rppd alone, band 8 at tt moved −9 MHz and band 4 at slow +137 MHz from −40 to 125 °C, because the compensation group's bias sat at a different place on its C-V curve at each process. A threshold diode now sits under the rppd, and the group was scaled to cancel the remaining drift.
- **Bank switch gate 1.30 V from its channel at fast.** An on switch sat at 0 V and its nodes swung about 50 mV below ground under a gate at vdd. A 50 kΩ resistor from vdd to each bias node lifts an on switch to about 0.2 V.
- **Varactor channel 1.40 V from the substrate at fast.** At band 0 and 0.9 V the tank swung 0.57 V and the varactor channels about 0.5 V around vctrl. The compensation group's load and 9% less tail for bands 0 to 7 brought it to 1.24 V.
- **Band steps up to 1.3 times their neighbours.** Steps where bits 1, 2 and 3 turn on were 14%, 30% and 20% larger than the trend of the bit 0 steps, because the switches' capacitance does not scale with the bank capacitors. Bits 1 to 3 were trimmed by area and the steps now follow the f³ trend from 170 to 117 MHz. Equal capacitance steps cannot stay within 1.3 times each other over a 14 to 16.2 GHz bank, so the row compares the bands that serve the output range at the corner.
- **Self-heating from the kick.** The operating point with the base kick puts the whole tail through one HBT (16 K against 0 K of rise), and the frequency of a 1 ns window then drifted about 2 MHz over 10 ns. Both thermal nodes now start at the settled rise, which each run estimates from its own slope, and a point whose rise would still move by more than 1 K (about 1 MHz) is run again.
- **Varactor channel 1.42 V from the substrate at fast, after the flat tail.** The bandgap's current into the VCO tail follows 1/R of the rppd, so the tail is 5.9 mA at fast against 4.3 mA at slow, and the tank swings up to 0.61 V at band 0 and 0.9 V. The channels of groups 1 and 2 then reach 1.42 V (``signoff sim signoff/vielock.toml vco --corner fast``, schematic), at 31 of 54 points above 1.32 V, all at vctrl 0.9 V or at band 0 and 0.3 V. A smaller tail at fast leaves slow short of swing, since the same current sets both. In scratch runs on the frozen netlist, a 40 µm output device in place of 56 µm (4.2 mA at fast) brought the channels to 1.27 V at fast, but slow then swung 0.15 V at band 15 and 0.3 V, and the clock tree saw 0.26 V against 0.30 V. Coupling capacitors 20% smaller on groups 1 and 2 moved the stress from 1.419 to 1.414 V only, because a depleted varactor passes nearly the whole swing whatever its coupling. The fix needs the tail to hold the swing rather than the current (an amplitude loop on the tail), or a smaller share of the tank swing on the varactor channels, which lowers KVCO and the overlap. The row stays pending with this figure.
- **KVCO spread over the lock window.** The row asks for ±12% over 0.43 to 0.77 V on the band nearest 15 GHz. Attempts, each with five points on that band (schematic):

  1. Both tuning groups on the falling reference: ±13.3% at tt (band 8), ±22% at slow (band 4) and ±27% at fast (band 12), from scratch runs.
  2. Both tuning groups on an ideal flat 1.19 V, before the compensation group was added: ±9.9%, ±9.8% and ±7.5% (scratch runs).
  3. A flat reference from the bias block and the first compensation group (``signoff sim signoff/vielock.toml vco --corner fast``): ±23.3% at fast, with 457, 715, 735 and 643 MHz/V from the lowest segment up. With an ideal 1.19 V on the tuning groups in the same deck the spread was ±14.2% (558, 743, 714 and 604 MHz/V), so about half of it comes from vtune standing 30 mV high at fast, and the rest from a sharper C-V step at ff and −40 °C, which moves the slope peak towards the low end of the window.
  4. Group 1 alone on 1.27 V, group 2 on vtune: ±12.1% at tt (565, 720, 696 and 602 MHz/V), no better than 3 at tt (±11.4%).
  5. The frozen circuit, with vtune following the varactors' threshold through a diode and the tail from the bandgap (``signoff sim signoff/vielock.toml vco`` at each corner): ±11.1% at tt (band 8, 486 to 608 MHz/V), ±9.0% at fast (band 12, 454 to 544 MHz/V) and ±15.7% at slow (band 4, 537 to 738 MHz/V).

  The slope peak of one reference is narrower than the window with the corners' shifts added, and the gate to substrate limit of 1.32 V keeps a second group from sitting high enough to widen it. The row stays pending at slow.

- **VCO bands low with the redesigned ILFD as load.** The ILFD's 48 µm injectors behind 200 fF load the VCO tank more than the first cut, so the band that puts 15 GHz near 0.6 V moved from 8 to 5 at tt and from 4 to 1 at slow, and the highest band at slow reached about 15.1 GHz at 0.77 V. The fixed tank capacitor went from 96 fF to 80 fF. The vco bench (schematic, merged circuits) then read 14.00 to 16.42 GHz at tt, 13.40 to 15.84 GHz at slow and 14.60 to 16.96 GHz at fast, with 15 GHz in bands 8, 4 and 13. The drift rows that the earlier design met now miss at tt and slow (0.908 and 1.094 V with the band of −40 °C run at 125 °C, 0.157 V the other way at slow), so the compensation group needs retuning for the new load. They stand in the pending list.
- **ILFD beat in the frequency window.** At the corner's fixed codes the ILFD does not lock every band. At slow, band 3, 0.6 V and 125 °C it free-runs near 16.2 GHz/3 for the whole of a 6 ns run (scratch run, schematic), and its beat moves the VCO from window to window: 15.188, 15.247, 15.208, 15.240 and 15.210 GHz over successive 0.6 ns windows. The bench read each point from one 0.6 ns window, so the steps, the drift and the KVCO of the last CI run carried up to ±30 MHz of this beat. A 1.2 ns window (runs to 2 ns) leaves about ±5 MHz, and the lock window's points now run to 4 ns. In two runs a corner on a shared machine the vco bench then took 594 and 805 s of CPU at slow, 744 and 948 s at tt, and 737 and 795 s at fast.
- **Band step ratio 1.50 at slow (no trim needed).** With the longer windows the steps follow the trend and the bit 2 step matches the bit 0 steps beside it (159.9 and 176.0 MHz against 162.9 and 178.2 MHz at 0.3 and 0.9 V). The row reads 1.269 at slow (140.4 to 178.2 MHz), 1.115 at tt and 1.184 at fast (``signoff sim signoff/vielock.toml vco --corner X -j 1``, schematic, after the compensation change below), so the band capacitors were left as they were. Where the ILFD stays locked, at fast and −40 °C, the bit 3 step (127.2 and 144.6 MHz) lies between its neighbours (133.0 and 140.6, 125.7 and 132.0 MHz). Where it free-runs the steps still scatter by about ±8 MHz over 1.2 ns, which is what the ratio reads at the crossings.
- **Drift rows at slow, compensation too weak for the new load.** In scratch runs with 1.2 ns windows, band 4 at slow, band 8 at tt and band 12 at fast fell 74, 46 and 14 MHz at 0.6 V from −40 to 125 °C. With the compensation group doubled (38 µm behind 472 fF) the drifts became −36, −15 and −19 MHz, so the group had been cancelling about 110, 61 and 33 MHz. Changing vcomp's slope did not help. RTC at 62 µm gave 95, 55 and 17 MHz, at 42 µm 80, 56 and 24 MHz, because vcomp then moves the group away from the steep part of its C-V curve. vmid 80 mV higher gave 67, 47 and 16 MHz. The group is now 30 µm behind 373 fF, 1.58 times its former size, and the fixed capacitor went from 80 to 72 fF to keep the bands in place. The scratch drifts became 26, 8 and −20 MHz. The vco bench (schematic) reads 0.489 to 0.785 V and 0.461 to 0.673 V at slow for the two drift cases, 0.477 to 0.760 V and 0.468 to 0.738 V at tt, and 0.435 to 0.726 V and 0.495 to 0.778 V at fast. 15 GHz now falls in bands 8, 5 and 12.
- **Varactor channel stress at fast met as a side effect.** The larger compensation group adds loss to the tank, so its swing at fast, band 0, 0.9 V and −40 °C fell from 0.533 to 0.474 V (scratch runs), and vco_lv_stress reads 1.306 V at fast, 1.268 V at slow and 1.248 V at tt (vco bench, schematic). The same loss lowers the swing at tt, band 8 and 0.6 V from 0.388 to 0.361 V. The smallest tree swing at slow is 0.326 V.
- **KVCO spread on the merged circuits (attempt 6).** With the circuit above, the vco bench (schematic) reads 20.96% at slow (band 5, 546 to 835 MHz/V), 13.76% at tt (band 8, 558 to 737 MHz/V) and 7.60% at fast (band 12). The figure depends on the window, because the ILFD at the fixed codes pulls the VCO. At tt the ILFD slips at the low end of band 8, and the points at 0.43 and 0.515 V keep falling (14.905 to 14.884 GHz at 0.43 V over 10 ns), so the spread reads 11.6% from 0.8 to 2 ns, 13.3% to 4 ns and 15.9% to 10 ns. With the former circuit the same points read 10.5%, 10.1% and 9.9%. The tank's lower swing narrows the ILFD's locking range, and we take this as the cause of the slips at tt. At slow the ILFD free-runs beside band 5, and the spread reads 12.6% over 1.2 ns and 15.6% over 5.2 ns, against 17.0% and 15.3% for band 4 with the former circuit, so the S-shaped curve at slow is unchanged at about ±15%. The bench now also prints the spread from the first 1.2 ns of the same runs (kvco_spread_early_pct), 11.57% at tt and 12.57% at slow, so that the drift of the figure shows in every run. The row stays pending at tt and slow.
- **Band step ratio 1.331 at tt with the drawn ILFD as load.** The vco bench at tt (``signoff sim signoff/vielock.toml vco --corner tt -j 1`` on e42e1b3, schematic VCO with the extracted ILFD as load) puts 15 GHz in band 6, and the serving bands are 3 to 9. The largest step is 3 to 4 at 0.9 V (166.6 MHz), where bit 2 turns on and bits 0 and 1 turn off. The smallest is 7 to 8 at 0.3 V (125.2 MHz), where bit 3 turns on. We found three causes.

  1. Equal capacitance steps scale with f³. The centres of the serving steps run from 14.43 GHz (9 to 10 at 0.3 V) to 15.57 GHz (3 to 4 at 0.9 V), so a perfect bank would already give a ratio of 1.26. About 7% of it is the varactor share, because every band runs about 2% higher at 0.9 V than at 0.3 V. The serving bands always span 14.5 to 15.5 GHz plus one step and the tuning range, so a floor of 1.21 to 1.27 remains at every corner, depending on where the bands fall.
  2. The bank weights are close to binary. A least-squares fit of 1/f² against the four bits gives 1 : 2.06 : 4.06 : 8.14 at 0.3 V and 1 : 2.01 : 4.09 : 8.19 at 0.9 V, so the trim for the switches' off capacitance still holds within 2.5%.
  3. Two loads change between neighbouring bands. M5 adds M4's 0.47 mA to the tail for bands 8 to 15, so the swing rises 33 mV at band 8, and a larger swing raises the frequency, more at 0.3 V than at 0.9 V. The bit 3 step reads 125.2 and 144.1 MHz at the two ends, against 133.1 and 137.8 MHz (6 to 7) and 128.9 and 135.0 MHz (8 to 9) beside it. The ILFD at the corner's codes is locked at band 3 and 0.9 V (15.65 GHz), still pulling in at band 4 and 0.9 V (15.48 GHz) and slipping at bands 7 and 8 at 0.3 V (14.75 and 14.63 GHz), from reruns of the bench's decks with the ILFD output probed over 1.2 ns. At 0.9 V the fit's residuals run from −1.6 to −4.5 MHz at bands 0 to 4 up to +15 and +20 MHz at bands 9 and 8, which is the shape of a load that depends on frequency. The bit 2 step at 0.9 V reads 166.6 MHz at tt against 152.6 and 137.1 MHz beside it, but follows its neighbours at slow (157.8 against 163.6 and 143.7 MHz) or fast (147.5 against 150.5 and 141.1 MHz) in the sign-off run of e42e1b3, so it comes from the ILFD's lock edge at tt and not from the bit 2 capacitor.

  At fast the serving bands are 7 to 13. There the bit 3 step at 0.9 V is the largest (142.0 MHz) and the smallest steps are near 14.4 GHz at 0.3 V (107.9 MHz), with the bit 2 step (11 to 12) a few MHz above them. A trim of the bank therefore pulls the two corners apart. A smaller bit 2 step helps tt and lowers the smallest step at fast, and a smaller bit 3 step helps fast and lowers the smallest step at tt.
- **Band step ratio, attempts at tt and fast.** Attempts 1 and 2 ran a copy of the vco bench that stops after the 32 end points, on the tt run's netlist with the bank edited (scratch runs, schematic VCO with the extracted ILFD as load). Attempt 3 ran the vco bench itself.

  1. Bit 2 capacitors from 5.42 to 5.37 µm (1.8% less area). The bit 2 steps fell by 10 to 12 MHz and the bit 3 step rose by 11 to 12 MHz. The ratio read 1.209 at tt (128.8 to 155.7 MHz, the largest now the bit 3 step at 0.9 V) and 1.484 at fast (103.6 to 153.7 MHz, the bit 2 step 11 to 12 at 0.3 V against the bit 3 step at 0.9 V).
  2. Bit 2 at 5.39 µm, bit 3 at 7.67 µm and M4 at 20 µm instead of 30 µm, so that the tail steps by 0.31 mA at band 8. The swing step at band 8 fell from 33 to 20 mV at tt, but the bit 3 step rose at both ends (by 8.8 and 5.8 MHz at tt, 7.8 and 5.4 MHz at fast), so its spread between the ends shrank by 3 MHz only. The ratio read 1.265 at tt (126.1 to 159.5 MHz) and 1.370 at fast (107.6 to 147.4 MHz, the bit 2 step 11 to 12 at 0.3 V against the bit 3 step at 0.9 V).
  3. From the shifts of attempt 2 at both corners, bit 3 went on to 7.64 µm (1.3% less area than before the attempts), with bit 2 at 5.39 µm and M4 at 20 µm. A bit 3 step about 0.07 steps smaller balances the two corners, because the smallest step at tt and the largest at fast are both bit 3 steps. The vco bench (schematic VCO with the extracted ILFD as load) read 1.280 at tt (124.6 to 159.5 MHz, ``signoff sim signoff/vielock.toml vco --corner tt -j 1``), 1.189 at slow (141.0 to 167.6 MHz, the same command) and 1.283 at fast (107.4 to 137.8 MHz). At fast the command stopped at its 25-minute limit on a loaded machine after the end points, so the bench script was run again by hand with the environment that signoff gives it, and it read 1.283 again (1230 s of CPU). 15 GHz stays in bands 6, 3 and 10. Every other VCO row stays on the same side of its limit. At tt KVCO spread went from 13.43 to 13.41%, the drift rows moved by less than 0.008 V and the tank swing fell from 0.337 to 0.327 V with the smaller tail step. At slow and fast KVCO spread reads 19.95% and 8.64% and the varactor stress 1.268 and 1.342 V, against 19.9%, 8.5%, 1.268 V and 1.342 V in the CI run of 940d574. The margin to 1.3 is about 1.5% at tt and fast, against a scatter of a few MHz from the ILFD's beat, so a later change of the ILFD load or codes can break the row again.
- **Tail filter switch open in standby (first cut).** The first filter put an nMOS switch from the diode in series with 1.5 MΩ of rhigh into 8 pF, opened by bias_en in standby. M2's thin-oxide gate leaks about 3.2 nA at tt (operating point with ibf forced), so the open filter fell 2.8 mV in 10 µs and 24.5 mV in 100 µs (hand run at tt, schematic), and the same current dropped 4.6 mV across the resistor while running, a step that ibf would have settled through during the band search after the charge bypass opened. RF is now 250 kΩ straight from the diode into 20 pF, with no series switch. The filter stays on the diode, which the bias block keeps biased, and settles 0.87 mV below it in standby.
- **Enable buffer too weak (first cut).** With 48 and 24 µm in its last stage, M3's gate crossed mid-rail 362 ps after en at the wake and 785 ps after it at standby entry (hand run at tt, schematic). Doubling both stages gave 237 and 461 ps.
- **VCO not within 0.1% 20 ns after a wake (open).** In a hand run at tt on e75e9e8 (band 5, vctrl 0.58 V, 20 ns of standby, schematic VCO, buffer and ILFD) the VCO reads −0.19%, −0.06% and −0.03% at 20, 40 and 80 ns after the wake with the ILFD held on, and −1.22%, −0.84% and −0.16% with the ILFD taken to standby too. With the base divider and bank offsets kept on (switches shorted) the run with the ILFD held on reads −0.16% and −0.09% at 20 and 30 ns, against −0.22% and −0.15% with them switched, so the divider's return costs about 0.06% there. ibf and the varactor references stay within 0.5 mV, so the rest is not in the tail or the references, and the larger part with the ILFD in standby belongs to the ILFD's restart.

- **KVCO over the lock window with one C-V step (fixed).** Both varactor groups sat on vtune with the same threshold, so the slope peaked once and the spread read 21.3% at slow. The gate-to-bulk limit keeps the gates at or below vtune, but a longer channel has a lower threshold (at Vsb 0.6 V the gate for 0.1 µA a square is 1.122 V at 0.13 µm and 0.936 V at 0.5 µm). Group 1 is now 4.5/0.5 µm behind 5 µm coupling capacitors, so its step sits above the window's middle, and group 2 is 50 µm behind 10.8 µm capacitors on vtune2, which RTS holds 0.18 V below vtune (RT shortened by as much, CL3 decoupling vtune2). C4 went to 6.75 µm and the tail to 324 µm (commit d47f8b5). With the ILFD running at its codes the vco bench read 7.11%, 11.75% and 11.22% at tt, slow and fast, and the stress at vctrl 0.9 V 1.267, 1.258 and 1.296 V. The fast curve rises over the window and the slow curve falls, so the margin is thin at both.
- **Varactor stress and KVCO pull against each other.** Halving the coupling capacitors' area and doubling the varactors (scratch runs of the vco bench's circuit) brought the stress at fast from 1.353 to 1.223 V, but the ILFD-off KVCO spread went from 11.7 to 18.4% at tt, 8.2 to 17.1% at fast and 18.9 to 22.5% at slow, because a smaller share of the swing sharpens the C-V step.
- **Varactor stress at the pump's rail (open).** The channels sit at vctrl, so at 1.26 V only 60 mV of swing fits below 1.32 V. With vctrl swept to the corner's vdd the channels reach 1.717 V at fast, 1.597 V at tt and 1.47 V at slow in band 0 (scratch runs on d47f8b5). A swing share near 0.11 would need roughly 80 times wider varactors. The rail case needs vctrl clamped near 0.92 V, the top of the pump's compliance, or a buffered varactor feed, neither of which was tried.
- **ILFD gate drive short at slow (open).** The injector gates see 0.69, 0.66 and 0.64 of the tank tone at slow, tt and fast, so 0.3 V zero-peak needs about 0.44 V of tank tone at slow. Four attempts, in scratch runs with the extracted 48 µm ILFD as load unless stated:

  1. Tail 1.5 times (M2 450 µm). Slow reached 0.323 V at the gates (band 3, 0.6 V), but the peak Vce at fast read 1.710 V (band 0, 0.9 V). Bases raised by a shorter R3 brought it to 1.64 and 1.52 V only by forward-biasing base to collector by up to 0.80 V.
  2. Part of the tail steered between the core's emitter and vdd25 by the filtered emitter against a replica HBT. The emitter's mean rose only about 0.35 V per volt of swing, and fast still swung 0.72 to 0.79 V.
  3. Tail steered by a peak detector of HBT followers on the tank against a replica follower. The detector moved 0.165 V between fast band 0 (0.71 V swing) and slow band 6 (0.44 V), while the pair steers fully over about 0.2 V, so about three times more gain with settling under 1 ns would be needed.
  4. Tail 8% larger (M2 324 µm, M4 22 µm), the most that the peak Vce at fast allows (1.562 V, vco bench on d47f8b5). The gates get 0.216, 0.250 and 0.313 V at 15 GHz at slow, tt and fast, against 0.201, 0.234 and 0.290 V before. This is kept.

  The tail runs 4.06 mA at slow and 5.85 mA at fast from the bias block's current, and the swing per milliampere is the same at both (0.079 V/mA). The sum of peak Vce and base-to-collector voltage is Vbe plus twice the swing, so no base bias helps. A tail near 6.4 mA at every corner would just meet both limits, which needs an amplitude loop that settles within a bench point or a trimmed tail current.
- **Band step ratio at fast met by band placement.** On d47f8b5 the vco bench reads 1.209 at fast because the middle of band 7 moved to 15.521 GHz, just outside the serving bands. The bit 3 step (7 to 8) still reads 136.9 and 154.3 MHz at 0.3 and 0.9 V, and at slow_fast_passives it lies inside the serving bands and the ratio reads 1.450.
- **Tail code 0 does not stop the ILFD.** M4's base tail stays on at code 0, the fast corner's calibrated code, so the ILFD still oscillates beside the VCO. The vco bench now takes its KVCO points with the ILFD's en low and tail code 0, where its tank, bank and injectors still load the VCO and lower it by 172, 129 and 168 MHz at 0.6 V (tt, slow, fast, vco bench on 29d93ad). A locked ILFD was not used, because at tt's codes it free-runs near 15.7/3 GHz at 0.43 V in band 7 (hand run of the tt deck to 6 ns), so it cannot be held in lock over the window.
- **Fewer bands in CI.** The vco bench walks out from the corner's preset band to one band beyond 14.5 and 15.5 GHz and adds bands 0 and 15, which cut the points from 62, 53 and 57 to 55, 42 and 50, all 2 ns runs. The whole bank's smallest overlap (151.7 MHz at tt, 130.8 MHz at slow on 29d93ad) lies outside those bands, so ``make vco-full`` gives the whole bank's overlap and step ratio.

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
- **Locking range a quarter of the row's need (landed design).** With a 4 nH coil, 12 µm floating-source injectors biased from a fixed fraction of vdd25 and a tail array on its own gate line, the three injection currents summed to about 118 µA against 1.5 mA of oscillation current, about 3% of range. The redesign raises ωL (6 nH), widens M1 to 48 µm and M2 to 40 µm, holds M1's conductance against an rppd with a replica loop, feeds the tail from vbg over an rppd and drives every tail unit that is on from M4's gate. Before the first attempt the relation of the dual-injection paper (Section III, equation 42), written as range ≈ ΣIinj·ωL/A, was worked from the landed currents scaled by device width: about 145, 83 and 50 µA at 188 Ω and 0.5 V differential, or about 10%.
- **Attempt 1: range met at tt, trim short.** M1 held at 175 Ω, M4 at 48 units of the 50 µA reference and six 0.2 mA tail units. Hand runs at tt (schematic, bank 7, tail code 4, 16 ns runs) locked 14.34 to 15.70 GHz, about 9%, but the tank swung only 0.20 V zero-peak per side at code 4, short of the 0.25 V trip, and 0.14 V at slow.
- **Attempt 2: range met at every corner, fast near the power limit.** M1 held at 250 Ω and 0.4 mA units. Hand runs at code 4 (schematic) locked 13.88 to 16.15 GHz at tt (bank 7), 14.44 to 15.52 GHz at slow (bank 6, 7.2%), and at fast (bank 9) beyond both ends of the ±10% bracket, 14.35 and 15.86 GHz. The swing at code 4 was 0.31, 0.31 and 0.27 V at tt, slow and fast, but code 0 did not sustain oscillation at tt, and fast drew 5.75 mW at code 4.
- **Attempt 3: larger base, smaller units.** M4 at 56 units (2.8 mA) so that code 0 oscillates at every corner (0.20, 0.19 and 0.17 V zero-peak at tt, slow and fast, bank 7, schematic). With 0.3 mA units the fast corner trimmed to code 5. With 0.35 mA units the ilfd bench (schematic) gave 13.69 to 16.13 GHz at tt (trim 3, bank 8, 4.77 mW), 14.48 to 15.58 GHz at slow (7.3%, trim 3, bank 6, 3.89 mW, both drift cases held with 0.20 and 0.34 V) and beyond 13.78 and 16.31 GHz at fast (trim 4), but at fast the calibration at 125 °C never set peak_hi up to code 6, and the power at −40 °C was 6.11 mW. M2's gate sat at a fixed 0.83 of vdd, about 0.39 V above the tank at fast against 0.24 V at slow, so M2 loaded the fast tank most.
- **Attempt 4: M2's bias follows the threshold.** vb2 is now one weak-inversion Vgs (about 1.5 µA in a 4 µm nMOS diode) above the replica's tank-level node. In free runs at code 4 the fast tank at 125 °C swung 0.29 V, against 0.12 V with a first sizing (10 µA in a 1 µm diode, vb2 at 1.08 V), and the slow tank at code 3 swung 0.25 V. The ilfd bench then trimmed to code 5 at slow and at fast, because M2 now conducted more at slow (vb2 0.38 V above the tank against 0.24 V before).
- **Attempt 5: M2's bias a tenth of the density.** The vb2 diode is 40 µm wide at the same 1.5 µA, which lowers vb2 by about 0.1 V at 125 °C and 0.07 V at −40 °C. Free runs at code 4 (schematic) swung 0.31 V at slow, 0.29 V at fast, 0.29 V at ss −40 °C and 0.35 V at ff 125 °C. The ilfd bench (schematic) then gave 14.29 to 15.73 GHz at slow (9.5%, trim 4, bank 6) and beyond 13.72 and 16.24 GHz at fast (trim 4, bank 9) with both drift cases held, but 6.03 mW at fast. M4 went from 56 to 52 units, about 0.28 mW less at fast, and the design was frozen there.
- **Injection phase 47 to 71° with the redesigned ILFD.** The inject bench at 15.1 GHz with the calibrated codes (schematic) gave 70.98° at tt, 47.48° at slow and 70.48° at fast. M1 now leads the output by 25 to 30° and carries most of the injection (248, 124 and 396 µA), while M2 lags by 17 to 45° and M4 by 1.5 to 16°. Moving C2 and C4 together, in hand runs at tt, did not close the gap: 48 and 48 fF gave 72.8°, 24 and 64 fF gave 61.0°, 192 and 192 fF gave 68.4°, and 384 and 96 fF gave 83.2°, each against 96 and 96 fF in the frozen design. The M2 and M4 paths lag further as C2 shrinks, so the common node behaves as a current-driven capacitance rather than a stiff source, and a fix needs a lead that does not depend on its impedance. The locking range holds at every corner despite the spread, and injection_phase stays pending.
- **Trim stopped at code 0 at ss, −40 °C.** At the slow process and −40 °C, in the crossings run and in the slow corner's cold calibration, peak_hi was set at code 0 while a free run at code 0 settles near 0.16 V zero-peak a side and the locked tank swings 0.22 V, and the swing left at 125 °C after this trim was 0.17 V. The detector's mend (Crossings note) moved the slow corner's cold calibration off code 0. With M4 at 66 units it stopped at code 0 once more, because the bench read peak_hi before the latch had settled (see the note on the trim decision below). With the later sample, the crossing run (``make crossings-ilfd``, schematic) trims to code 2 at −40 °C and leaves 0.296 V at 125 °C.
- **VCO bench slower and its bands lower with the redesigned ILFD as load (open).** The wider M1 behind 200 fF loads the VCO tank more, so the band that puts 15 GHz near vctrl 0.6 V moved from 8 to 5 at tt and from 4 to 1 at slow, and at tt the band chosen at −40 °C locks at 1.001 V at 125 °C. The larger cell also made the vco bench at tt take 15.9 minutes (884 s of CPU), past its 15-minute limit. The rows stand in the pending list with the figures of a run with a longer limit.
- **Trim code 5 at tt and 6 at slow after the peak detector's mend.** Once the detector's followers were AC-coupled, peak_hi no longer set about two codes early, and the ilfd bench trimmed past the row's code 4. Free runs of the bench's calibration deck at bank 8, stepped as its trim steps them (clk_ref8 then 0.5 ns ahead of each step, M4 at 52 units, schematic), gave these swings, zero-peak a side:

  ==================  =====  =====  =====  =====  =====  ==================
  Case                66     73     80     87     94     peak_hi first set
  ==================  =====  =====  =====  =====  =====  ==================
  tt, 25 °C           0.226  0.253  0.278  0.301  0.322  87 units
  slow, 125 °C        0.216  0.246  0.274  0.300  0.324  94 units
  slow, −40 °C        0.223  0.250  0.274  0.296  0.316  87 units
  fast, −40 °C        0.219  0.246  0.270  0.292  0.312  80 units
  fast, 125 °C        0.255  0.287  0.317  0.347  0.374  80 units
  ==================  =====  =====  =====  =====  =====  ==================

  The columns are the tail in units of the 50 µA reference. Inside the tank and at this pace, peak_hi first set above 0.27 V in every case but fast at −40 °C (0.25 to 0.27 V), while the peakdet bench reads 252.7, 269.9 and 241.8 mV at tt, slow and fast. The slow corner at 125 °C needs more than 87 and at most 94 units, with about 3.4 mV of swing a unit near the trip. The tail also settles slowly after each step. Holding code 4 at tt, the ILFD's supply current rose from 3.83 mA 4 ns after the step to 3.93 mA after about 12 ns, and peak_hi set once the swing had crept to 0.283 V. The bench holds a code 4 ns where the logic holds 0.3 µs, so its trim errs high.
- **Attempt 1 on the trim code: M4 at 66 units.** For code 4 to carry the 94 units that slow needs at 125 °C, M4 went from 52 to 66 units (82.5/0.13 µm) and the 0.35 mA units stayed. Each corner then reaches the trip with the same total tail as before or less, so the lock, headroom, drift and power rows were expected to hold. With the bench's sampling mended (next note), the ilfd bench (``signoff sim signoff/vielock.toml ilfd --corner CORNER``, schematic) trimmed to code 2 at tt, 3 at slow (2 at −40 °C) and 2 at fast (1 at 125 °C), with every ILFD row met at its corners. At tt the trim now stops at 80 units, where code 4 with the old base had not tripped, because fewer units switch on the way and the tail lags less. The figures are in the ILFD note (Results).
- **Trim decided before the detector's latch had settled.** In the first run of attempt 1 the slow corner's calibration at −40 °C stopped at code 0, with a free-running swing near 0.22 V. peak_hi had come up high from the start-up before the first clock, and at ss the latch took about 0.5 ns to fall after clk_ref8 rose, so the sample 0.4 ns after the edge still read it high. At slow and 125 °C the trip at code 3 was read at 0.75 V, only 0.06 V above the bench's threshold. clk_ref8 now rises 1.5 ns before each step, and the cold calibration at slow trims to code 2, which raised the swing left at 125 °C from 0.242 to 0.297 V.
- **Second transient of a session started latched.** In one ngspice session a second tran after an alter began with outp at −0.9 V and the tank stuck in one latched state, so the centring counted the CML divider's own oscillation (the same fb periods for three bank codes). The ilfd bench reloads the circuit (reset) and replays its settings before every lock run.
- **Centring counts read high while the dividers settled.** Counted from a fresh start in each 14 ns run, fb ran 0.36% fast at slow and 0.17% fast at fast across the window, about half a bank step, although the ILFD itself had settled within 3 ns. The CML dividers take their clock through 216 fF and 20 kΩ (4.3 ns), so the chain's delay was still moving. Trim and centring now run as one transient that stops at each decision and resumes with the new code, as the logic steps the codes with everything running. Counting starts after 24 ns, and a window whose two halves differ by more than 0.15% is followed by the next, up to three.
- **Trim tripped on the start-up kick.** The peak detector's hold node droops 5 mV a half period, so it kept the peak of the 1 mA start-up kick and set peak_hi at code 1. The trim run starts from a 0.5 mA kick, below the trip.
- **Wrong peak-detector decisions.** The latch's kickback hit the high-impedance node behind the offset resistor. A 200 fF capacitor on that node fixed it.
- **Trip point low.** The follower passes about 0.8 of the amplitude and the latch has an offset of its own. The offset resistor went from 25 kΩ to 16.6 kΩ.
- **Standby cut the ILFD's bias loops.** en drove M9, which parked vbp at vdd, and M7, which cut both amplifier tails, so vb1 fell to 0.32 V and vb2 to 0.08 V in standby. After the release the injectors were dead for over 100 ns and the ILFD ran free (3.20 VCO periods a period in the transistor wake), and in standby o1 floated high, so Mo2 drew about 50 µA through Rl2. Standby now parks only M4's gate line, and the loops stay on (ILFD, Standby).
- **Attempt 1: gate line switched, no charge return.** M7 became a series switch from vbp to M4's gate line vb4, and M9 parked vb4 alone. The loops held vb1 and vb2 within 0.04% through standby, but at the release vb4, g4 and the unit that was on gave their charge to vbp, which rose by 96 mV (22%), and the swing settled within 5% and the output divided by three only 42 ns after the release (a scratch run of the same deck as benches/ilfd_wake.py at tt, on the schematic before Cw was added). Cw, driven from the inverted enable, returns that charge.
- **Attempt 2: Cw at 165 fF, M4's lag 8° larger.** The block alone (benches/ilfd_wake.py at tt on the extracted cell of commit ff9958d) divided by three 6.5 ns after the release and its swing settled in 18.6 ns, with vbp still lifted by 11.6%. The inject bench at tt (extracted) read a spread of 89.57° against 87.30°, because M4 lagged by 31.1° against 22.7°: M7's resistance, about 265 Ω, sat in series with Rg4 where vbp's 2 pF had been. Cv4 (250 fF) now decouples vb4 to vdd, and Cw went to 410 fF to return Cv4's charge as well.
- **Standby share about twice the plan's (open).** The cell draws 128.7 µA from vdd and 15.7 µA from vdd25 in standby at tt, 0.194 mW against the plan's 0.1 mW, and every part of it holds a bias that the wake needs (ILFD, Standby). The plan's figure would need the reference, the replica copies and the amplifier tails scaled down together, which moves the tail's mirror ratio and the replica's match, so it was not tried.
- **Peak detector's trip moved by its standby switch.** The first switch that cuts the bias block's 50 µA in standby sat in M1's source, sized as M3 so that the copy would match. It removed the drop that M3 alone put under M2, and the copy rose, so the trip read 278.5 mV at tt (at most 275) and 287.1 mV at 125 °C and 1.14 V (peakdet bench, tt, schematic). The switch now sits between ib and the diode, and the trip reads 252.7 mV at tt.

- **Peak detector starved at ss and −40 °C by its standby switch.** The switch that cuts the bias block's 50 µA in standby (M31, 2/0.13 µm) sat in series with M1's diode, between ib and the diode's drain, so its gate had only vdd less the diode's voltage, which at ss, −40 °C and 1.14 V was too little for 50 µA (the node voltages were not saved). It starved the diode, the detector read high at every amplitude of the bisection, and the bench printed trip_error (``signoff sim signoff/vielock.toml peakdet --corner slow`` on commit afb5168, peakdet_trip_slow_cold). M31 now sits under M1's source, where it matches M3 under M2, so both halves of the mirror see the same drop. M2 then carries M1's current in full instead of about 0.78 of it, which raised the trip to 266 to 298 mV over the corners and temperatures of the bench, and R1 went from 33.28 to 28.95 µm, which gives 236 to 265 mV (tt 248 mV; ``signoff sim signoff/vielock.toml peakdet --corner slow,tt,fast -j 3``, schematic).

- **Injection phase read with the odd part of each current (open).** The inject bench now takes half the difference between the driven copy and a reference copy with the input inverted, which removes every term even in the input. On the drawn cell of b892662 it read 118.22° at tt (M1 +89.6°, M2 −24.0°, M4 −28.6°; ``signoff sim signoff/vielock.toml inject --corner tt -j 1`` on adc9d91), where the earlier reading against a reference with its inputs at DC read 87.61° in the same run. Short decks at tt traced the spread to the common node cm. The odd part of M1's current is its gate's input swing times the even 2f on cm against the tank's common level, while the odd 2f on cm drives M2 and M4, and both pass through cm's own impedance, 9.3 + j11.9 mS at 10.07 GHz (about 70 fF of M1's channel, 37 and 48 fF in the C2 and C4 paths and 20 fF of wiring). Its lag turns M1 forward and M2 and M4 back by about the same angle. With C2 and C4 driven from an ideal copy of cm the spread still read 96.1° with the 48 µm M1 and 74.5° with 24 µm (hand runs of the bench's deck, extracted cell, tt), so sizing alone does not reach 30°.
- **Attempt 1: M1 at 24 µm with about 0.47 V of overdrive.** M1a and M1b went to 24/0.45 µm, Mrep to 1 µm and M2 to 48 µm to keep the injection (commit ddaf040). The spread read 107.1°, 92.4° and 115.1° at tt, slow and fast (extracted cell, bank 7), while the lock range at slow shrank to 14.672 to 15.432 GHz and the largest bank step rose to 1.14% at tt and 1.23% at slow. Reverted.
- **Attempt 2: Rcm, 120 Ω from cm to ct.** A real load on cm turns M1 back at less cost in injection than smaller C2 and C4 or smaller Rg2 and Rg4 (−39° for −15% of the summed injection at slow, against −24° for −49% with C2 and C4 at 24 fF at tt). With the sizes of b892662 and Rcm (commit 6c2ea32) the spread read 84.8°, 74.0° and 93.8°, and every ILFD row held at slow and fast, but at tt the centring landed on code 7, where the step to code 8 read 1.12%.
- **Attempt 3: the bank's top bit at 40 fF.** At tt fb read 312.29 MHz at code 7 and 308.84 MHz at code 8, two steps of the lower bits. Cbp3 and Cbn3 went from 48 to 40 fF (commit 9623df9). Every ILFD row holds at every corner (codes 8/0, 5/2 and 9/0, largest steps 0.67, 0.68 and 0.58%), the cell alone locks from 14.447 to 15.586 GHz at slow, and the inject bench reads 84.63°, 75.36° and 92.31° (commit 93c5d78, extracted cell). This design is kept, and injection_phase stays open with these figures.

- **ILFD range with the VCO's own gate swing at slow (open).** With the source scaled for the gate swing that the VCO gives at each corner, the ilfd bench holds lock from 14.667 to 15.427 GHz at slow (0.203 V at the gates), against 14.414 to 15.595 GHz at 0.3 V, so both edges miss there, while tt (0.240 V, 14.158 to 15.846 GHz) and fast (0.299 V) hold (``make ilfd-vco-drive`` on commit af7f482, extracted cell with Rcm). On the cell before Rcm, with 0.18 V at slow, it read 14.690 to 15.451 GHz (commit 97f1d42). The VCO's swing at slow is too small (VCO and buffer, ILFD gate drive), and nothing was changed for it in the ILFD.
- **Trials on the common node (hand runs).** On the extracted cell of adc9d91 at tt and bank 5, with the inject bench's deck rerun by hand and its netlist edited, 50 Ω and 2 pF from cm to vss turned cm's angle at 2f from −53 to −34° and the spread from 118 to 75°, but cm's odd 2f fell from 69 to 34 mV and the summed injection from 313 to 157 µA. Rg2 and Rg4 at 100 Ω raised M2's lead from 16 to 40° but M4's, loaded by the tail units, by only 13°, for 108°. A 2 pF from cm to ct held cm at ct's even harmonic, cm's odd 2f fell to 9 mV and the spread read 109°. None was kept (ILFD, Common node trials).
- **Coil on cm (not adopted).** About 1 nH at Q 10 in series with 2 pF from cm to vss cancels cm's capacitance near 2f. With Rg2 and Rg4 at 100 Ω and 14 fF more on each tank node the spread read 7.3°, 10.0° and 8.7° at tt, slow and fast at the centred codes, with more injection than the drawn cell (hand runs on an edited extraction of adc9d91). It was not put in the design, because it adds a second inductor to the single-inductor ILFD, its tank drift over temperature read 1.39% and 1.92% at slow and fast, and its bank step at slow read 1.19%.
- **Trip followed the beta multiplier's current.** The trip offset was ib/5 across R1, and the bias block's ib_pd runs from 32.7 µA at slow_cold to 82.7 µA at fast_hot_low, so the detector tripped at 176 mV at one end and not below 350 mV at the other, while the bench's ideal 50 µA left it following rppd alone (216.0 and 291.8 mV at the passives crossings). M4 is now the output of a loop that holds vbg across R6, a 59 kΩ rppd of R1's width, and M6 and M9 copy it, so the offset is vbg times R1 over R6. The bias block's 50 µA only biases the loop's 5 µA amplifier tail, and the detector draws about 50 µA from vdd instead of 85 µA. M4, M6 and M9 went to 4/1 µm, because at 2/0.5 µm M6 carried 5% less than M4 at ss and −40 °C. A 2.5 kΩ rppd in series with C1 (1 pF) removed a 15% ring after a step at ff, and R1 went from 28.95 to 29.8 µm to centre the trip. The peakdet bench reads 248.8, 250.4 and 248.8 mV at tt, slow and fast, 239.5 mV at slow and −40 °C and 257.4 mV at fast, 125 °C and 1.14 V (``signoff sim signoff/vielock.toml peakdet --corner X -j 1`` on f47779b, schematic).
- **Bench from the bias block stopped at the clock edge.** The peakdet_bias deck stopped with "Timestep too small" at 12.8 ns, where clk falls. With the VCO's pMOS diodes from vdd25 as loads it failed at five corners, and with 10 kΩ feeds on the varactor references it still failed at fast_hot_low and fast_slow_passives, with Gear as well. reltol=1e-4 set inside the control block did not prevent it, but as a netlist line it did, and all seven corners run (commit 78e5905).

Dividers
--------

- **First stage did not toggle at 5 GHz with 0.15 V.** With 0.6 kΩ loads and 3 to 4 µm latches the loop gain was below one at 0.3 V of swing. Loads of 1.1 kΩ, an 8 µm hold pair and a 16 µm clock pair fixed it.
- **Bias switch too narrow.** The nMOS switch in series with ib ran short of gate drive and lifted ib to 1.6 V. It is 16 µm wide.
- **Clock bias too high.** A 12 kΩ replica resistor put the clock pair in triode. It is 4.2 kΩ.
- **Slow transient aborted at an enable edge.** The 50 Ω enable source drove only gate capacitance, a sub-picosecond node. The bench adds a 10 fF estimated route load.
- **Latches stuck at their balance point.** The decks set .ic on the latch outputs.
- **Short first feedback period after div_en.** With the CML stages and cml2cmos on ilfd_en, only the TSPC stage's clock gate waits for div_en, and that gate passes the rest of a div12 pulse that is already high. In hand runs of the chain from standby (tt, schematic, a 5 GHz source of 0.15 V for the ILFD, the bias block's own outputs, ilfd_en at 1 ns and div_en at 60 ns plus 0 to 0.7 ns in 0.1 ns steps), the CML stages ran from about 30 ns and fb stayed still until div_en. When div_en rose 24, 124 and 224 ps after a div12 rise, the first fb period was 1560, 1461 and 1361 ps (23.4, 21.9 and 20.4 VCO periods), and at 324 ps the gated clock made a 47 ps runt that did not toggle fb. At the four other phases the first period was 1600 ps (24 VCO periods). A gate that takes div_en only while div12 is low would mend it. No fix has been tried yet.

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
- **Static phase error 35.7 ps at slow with mismatch.** The first pfdcp run at slow (16 samples, schematic) missed in one sample, at vctrl 0.87 V, where the charge at zero offset was −4.0 fC and the up current only 111 µA. Runs with a fixed offset on one device at a time, at slow and 0.87 V without mismatch, showed 2 mV on the source or on the sink moving the charge by −2.2 and −1.9 fC, and 3 mV on the replica amplifier, the dump buffer or 5 mV on the up switch by 0.2 fC or less. The sources, the sinks and their replicas doubled in length and width, which halves their mismatch and keeps their overdrive.
- **Charge windows taken before the pump had settled.** After the start fixture lets go, the charge a cycle moved by about 0.5 fC over the first five cycles. pfdcp measures cycles 4 and 5 and stops with an error when the charge still changes by more than 0.2 fC from one cycle to the next.
- **Static phase error at slow, second attempt.** With the longer sources and sinks the worst of 16 samples at slow fell from 35.7 to 24.1 ps (pfdcp, schematic). One sample first stopped on the bench's check that the charge slope stays above half of Icp, at 99 µA and vctrl 0.77 V, because near zero offset the slope is the current of an up switch that has only begun to conduct. The check now stops a run only below a quarter of Icp, which still catches a pump that delivers no current, and the least slope is printed.
- **One tt sample still drifting after five cycles.** Its charge at vctrl 0.43 V changed by 0.2007 fC from cycle 4 to cycle 5, just over the bench's 0.2 fC, and the run stopped. Such a point is now run again with twelve cycles before the step, where that sample drifts 0.03 fC.
- **ngspice bus error in pfdcp at slow.** The deck altered the start fixture's source between runs without a reset, and one run crashed at the third vctrl. Every point now starts from a reset.
- **No operating point in nine fast samples.** In the CI run on the merged circuits, pfdcp samples 3, 4, 5, 7, 9, 10, 11, 12 and 13 at fast stopped because Newton, gmin stepping and source stepping all failed, so static_phase_error had no figure at fast. Hand runs of the operating point alone (fast, the same seeds) failed at 0.43 and 0.6 V in sample 3 and at 0.6 V in sample 4, with NaN in the bias block. With 1 GΩ from every node to ground (rshunt=1e9) all 45 operating points of the nine samples converged. In sample 3 at 0.33 V that solution had up asserted and hold 0.2 V above vctrl, because with ref and fb low the PFD's dynamic nodes (n2u, n2d) are held by leakage alone and the shunt pulled them low. The run then drifted by 5.5 fC a cycle and the bench stopped. The deck now starts the PFD in reset with an .ic on those two nodes, and each run tries rshunt=1e9 first and the plain deck second. It stops only when both fail, and it checks every measure of a run before using it. A first version compared the attempt's name as a vector, so the shunt was never applied. With the attempts, pfdcp with signoff sim (R1 at 5.7 kΩ) gave a figure for every sample at every corner, and no run needed the second attempt: the worst of 16 samples read 20.0 ps at tt, 26.7 ps at slow and 12.5 ps at fast. tt sample 14 read 20.04 ps from the old deck and 20.03 ps from the new one.
- **Bandwidth above 5 MHz at tt.** The VCO retune for the redesigned ILFD raised KVCO at the chosen band's lock point to about 700 MHz/V at tt, and the model bench in the CI run read 5.07 and 5.14 MHz in two tt cases, against 3.30 MHz at the lowest slow case. R1 went from 6.0 to 5.7 kΩ (rppd 21.91 µm), about 5% less loop gain. The model bench then read 3.745 to 4.926 MHz at tt, 3.157 to 4.568 MHz at slow and 3.496 to 4.498 MHz at fast, with at least 65.8° of margin (``signoff sim signoff/vielock.toml model --corner X -j 1``, schematic blocks).
- **Bandwidth above 5 MHz at slow.** After the VCO's compensation group grew to 30 µm, KVCO at slow's upper window end rose to about 835 MHz/V, and the model bench with R1 at 5.7 kΩ read 3.26 to 5.28 MHz at slow, 3.71 to 4.55 MHz at tt and 3.74 to 4.96 MHz at fast (``signoff sim signoff/vielock.toml model --corner tt,slow,fast --out build/model3``, schematic blocks). R1 went to 5.35 kΩ, which scales every case by about 0.94, to about 3.06 to 4.96 MHz at slow.
- **Bandwidth at slow still above 5 MHz with R1 at 5.35 kΩ (third attempt).** The CI run of commit 5afabe4 (model bench, schematic blocks) read 3.086 to 5.045 MHz at slow, with KVCO from 468 MHz/V at the upper window end to 815 MHz/V in band 2 for the highest reference. That spread of 1.74 gives a bandwidth ratio of 1.63 against the window's 1.67, so an R1 that brings 5.045 MHz under 5 MHz puts 3.086 MHz at about 3.0 MHz. The three R1 values (6.0, 5.7 and 5.35 kΩ) move the whole span and cannot narrow it. The row needs the VCO's KVCO spread at slow brought back (vco_kvco_spread, 21% with the 30 µm compensation group against 13.9% with the 19 µm one), and stays pending with 5.045 MHz.
- **Net charge up with the larger C2 (open).** With C2 at 1.2 pF the pfdcp bench reads a net charge of 1.834, 2.185 and 2.004 fC at tt, slow and fast at vctrl 0.6 V (at most 1.5), against 0.698, 1.190 and 1.138 fC with 0.2 pF (CI runs of f133911 and c74cdeb), while the static phase error (13.0 ps at slow) and the spur still hold. The cause was not separated in a run, and one likely part is that vcp moves less during the reset overlap, where the sources' output resistance had offset the switches' charge. The pump was not changed for it, and pump_net_charge stands in the pending list, since the loop's damping at slow was taken over this row.
- **Bandwidth above 5 MHz with the VCO's two C-V steps.** After the VCO's varactor groups were biased apart, KVCO over the five cases of the model bench read 501 to 778 MHz/V, and with R1 at 6.1 kΩ the model bench read 4.314 to 5.272 MHz at tt, 4.098 to 5.540 MHz at slow and 3.797 to 5.568 MHz at fast (``signoff sim signoff/vielock.toml model --corner X -j 1`` on e0ff9c3), so bandwidth_max missed at every corner. The spread of 1.47 fits the window, so R1 went to 5.15 kΩ (rppd 19.8 µm), and the same bench reads 3.717 to 4.568, 3.521 to 4.803 and 3.268 to 4.833 MHz with a phase margin of at least 67.7° (commit f126192).
- **Loop rang at slow with the smaller control port.** With the VCO's varactor groups biased apart, the control port's capacitance fell from about 1.38 to 0.43 pF (the settling run's fit), and with it the capacitance on vcp through R3. The CI run of c74cdeb read a wander of 2.437 ps over the last ten cycles at slow (lock_wander, at most 2), and the settling run's error rang at about 14 MHz with ±3 ps, decaying slowly, with vctrl ringing at the same rate, while tt and fast settled smoothly. C2 went from 0.2 to 1.2 pF, about what the earlier port added, and the loop bench at slow then reads a wander of 0.598 ps and a settled error of 5.6 ps (``signoff sim signoff/vielock.toml loop --corner slow -j 1``, R1 5.15 kΩ), while the model bench reads 3.19 to 4.67 MHz with at least 61.8° of margin at tt and fast.
- **Bandwidth below 3 MHz at slow and fast.** With the pump's compliance measured at five control voltages and the VCO's filtered tail, the model bench read 2.751 to 4.182 MHz at slow, 3.143 to 4.123 MHz at tt and 2.998 to 4.173 MHz at fast (``signoff sim signoff/vielock.toml model --corner X -j 1`` on commit 8276cff for slow and e635462 for tt and fast, schematic blocks), the lowest at the window's upper end (vctrl 0.77 V), where KVCO reads 418, 466 and 425 MHz/V. The CI run of 8276cff failed on bandwidth_min for that reason, and its planted fault filter_r1_width could then catch nothing. The spread (1.52 at slow) now fits the window's 1.67, so R1 went from 5.35 to 6.1 kΩ (rppd 23.45 µm), which scales every case by about 1.14, to about 3.1 to 4.8 MHz at every corner.
- **pfdcp CPU time of 70 to 110 s a sample.** With 51 runs in CI the bench took about 76 CPU-minutes. Each run made six operating points (about 2.9 s each at tt) and six transients of 14.6 ns. A run at tt without mismatch that printed the charge of every cycle showed cycle 0 differing from cycle 1 by 0.04 to 0.33 fC, and from cycle 1 on the on-time charge changing by 0.01 to 0.06 fC a cycle (0.17 fC at most from cycle 1 to cycle 5), within the bench's 0.2 fC limit. A first attempt therefore stepped the feedback after three cycles instead of six, took the first two late cycles instead of the second and third, and ended the lock run after cycle 4, where the spur read the same as over cycles 5 to 8 within 0.03 dB at every corner. Hand runs without mismatch, with R1 at 6.0 kΩ and beside other jobs, gave:

  .. list-table::
     :header-rows: 1

     * - corner
       - CPU before (s)
       - CPU, shorter windows (s)
       - largest offset change (ps)
       - net charge before and after (fC)
     * - tt
       - 70.0
       - 46.6
       - 0.58
       - 0.510, 0.413
     * - slow
       - 80.8
       - 57.3
       - 0.28
       - 0.858, 0.820
     * - fast
       - 98.8
       - 48.7
       - 0.68
       - 0.584, 0.545

  The offsets moved mostly toward zero, because the on-time charge still grows after cycle 1 and was taken earlier. In the mismatch samples the move was larger. With R1 at 5.7 kΩ, tt sample 14 read 20.04 ps with the old windows and 17.17 ps with the shorter ones (hand run and pfdcp with signoff sim, schematic), against about 1.1 ps that the 0.2 fC drift limit means on the slope, and the worst of 16 slow samples read 22.9 ps, where the CI run with the old windows and R1 at 6.0 kΩ read 26.8 ps. The shorter windows were therefore dropped. Taking one late cycle instead of two saved only about 2 s at tt. The bench keeps the operating-point attempts of the note above, where 1 GΩ to ground halves the CPU time of the six operating points at tt (9 to 12 s against 17.6 s, operating points alone). With them and the old windows, pfdcp with signoff sim and R1 at 5.7 kΩ took 86.9 s of CPU a run at tt, 96.3 s at slow and 85.9 s at fast (17 runs a corner, beside other jobs), so the target of 40 s a sample is not reached.
- **Sink switch tied to the preset buffer's tail.** The first netlist with the leg switches named the sink's new drain node bs, which the preset buffer's tail already used. The cp bench at tt read a mismatch of 47% at out 0.3 V, because the sink fed the buffer's pair. The node is now bsw.
- **Net charge moved by the source's leg switch.** With MPSEN at 48 µm, twice MPOUT, pfdcp without mismatch at tt read −0.84 to 0.74 fC at zero offset over vctrl 0.33 to 0.87 V, against −0.46 to 0.51 fC without the switch. At 96 µm it read −1.00 to 0.85 fC, and with MNSEN cut to 12 µm as well it read up to 1.00 fC at 0.87 V. The switch's drain loads node a, which MPOUT and MPDUMP steer. MPSEN is now 24 µm, as MPOUT, with MNSEN at 24 µm, and the run reads −0.67 to 0.54 fC.
- **Source switch on the supply side.** To keep node a as it was, MPSEN was tried between vdd and MPSRC's source, with its quarter copy under MPRSRC. pfdcp without mismatch at tt then read +0.97 to +1.23 fC at zero offset over the whole vctrl range, and legs_settle_ns rose from 74 to 94 ns (cp bench, tt). The switch went back to MPSRC's drain. At slow the drain-side switch reads −1.17 to 0.25 fC (pfdcp ``--samples 0``, commit c34280b), where the pump note's table gives −0.86 to 0.69 fC from an earlier run without it, and static_phase_error at slow reads 20.4 ps, worst of 16 samples (``signoff sim signoff/vielock.toml pfdcp --corner slow``, same commit).
- **Charge compensation of the legs' wake kicks.** When legs_en rises, the channel charge of MNSINK and MPSRC kicks ncp by about +36 mV and vbp by about −48 mV, and the replica amplifier rings for about 100 ns. MIM capacitors from ncp to legs_enb and from vbp to a second inverter's output were tried in hand runs of the cp bench's deck with ammeters in the legs (tt, schematic). The best pair (0.15 pF and 0.1 pF) took the source's settling to 1% from 71 to 45 ns and to 0.1% from 109 to 94 ns, and larger values made it worse, because the compensation arrives a few nanoseconds after the kick. The gain depends on the channel charge at each corner, so the capacitors were left out and the pump relies on the eight-cycle wait before div_en.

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
- **Band search ended far from its target.** The first search stopped as soon as the 1/f² fit chose the band just measured, so with a fit through two distant bands it could stop one band off. The search now takes measured bands as they are and stops only on a measured band that is nearest.
- **Noise budget broken by the merges.** The noise decks wrote the port lists of bias, VCO, ILFD, pump and filter by hand, and each redesign added ports (ib_var, ib_tune, vbg, vdd25, ilfd_bank3, hold). Their instance lines follow the new lists, and the divider edge run lasts four reference periods, since the chain's first feedback edge now comes near 2.1 ns.
- **No band reaches 15.3 GHz at slow.** With the merged circuits the highest band gives 15.09 GHz at 0.77 V, and the bench first stopped with no figure at slow. The case is now left out of the bandwidth rows and counted in unlocked_cases, whose own row fails, so the other rows at slow are still judged.
- **ILFD too slow for the window at 125 °C.** The free-running ILFD at its top bank gave 8 rising crossings between 0.8 and 2.6 ns. The run lasts 3.0 ns.
- **Model against the transistors, first run: 27.6% (attempt 1).** The loop bench's first run as ``benches/model.py --loop`` at tt (``signoff sim signoff/vielock.toml loop --corner tt``, schematic, ILFD with the 52-unit tail) compared the behavioural loop from block runs with the 20 transistor cycles from the same start: kick 20.6%, ramp 27.6%, gain 5.1%, lag 24.8%, phase 20.1%. The model's control port came from an AC run at rest, 1.21 kΩ into 1.19 pF, and gave a lag of 1.47 ns against the transistors' 1.95 ns.
- **Attempt 2, the port on the running VCO: 27.8%.** The varactors under the oscillation's swing take more charge for a step of vctrl than at rest. The port is now fitted to the current that a 20 mV step draws from the running VCO (measure.blocks.port_step), which gave 1.48 to 1.56 kΩ into 1.30 to 1.35 pF at tt. The lag then agreed within 3.5%, but the kick rose to 23.2% and the ramp stayed at 27.8% (scratch run of the bench's functions on the same transistor record). The phase error showed the model's VCO about 25 MHz fast of the transistor loop's: over 20 cycles the model's error fell 48 ps further.
- **Attempt 3, a warm VCO and the pump's output capacitance: 20.2%.** The model's VCO points last 1.4 ns, inside the HBTs' and the bias's warm-up. One 10 ns run at the preset now gives the warm frequency, and every short point takes its offset (−18.9 MHz at tt). The pump's own output capacitance, 150 fF at vctrl 0.43 to 0.77 V from an AC run of the enabled pump with both switches off, now sits beside C2 in the model and in the linear loop. On the same transistor record the parts read kick 18.8%, ramp 20.2%, gain 4.4%, lag 3.6% and phase 6.1%. What is left is a vctrl that the transistors raise by about 12 mV a cycle from the fourth cycle on, against 6 to 8 mV in the model, at equal phase errors. Its cause is not shown yet. One candidate is the pump's enable, 0.32 ns before the first compared edge in the transistor run, whose settling a pump model of static currents does not carry. The bench's figures at the three corners are in the pending list.
- **Noise budget lost the ILFD's devices.** With the extracted ILFD the model bench at tt stopped with "no device under xilfd.xm3a", because the noise budget grouped the ILFD's noise by schematic device names, and the extraction names every finger apart (X0, X1 and so on). In the CI run of 940d574 it had already passed its 15-minute limit on the loaded machine before reaching that point. The groups are now found by each device's gate and channel nets in the cell's netlist, which gives the same 14 tail devices on the schematic and 23 fingers on the extracted cell, and the bench's limit is 30 minutes. A standalone run at tt then took 795 s of CPU and gave 0.635 ps.
- **Feedback phase kept through a divider stop.** For the relock run the phase model's feedback phase stopped while div_en was low and went on from the same point on release, where the real dividers restart from their reset state at a fixed delay after the release. While the dividers are stopped the phase is now pulled to the nearest point at phase0 of a cycle, which is where it sits from the start of a cold start, so cold starts keep their start phase.
- **Held phase rang under trapezoidal steps.** The first hold pulled with the start pin's conductance, a time constant near 1 ps, and under the 0.64 ns steps of the standby the phase rang by about ±0.008 of a cycle from step to step around its rest point, which for phase0 = 0 toggled the feedback output at every step. The hold now settles in about 1 ns.
- **Dividers released at a coarse time point.** While the pump is off the phase model only bounds its step to 0.4 of a reference cycle, so in the first relock runs the dividers restarted at whatever time point followed the logic's edge, up to 0.64 ns late. The fine steps now cover the eight-cycle wake as well (vco_en high while div_en is low).
- **PFD blind through the wake.** The pump's enable gated the PFD's inputs, so at the wake the model's PFD saw nothing until the pump came on and then compared the first feedback edge with the next reference edge. The real PFD sees the reference through the standby and holds UP when the pump is enabled, so the first correction can have the other sign. The PFD's inputs now open with the wake, and the pump's current is gated by its enable, which also keeps a flop left set at the standby's entry from pumping through it. With this change the cold start from phase 0 went from 22.93 to 22.63 µs in scratch runs of the bench's functions with hand values for the blocks, while the bench's worst of three phases read 23.12 µs at tt, 23.39 µs at slow and 22.80 µs at fast (``signoff sim signoff/vielock.toml model --corner CORNER -j 1``, commits 07b5b38 and e937abd, model), against 23.12, 23.36 and 22.80 µs before.
- **Logic outputs 1 ns after the clock edge.** d_cosim's output delay defaults to 1 ns, so in the model every logic output, div_en among them, comes about 1.3 ns after the reference edge. With a 20 ps delay ngspice printed "time reversal in Icarus Shim VPI" twice in a cold start and still ended normally. The delay stays at its default, the three reset states span the first feedback edge's delay over a whole cycle, and the bench now fails a loop run whose log holds that error.
- **Relock with the wake's drift carried on linearly.** The first form of the relock's VCO offset took the offset and slope over the last eight 1 ns windows of a 50 ns wake run and carried them on in a straight line. At tt and 25 °C (hand run of the bench's functions on the VCO with its tail filter) the run ended at −0.101% with a slope of +0.79% a µs, still the tail of a decay with a time constant of about 12 ns. A line through that slope puts the VCO 1.5% high 2 µs after the release, which no transistor run shows. The offset is now a fitted a + b·exp(−t/τ), which gave −0.043% as its final value and an rms error of 0.0045%.
- **Eight relock phases as eight cold starts.** Eight runs of a cold start each followed by one wake cost about eight times the three runs before, since most of a run's time points fall after the pump's first enable (386 000 of 417 000 in the cold start and relock of the tt run at 125 °C on commit e937abd). One cold start now goes on through eight standbys and wakes, with the dividers' restart phase stepped by an eighth of a cycle at each standby, and that run at tt and 125 °C took about 160 s of CPU (scratch run of the bench's functions), against about 45 s for each of the three runs before by the files' times.
- **Relock over 2 µs at slow from a fit carried too far.** With the base dividers switched by their headers, the model bench at slow read relock 2.335 µs at 125 °C (``signoff sim signoff/vielock.toml model --corner slow -j 1`` on commit afb5168), where it read 1.088 µs on 8276cff. Its VCO wake run ended 40 ns after the enables, and the fit of a + b·exp(−t/τ) over 10 to 40 ns took τ = 166 ns and a final offset of +1.93%, with 0.42% and 9.1% a µs at the release. Hand runs of the same deck to 80 ns on both netlists (slow, 125 °C) show why: with the bases coming back from 0 V the VCO reads 14.865, 14.875, 14.898 and 14.917 GHz at 10, 20, 30 and 40 ns, against 14.836, 14.886, 14.906 and 14.922 GHz with the old bottom switches, and both then rise slowly to 14.947 and 14.945 GHz at 78 ns. The faster start and the flatter 10 to 20 ns of the new cell bend the curve, and a single decay fitted to 30 ns of it runs away. The wake run now lasts to 4 ns past the release, so the offset at the release comes from inside the run.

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
- **Settled figure taken while the error still drifted.** The settling run stopped at 0.3 µs, where its error at tt still drifted 0.59 ps every ten cycles, so the printed figure was the tail passing through zero. The run is now paused every 64 reference cycles and goes on until straight lines through the last 40 cycles and the 40 before them both drift less than 0.1 ps in ten cycles, up to 192 cycles, a cap set by the bench's CPU budget. It prints the drift where it stopped (row settling_drift) and the mean error of its last ten cycles as static_error_ps.
- **Fitted model without the control port, the gain curve or the warm-up.** The fit measured the VCO 3 to 6 ns after start, inside the HBTs' warm-up, and the model carried a straight line and 0.3 pF at vctrl. At tt (scratch runs of the bench's functions, schematic) the 1 ns windows moved 4.7 and 1.4 MHz during the first 3 ns, the gain fell from 446 MHz/V at the lock voltage of 0.7413 V to 316 MHz/V 0.1 V above it, and the control port fitted 4.98 kΩ into 1.12 pF (a 28.5 MHz pole) with 10.5 fF at vctrl. The fit now takes each point once its window-to-window steps stay below 0.25 MHz, fits a cubic through four points from 0.5 V to 0.1 V above the lock voltage, and fits the port's admittance from an AC run at the lock voltage. The model carries all three.
- **Model's own phase error at the settling run's step.** The trapezoidal rule turns a quadrature pair (ωh)²/12 slow, 0.6 MHz at the VCO with a 10 ps step, which moves lock by about 1.5 mV. The model's states now turn at a quarter of the output rate, which cuts that sixteenfold. Steps of 20 and 40 ps cost nearly as much as 10 ps, because the transistor edges set the step, and left 1 to 5 ps of edge noise on the phase error, so the run keeps 10 ps.
- **Reference moved with alter stopped the merged core.** To save the 13.6 ns preset run, the transistor run was made one interactive ngspice run that paused before the pump started, read the feedback edges and moved the reference source with alter. Before the merges it started 148.4 ps late at tt against the 150 ps aimed at. On the merged circuits at tt the run stopped right after the alter (timestep too small at the VCO's varactor node xvco.varp1), whether the move crossed a source edge or was made where both waveforms agreed. The transistor run is back to a preset run with the pump off and a second run with the reference moved.
- **Model's feedback edge five times faster than the divider's.** At tt the fitted-model settling run undershot to −16.6 ps, while the whole transistor loop had undershot to −65.6 ps, and over the forty transistor cycles the transistors moved vctrl about 28% further for a smaller phase error. The transistor divider's output rises in 106 ps (20 to 80%) into the PFD, lock detector and prescaler, and the model's in 19 ps. The PFD clocks on a slow edge later than at its midpoint, where the error is measured, so the pump acts on a larger error than the one printed. The model's edge now takes the rise time measured in the transistor run, which is therefore run first. With it (scratch runs of the bench's functions at tt, schematic, before the circuit merges) the settling run undershot to −59 ps, and against the transistor record the vctrl kick agreed within 1.3%, the ramp within 2.8%, the gain within 2.7% and the phase error within 2.2%.
- **Static error from the slow feedback edge.** With the model's edge as slow as the divider's, the settling run settled near −58 ps, and the whole transistor loop had ended at −48.6 ps, both beyond the 30 ps limit. The PFD, the lock detector and the feedback prescaler now take the feedback through a copy of the reference buffer, so both PFD inputs pass the same two stages and rise in about the same time. The bench measures the error between the two buffered edges. The loop rows at every corner judge the result in CI.
- **Control-port lag short in the model.** In the same comparison the transistor record's lag, fitted as a first-order lag between vctrl and the feedback edges, was 7.0 ns and the model's 5.3 ns, because the AC run sees the varactors at rest (4.98 kΩ into 1.12 pF). The fit's point at the lock estimate now steps vctrl by 0.1 V after the warm-up and fits the lag of the VCO's cycles on the tuning curve; the model keeps the AC run's feed resistance and takes its varactor capacitance from that lag.
- **Fit points never warm with the new VCO.** After the circuit merges, the fit's first point at tt (band 8, 0.5 V, 14.37 GHz) still moved 0.43 MHz from one 1 ns window to the next after 24 ns, with the ILFD far from lock, and the point at the lock estimate (band 4, 0.701 V) drifted 0.5 to 0.9 MHz a nanosecond, falling slowly, for 12 ns. Starting both HBTs' thermal nodes at 5 K left the same drift, while the nodes themselves crept from 5.5 to 6.1 K. The points that only choose the band now accept 2 MHz a window, the others 1 MHz, a point runs at most 18 ns, and the bench prints the last window's step (fit_drift_mhz_ns). The preset band at tt moved from 8 to 4 (14.937 GHz at 0.6 V).
- **Cubic through two points a millivolt apart.** In the first bench run after the merges (``signoff sim signoff/vielock.toml loop --corner tt``, schematic) the lock estimate fell at 0.701 V, next to the band point at 0.7 V, and the exact cubic through the four points gave 280 MHz/V at the lock voltage of 0.7034 V and 919 MHz/V 0.1 V above it, from a slope across 1 mV of window drift. Of two points closer than 30 mV the tuning curve now keeps the later one, whose warm-up limit is the stricter, and fits a quadratic through the other three. The settling run of that bench run used the first curve.
- **Whole transistor loop still drifting at 0.3 µs.** ``make loop-full`` on commit 5afabe4 (tt, schematic, 6368 s of CPU), with the feedback buffer and the merged circuits, started 239.9 ps late and ended with 9.78 ps over its last ten cycles (52.6 ps before the feedback buffer), a wander of 0.26 ps, a ratio of 24.0000 and 47.95 mW. Its error still drifted 0.285 ps over ten cycles, the tail of the R1 C1 time constant that the settling run's drift row also shows, so the run meets the 30 ps limit but is not taken as settled.
- **Fit point drifted in the preset band with the drawn ILFD.** In the first CI run with the extracted ILFD (clean clone of ce5fa23) the loop bench stopped at slow: in band 5 at 0.5 V the VCO ran at 14.55 GHz, below the ILFD's reach, and the ILFD's beat moved the 1 ns windows by up to 27 MHz for 12 ns. The drawn ILFD's input loads the VCO more than the schematic's, so the vco bench put 15 GHz in bands 6, 3 and 10 against 8, 5 and 12 before, and the loop's fit settled on bands 5 and 9 at tt and fast. The presets now start the fit in bands 5, 3 and 9.
- **Lock voltage just below a crowded fit point.** In the same run the loop bench stopped at tt, where 15 GHz fell in band 5 just under the linear estimate of 0.513 V. The tuning curve had dropped the band point at 0.5 V as crowded by the estimate, so its span started at 0.513 V and held no crossing. The curve now spans every fit point, and a dropped point only leaves the fit.

- **Lock estimate at the window's edge at fast.** After the base dividers' headers, the loop bench at fast estimated the lock in the preset band 9 at 0.4335 V from its points at 0.5 and 0.7 V, inside the window of 0.43 to 0.77 V, but the cubic through the four fit points put 15 GHz below 0.4335 V and the bench stopped ("15.0000 GHz is outside the fitted points 0.434 to 0.700 V", ``signoff sim signoff/vielock.toml loop --corner fast -j 1`` on commit afb5168). An estimate within 20 mV of either end of the window now takes the next band, as one outside it did, so the fit's points bracket the lock.

Logic
-----

- **Outputs unknown in a reset held from time zero.** With rst_n driven low from the start of the simulation, every asynchronously reset flop stayed unknown until the first rising edge of clk_ref8, because an edge-triggered reset sees no assertion. The hardware is not affected. The reset test lets rst_n fall from unknown before any clock edge, and a co-simulation must do the same or hold rst_n low over a clock edge.
- **Standby checks raced the output flops.** The first run of the logic bench reported 16 failures in the standby cases. The checks sampled the enables on the same clock edge that updated them, and the wake check counted eight cycles from the wrong edge. The checks now sample on the falling edge and count the cycles from vco_en to div_en.
- **Gate sweep that never reached the edge case.** In one run the sweep in 50 ps steps read 2048 in every window, since no gate fell within the 3 ps of jitter of a feedback edge. The sweep now ends with eight windows on the feedback edge at 10 ps of jitter, and it checks that the count moves there.
- **Lock detector freeze short by three cycles.** Holding the freeze 32 cycles from the state change ignored only 29 cycles after cp_en rose, because cp_en leaves an output flop and phase_bad passes two synchroniser flops. The freeze is 35 cycles from the state change.
- **Standby power of 2.04 mW in the logic.** The flow's standby analysis (clk_ref8 running, inputs at rest, typical Liberty) gave 2.04 mW against the 0.4 mW that the plan allows the logic in standby. Every one of the 213 flops took clk_ref8, although almost none of them changes there. Their clock pins took 1.04 mW and the clock tree 0.65 mW. The same analysis also counted clk_fb8 at 100 MHz and gave every flop's output the activity of its D input, so it overstated the combinational part. The logic now has four clock gates (sg13g2_lgcp_1) on the sequencer, the counter with its synchroniser, the register block and the output flops, and the analysis removes clk_fb8 and holds the gated flops still. ``make flow`` on commit 7f43f74 gave 0.229 mW in standby. Of that, 0.12 mW is 18 delay buffers that the clock tree inserts on the branches that keep running. A run with clock_tree_synthesis -delay_buffer_derate 0 (through CTS_ARGS) still inserted all 18 and was stopped before routing.
- **Standby during the wake's count never reached.** In the first run of the wake cases standby_check failed its first check, because the case set up a wake from lock only for the wait and freeze states and otherwise waited for the count state from a cold start, which never passes through it. The case now wakes from lock before it waits for the count, and enters standby after the first gate has closed.

Logic flow
----------

- **Clock tree nets lost from the flow's SPEF.** Timing the final layout with 6_final.spef gave STA-1650 and STA-1648 warnings for every net of the clk_fb8 tree (``clkbuf_1_0__f_fbcount\[2\]`` and its like), because the SPEF escapes the brackets of the port's name and read_spef then finds no such net, so those nets were timed without wires. The script extracts the final layout in its own session with the flow's OpenRCX rules and fails on any warning there.
- **Detailed routing above the CPU budget.** The first run (delay mapping, 35% utilisation, placement density 0.6, two cores) gave 1903 cells, met every timing row as read with its SPEF (2.667 ns and 0.236 ns at slow, 4.106 ns and 0.088 ns at fast) and routed clean, but took 1010 s of CPU, 767 s of it in the detailed router, whose first pass left 639 Metal2 shorts and spacing faults. Attempts, each a whole flow on one core of the shared machine:

  1. Area mapping, 50% utilisation, density 0.6: 1511 cells after synthesis, 377 faults after the first pass and 413 s of CPU in the detailed router.
  2. Area mapping, 35% utilisation, density 0.45, one free site beside each cell: 315, 79, 48 and 0 faults over four passes, 210 s in the router and 359 s for the whole flow. This is the present floorplan.
  3. As 2 with two free sites: 401, 83, 47, 1 and 1 faults, no faster, stopped.
  4. 40% utilisation, density 0.5, two free sites: 367 and 91 faults after two passes of a minute each, stopped.
  5. As 2, with global routing taking 50%, 40%, 20% and 20% off Metal2 to Metal5 in place of 30% off each: 295, 51, 42 and 0 faults, 203 s in the router.
  6. As 2, with 70% off Metal2 and 30% off the others: 244, 30, 26, 2, 2 and 0 faults, 228 s in the router.
  7. As 2, with vias allowed inside Metal1 pins only (VIA_IN_PIN_MIN_LAYER and VIA_IN_PIN_MAX_LAYER on Metal1): the router's pin access stopped with DRT-0073, no access point for the A pin of sg13g2_nand4_1.

  The first three passes of the router cover the whole die and take about a minute each whatever the floorplan and the layer adjustment, so the bench took 404 and 451 s of CPU in two runs against a budget of 300 s. Two bench runs of the same layout took 421 s of CPU on two threads and 404 s on one, so the flow runs on one core. In one pass of the router run by hand on the global route of attempt 2, 10 of 79 faults touch the supply nets next to the TopMetal1 stripes' via stacks and the rest lie between signal wires at pin access.
- **Timing and power without wiring.** The script's own extraction stayed in the database, where the timer does not read it, so report_parasitic_annotation found 1812 of the drivers without parasitics and every timing and power figure held pin capacitance only (2.352 and 0.171 ns at slow, 3.945 and 0.061 ns at fast, 2.41 mW, 0.229 mW in standby, commit 7f43f74). The script now writes the extracted SPEF and reads it back, after renaming the clock tree's buffers and nets whose names carry fbcount[2], and fails when a cell output is left without parasitics. With the wiring, make flow on commit 4b10d48 gave 2.019 and 0.266 ns at slow, 3.817 and 0.111 ns at fast, 2.64 mW and 0.242 mW in standby.

Noise estimate
--------------

- **VCO 10 dB above its tank's own noise.** With the device noise read at the DC balance point, where both npn13G2 conduct at full gain, the tank saw 7.4e-22 A²/Hz, 19 times the coil's loss alone, and the VCO read −99.8 dBc/Hz at 1 MHz from white noise. At that point the base noise of both devices reaches the tank at the full gm, which a switching pair has only near its crossings. The noise is now read at 24 bias points through a settled cycle, with the tank and the bases held at their transient values, and weighted by the sensitivity at each point.
- **First kick read eight times the others.** Its "before" window reached back into the start-up, where the frequency still moves. Every window now has the length of the kick spacing.
- **Kicks bunched over 4 of the 6.3 rad of a cycle.** The step of 4 + 1/24 nominal cycles assumed 15.0 GHz, and the VCO ran at 14.95 GHz. A golden-ratio step spreads the kicks whatever the period.
- **TSPC bias sweep stopped at the switching point.** The .dc sweep of the whole tspc_div2 failed with "Transient op failed, timestep too small" at 0.587 V on clk, where ck crosses mid-rail and the latch flips. The clock stages are copied alone from the corner's netlist, with the latch transistors kept as gate loads.
- **Level converter's last stages at the rails.** At the converter's self-bias point the gate stage sat at 1.09 V and the output at 0 V, far from their thresholds. A copy of those two stages is swept from cn.
- **Tail upconversion from kicks alone read low.** The cycle-averaged product of sensitivity and pair imbalance gave 1.3e11 rad/s/A, and a run with 200 µA more tail current gave 2.6e11 rad/s/A (41 MHz/mA). Kicks shorter than the amplitude's settling miss the amplitude-to-varactor path, so the measured pushing is used.
- **VCO close-in noise set by the bias block's flicker (fixed).** At tt the VCO reads −61 dBc/Hz at 100 kHz and −86 dBc/Hz at 1 MHz, and the tail group dominates below 3 MHz. Its slow noise is the beta multiplier's flicker (xbias.xmp2, xmn1 and xmp1 lead), which the 330:4 tail mirror passes without a filter. An RC on the mirror gate (250 kΩ, 20 pF) now removes it, and the same estimate on af1a105 reads −102.0 dBc/Hz at 1 MHz and 89 fs from the VCO (230 fs in total), against −81.6 dBc/Hz and 674 fs (707 fs) on f67229d in the same session.

- **Noise estimate stopped on the ILFD's standby change.** The estimate finds the ILFD's tail devices by their nets, and still looked for the tail loop's current source between ta and nen, the node of the enable switch that standby no longer opens. The model bench at tt then stopped before its figures, so the CI run of commit 8276cff read no random_jitter and no bandwidth at tt. The source is now looked for between ta and vss.

Crossings
---------

- **peak_hi set at every amplitude at ss and −40 °C.** The trough followers took their gates straight from the tank, so pk sat one pMOS Vsg (about 0.65 V there) above the tank level and pkx 0.15 V higher still. With the peakdet bench's 0.54 V tank pkx reached 1.09 V on a 1.14 V supply, and in the ilfd bench's operating point, where the tank sits at 0.73 V, it reached vdd. M6 and M9 left saturation, the trip offset fell to about 30 mV, and every step of the bisection from 0.15 V up found peak_hi set, so the bench stopped with trip_error. The followers are now AC-coupled through 150 fF, and their gates and the replica's gate sit at cmr, 0.15 of vdd from an rppd divider that en switches off. pkx then rests near 0.86 V at ss and −40 °C and 0.60 V at ff and 125 °C. R1 went from 32.31 to 33.28 µm to recentre the trip. The peakdet bench now gives 252.7 mV at tt, 269.9 mV at slow, 241.8 mV at fast, 242.6 mV at slow_cold and 249.6 mV at fast_hot_low.
- **ILFD trim code above 4 after the detector mend.** Inside the ilfd bench the old detector had also run with M6 out of saturation at tt (pkx 1.13 V on 1.2 V over a 0.66 V tank in its operating point), which shrinks the trip offset, and the trim stopped at code 4 at every corner. With the mended detector the ilfd bench stops at code 5 at tt and 6 at slow, and stays at 4 at fast. The drift swing at slow, with codes calibrated at −40 °C and run at 125 °C, rose from 0.171 to 0.322 V. The ILFD's base tail was not changed here, so ilfd_trim_code stays in the pending list.
- **Trip at the passives crossings.** With the bench's ideal 50 µA the trip offset follows R1, so it reads 216.0 mV at slow_fast_passives and 291.8 mV at fast_slow_passives. The bias block's ib_pd does not hold 50 µA either: the bias bench gives 32.7 µA at slow_cold and 82.7 µA at fast_hot_low, and the peakdet bench fed with those currents trips at 176 mV and not below 350 mV. At the passives crossings the bias currents (54.4 and 48.5 µA) move against rppd, and the same hand runs give 229.3 and 285.5 mV. Both cases are listed. A trip offset drawn from vbg across an rppd would follow R1, but the detector has no vbg port.
- **Transient stopped when the prescaler is released at ff.** At fast_hot_low and fast_slow_passives ngspice stopped the divider bench with "Timestep too small" at 61.577 ns, the corner of the pre_en ramp where the release starts, naming vdd5#branch or vss#branch. At that instant fb is high, so the gating latch is opaque and nothing switches. The only movement is on l1, the node between M3 and M4, which floats with both off and is lifted about 0.2 V above vdd through M3's gate overlap as en rises. The same deck runs through with Gear integration, and with trap when the release starts 3 ps later, and the prescaler then stops and restarts as at the other corners. We take it as a failure of trap integration at that breakpoint, not of the prescaler, and neither the cell nor the bench was changed. The case stays in the pending list with the figures of the shifted hand runs.
- **VCO rows at the crossings.** The vco bench misses vctrl drift, varactor stress, KVCO spread or band step ratio rows at each crossing, worst at slow_fast_passives (vctrl 0.106 to 1.098 V, stress 1.426 V, spread 15.1%, step ratio 1.335). The VCO is frozen and was not changed here, so the cases are listed.
- **Lock detector not quiet at ss.** At slow_cold and slow_fast_passives the pfd bench reads ld_quiet 0, so phase_bad does not stay clear at offsets of 0 and 30 ps either way. The PFD rows and the late and early cases hold. The lock detector was not changed here, so the cases are listed.
- **Injection phase at the crossings.** The inject bench reads 95.4° at slow_cold, 75.3° at fast_hot_low and 104.6° at slow_fast_passives against 30°. It takes its codes from the supply, so these runs used codes from another temperature or process. The ILFD was not changed here, so the cases are listed.
- **Pump benches refused after the merges.** cp and pfdcp stopped at once with "Too few parameters for subcircuit type bias", because their bias and VCO instances lacked ib_var and ib_tune. The ports were added with their loads.
- **Pump at the ss crossings.** At slow_cold the preset takes 1.697 µs to settle within 5 mV (0.711 µs at slow), and the pfdcp deck has no operating point, as gmin and source stepping both fail. At slow_fast_passives the net pump charge is 2.041 fC against 1.5 fC. The pump, filter and bias were not changed here, so the cases are listed. With the operating-point attempts that pfdcp gained later, slow_cold runs and reads a net charge of 2.227 fC at 0.33 V.

ILFD layout
-----------

- **pSD too close to the gates (pSD.i, pSD.j).** With a gate contact at the top only, the generator's guard ring came 0.22 µm from the nFET gates against 0.30 µm, and the pFETs lost their pSD enclosure. Every transistor now has gate contacts at both ends.
- **Metal2 of the generator's vias (M2.b, M2.d).** On fingers of 0.5 µm and less the generator's gate and strip vias left Metal2 0.15 µm apart and under 0.144 µm². The generator's vias are off. Our own via stacks sit on the strips in a drain band and a source band, and the gate leaves in Metal1 through the ring's open top side.
- **Vias as large as the crossing (V1.c1, V2.c1, V3.c1, V4.c1).** Vias drawn over the whole crossing of two wires left no metal beyond them in either direction. Every via is now 0.05 µm inside both metals.
- **Metal1 area of the unused gate contact (M1.d).** On a single finger the lower gate contact is 0.04 to 0.07 µm² with no room to grow, at 53 places. The script removes it and keeps its poly.
- **Metal1 spacing in Mv2 (M1.b).** At 0.15 µm the gate bar that joins the gates came 0.145 µm from the strips. Gates are joined only on devices of several fingers.
- **Via1 on the rppd ends (V1.a, V1.b).** The resistor cell carries its own Via1, and ours overlapped it. The stack on a resistor end starts at Via2.
- **Open last finger (LVS).** The generator labels every strip but the last one of a device with an even count, so that strip was left unstrapped and 15 devices split in two (49 lv nMOS in the layout against 37, 7 hv nMOS against 4). The strips are now found at the finger pitch.
- **Cf at 900 µm² (LVS).** The MIM generator stops at 30 µm a side and drew Cf at 30 µm in place of 36.51 µm. Cf is drawn as two 25.815 µm squares in parallel, 1332.8 µm².
- **Metal4 notch (M4.b).** Two verticals of g4 ended 0.1 µm apart. Close verticals of one net are joined.
- **Tank wiring far above the estimate.** The schematic carried 4 fF of estimated wiring on outp and outn. Attempts, each from ``signoff extract signoff/ilfd.toml ilfd``, summing every wiring capacitance on the node:

  1. Core and injectors in one row, every multi-row net on a spine at the cell's edge, 1.2 µm tracks: outp 72.5 fF, outn 65.8 fF, of which 15.1 fF between them.
  2. Neighbouring rows joined through a pin's vertical, twin tracks 2 µm apart: outp 66.5 fF, outn 62.6 fF.
  3. Injectors in their own row, 1 µm only on the wires that carry the core's DC, no track for a net's last lone pin: outp 52.0 fF, outn 50.4 fF.
  4. Tail switch gates clustered and the tail rows moved next to C4 and Rg4: outp 50.6 fF, outn 49.2 fF, g4 from 81 to 42 fF.
  5. Mirrored verticals of outp and outn run over equal heights: outp 51.3 fF, outn 49.2 fF. The 2 fF left between them comes from M2, whose drain band lies next to its gate contacts (outp to g2 3.7 fF, outn to g2 2.0 fF).
  6. Bank capacitors in the core row and Cfix among the injectors, with no bank row: outp 65.2 fF, outn 59.0 fF. This was undone.

  About 12.7 fF lies between outp and outn, 5.5 fF of it between the strips of M2 alone (0.27 fF a pair in Magic's extraction of the bare device). Most of the rest goes to the substrate through the tracks, the verticals and the drain straps of the 24-finger injectors.
- **Extracted ILFD below its window.** The ilfd bench on the extracted cell at tt (a scratch copy of the models configuration whose ILFD cell carries the layout, ``signoff sim CONFIG ilfd --corner tt``, 452 s of CPU) trims at code 3 and centres at bank code 0 at 14.061 GHz, and holds lock from 13.033 to 15.010 GHz. The schematic centres at code 7 at 15.026 GHz. The cause is the tank's wiring, about 50 fF a side against the schematic's estimate of 4 fF, with the 12.7 fF between outp and outn counted twice in the differential mode, and the bank cannot take that back. The same extracted netlist with Cfix deleted by hand centres at bank code 3 at 15.05 GHz at tt and locks from 13.95 to 16.16 GHz (trim code 2, 4.85 mW). Cfix is now removed from the schematic and the layout, and the wide devices have fewer fingers (below). The extracted tank then carries 35.3 fF of wiring on outp and 34.4 fF on outn, 8.8 fF of it between them (``signoff extract signoff/ilfd.toml ilfd``). The ilfd bench has not been rerun on this extraction.
- **Tank wiring with Cfix removed and wide fingers.** Attempts, each from ``signoff extract signoff/ilfd.toml ilfd``:

  7. Fingers of about 8 µm and no Cfix: outp 61.0 fF, outn 39.9 fF. M1a's drain no longer reached the core row's track past M2's body pin, so outp went round a spine at the cell's edge.
  8. M1a and M1b 4.53 µm apart, so that their drains land on M2's drain and source verticals, and Rg2 and Rg4 2.4 µm apart, so that g2 and g4 pass clear of M1's body pins: outp 41.2 fF, outn 39.6 fF, 8.8 fF between them. g2 took 1.54 fF from outp and 0.89 fF from outn, because its track ran 0.5 µm above the outp track.
  9. The first track above the tank's pair is kept 2 µm from it: outp 40.8 fF, outn 39.9 fF, 8.8 fF between them, g2 0.95 fF to outp and 0.92 fF to outn.
  10. M3's drain and source exchanged in the layout, so that outp and outn take its inner strips and leave the guard ring to vss: outp 36.9 fF, outn 36.0 fF.
  11. The same for M1, whose outer strips now carry cm: outp 35.3 fF, outn 34.4 fF, 8.8 fF between them, g2 0.86 fF to outp and 0.95 fF to outn, cm from 17.6 to 18.5 fF. With M1's body pins at the cell's outer side, Rg2 and Rg4 need no extra gap.

  The drawn outp and outn are mirror images, and the 0.9 fF between their totals comes from their neighbours. From the drawn areas and perimeters with the extraction's substrate coefficients, about 17 fF a side goes to the substrate, 6 fF of it in the Metal1 strips of M1, M2 and M3, 5.6 fF in the Metal4 verticals between the bank, core and injector rows and 4.3 fF in the tracks. Of the 8.8 fF between outp and outn, 5.8 fF lies between the strips of M2 (1.16 fF a pair of 8 µm strips in Magic's extraction of the bare device). The other nets of the core moved from 25.2 to 18.5 fF (cm), 28.4 and 28.8 to 20.3 and 20.7 fF (gp, gn), 24.6 to 15.6 fF (g2) and 42.1 to 35.1 fF (g4), while ct stays near 44 fF.
- **Extracted cell four times slower to simulate.** Magic's extraction writes one device a finger, so the first layout gave 267 devices against 99 in the schematic, and the inject deck took 55.8 s of CPU for a 4 ns transient on the extracted cell against 13.2 s on the schematic. Without any wiring capacitor it still took 50.5 s, so the device count was the cause. The wide devices now have fingers of about 8 µm and the schematic's ng follows the drawing, with w and l unchanged (the tail units are back at 8.75 µm, one finger). The extraction held 133 devices against 98 in the schematic, and 167 once M3 and the bank switches went back to 2 µm fingers (below). The inject bench at tt then took 254 s of CPU on the extracted cell against 172 s on the schematic. With the kit's gate poly at 7 Ω a square (7.98 Ω at the high corner), a finger's gate RC is about 0.3 ps on M1 (8 µm by 0.45 µm, contacted at both ends), 1 ps on M3 (8 µm by 0.13 µm) and 5 ps on a tail unit (8.75 µm, contacted at one end).
- **Cross pair on 8 µm fingers lost a tenth of the swing.** With the wide fingers, the ilfd bench on the extracted cell (``signoff sim signoff/vielock.toml ilfd --corner tt,slow,fast``) trimmed at codes 4, 6 and 3, and the fast corner drew 6.23 mW. At bank 7 and tail code 2 the free-running tank (20 to 25 ns, tt, hand runs with the 60 fF load of the inject bench) swung 0.287 V a side on the former schematic and 0.259 V on the new one. Cfix alone made no difference, and restoring the fingers of M1 and M2 gave 0.262 V, while restoring M3's gave 0.285 V. M3 on 16, 8, 6 and 4 fingers gave 0.285, 0.273, 0.267 and 0.259 V, because the kit's model of a wide finger carries less current at the same bias, so the cross pair limits the swing earlier. M3 is back on 2 µm fingers.
- **Bank steps up to 1.4% with single-finger switches.** With Mb1 and Mb2 on one finger and Mb3 on two, the largest counted step was 1.22% at tt and 1.41% at slow (limit 1%), at the carry into bit 3. A single finger has a full drain on both sides, so the off capacitance of bits 1 and 2 grew against bit 3 and the binary weights no longer matched. The switches are back on 2 µm fingers, and the steps read 0.62%, 0.67% and 0.94%.
- **Trim code 5 at slow on the drawn tank.** With M3 on 2 µm fingers the extracted cell trims at codes 2, 5 and 1, so the row's four codes are exceeded at slow, where the peak detector in the tank trips near 0.35 V a side (locked swing at code 5). The base tail went from 66 to 80 units of Mvi (M4 100 µm), which costs about 0.4 mW at fast.
- **Injection phase wider on the drawn cell.** Removing the schematic's estimated wiring (4 fF on outp and outn, 2 fF on cm and g4, 3 fF on ct) moved the inject bench at tt from 68.18° to 75.92° (schematic, M2 from −37.8° to −46.8°), and the drawn cell reads 87.30°, 81.20° and 85.07° at tt, slow and fast (CI run of 940d574, extracted ILFD, the codes of the presets). M1 now leads the output by 52 to 56° against 30° on the schematic, while M2 and M4 lag by 29 to 33° and 22 to 25°. The drawn cell adds 18.5 fF of wiring on cm and about 20 fF on each M1 gate, and the share of each in M1's lead was not separated. The row stays pending, as it was on the schematic.
- **Gate column beside the body pin.** On the single 8.75 µm fingers of the tail units the gate column came 0.3 µm from the body pin's vertical, and the gate found no way down to the tail switch row. The column now keeps 0.35 µm.
- **outp shorted to vss (LVS).** Lengthening twin verticals to equal heights ran M1a's drain over M2's body pin. Twin verticals are now lengthened only where no other net lies.

Standby
-------

- **Standby power over the limit.** The core takes 2.364 mW in standby at tt against 2 mW (standby bench, schematic with the extracted ILFD, every code and enable at the levels that the RTL holds in standby). The plan gave the VCO, buffer and ILFD leakage alone and 1.0 mW to the rest. The split by block is pump 0.550 mW, VCO 0.694 mW, buffer 0.425 mW, bias 0.367 mW, ILFD 0.121 mW, reference buffer 0.069 mW, reference prescaler 0.100 mW and lockdet 0.037 mW. The pump keeps its 200 µA source and sink running into the dump node while it is tri-stated, so that cp_en steers a settled current, and its replica and dump amplifiers stay biased. The VCO and buffer keep their base dividers on vdd25, and the VCO its bank and varactor bias networks on vdd, with their tails off. The bench also read 1.964 mW at slow and 2.857 mW at fast. Meeting the row needs at least 0.36 mW less. The pump's source and sink could be switched off in standby, but cp_en rises with div_en at the release, so the pump would then start its current at the first comparison. A separate enable from the logic that rises with the tails would avoid that. The VCO's and buffer's dividers would need a switch to ground under the tails' enable, which must then settle within the eight-cycle wait. No change has been tried yet, and the row stays pending with this figure.
- **The ILFD never started in the first wake run.** Each tank took a single kick 0.2 ns after the tails' clk_ref8 edge, but vco_en, driven by an sg13g2_dfrbpq_1 into the VCO's enable switch, crossed mid-rail only 5.5 ns after that edge. The VCO started once its tail was up, while the ILFD showed only 20 mV of the VCO's own frequency, because its kick had decayed before its tail came on (hand run of the bench's deck at tt with a one-cycle wait, schematic with the extracted ILFD). The pump was then enabled with no feedback edge and drove vctrl from 0.58 to 1.12 V in about 10 ns. The tanks now take a kick every nanosecond.
- **Slow enable edge.** The VCO's enable switch loads vco_en heavily enough that a drive-1 flop takes 5.5 ns to mid-rail. The logic's output for vco_en should be buffered, or the wake loses that time. wake_ready counts from the clk_ref8 edge, so it includes the slope.
- **The ILFD does not start within two clk_ref8 cycles of the wake.** With a kick on each tank every nanosecond, the ILFD still carried only 22 mV at the VCO's own frequency 12.8 ns after the tails' edge (standby bench at tt, one-cycle wait), and 17 mV 25.6 ns after it (the bench's script run directly with ``--wait 2`` on the same header and netlist, schematic with the extracted ILFD). A short hand run of the bench's deck that saved the ILFD's nodes shows why. ilfd_en is up 0.5 ns after its edge, but 6 ns later the ILFD draws only about 25 µA from vdd and its centre tap sits at −0.19 V. The likely cause is in the netlist. In standby M9 holds M4's gate bias (vbp) at vdd, and on wake vbp has to come down across Cf (a 36.5 µm square MIM) from the bias current alone. vbp itself was not saved in that run. Whether it is up within the logic's eight cycles (102.4 ns) was not run, because that run costs about 80 minutes of CPU. In the same two-cycle run the VCO's swing settled to 0.380 V (within 5% from 20.9 ns after the tails' edge) at 15.56 GHz and vctrl 0.58 V, with the frequency still stepping up to 1.5 MHz a nanosecond, and the buffer to 0.448 V (from 20.4 ns). The fix is either a faster start of M4's bias (for example a stronger pull of vbp to its operating point for the first cycles of the wake) or a wake that waits for the ILFD, and the bench then needs its wait set to cover it.
- **No relock on transistors with the full wait.** ``make wake`` on commit f69a1a4 (tt, schematic with the extracted ILFD, 4807 s of CPU) released the dividers 102.4 ns after the tails' enable with the ILFD swinging 0.99 V but dividing by 3.20, the VCO still warming up (12.1 MHz a ns, swing falling 1.90% a ns), and no feedback edge at the PFD in the seven reference cycles after the release, while the pump drove vctrl to 1.13 V. The model's relock run assumes a locked ILFD and counting dividers at the release. The ILFD's slow tail bias after ilfd_en and the VCO's warm-up are the first suspects. No change has been tried, and the case is listed.
- **The logic's gate netlist from reset cost too much CPU.** A transistor run of the synthesised logic (1321 kit cells) from reset took 680 s of CPU for three clk_ref8 cycles at tt, 309 s of it in an operating point found only by gmin stepping, and reaching the settled standby takes about 28 cycles. The standby bench now walks those cycles on the netlist's function in Icarus and starts the transistor run from the resulting state, with every net and every flop's latch set by .ic, so that the operating point converges by Newton's iteration alone.
- **The whole gate netlist on transistors did not finish.** Started in the settled standby from the Icarus state, the transistor run of all 1321 cells of the logic as then synthesised cost about 2 s of CPU a time step and had not finished its three clk_ref8 cycles after 14 minutes of CPU, when the standby bench reached its 25-minute time-out at tt, so the bench gave no logic figure and no power_mw. Almost all of that work went into cells whose inputs never move in standby. The bench now simulates only the moving cone (the 15 cells with an input on a net that changes in the settled standby) on transistors and takes the other cells' leakage from the typical Liberty at their standby states. The whole-netlist run was removed, and the bench's time limit is back to 15 minutes.
- **vctrl drifts in the running part of the standby run.** The core runs locked for about 7.5 ns before the entry, but without phase lock, so its pump drives vctrl from 0.58 to 0.82 V at tt and the standby starts there. Holding vctrl with the preset fixture while cp_en is high stopped the transient at 0.58 ns with a time step too small on the VCO's varactor node (standby bench at tt, commit 25c3828). The fixture still lets go at 1 ps, and the bench prints vctrl at the entry.
- **Front-end wake bench: the running VCO still moved after 4 ns.** The wake bench's running run of 4 ns with the HBTs' thermal nodes preset stepped 2.1 MHz from one 1 ns window to the next at tt, and again 2.15 MHz after three runs, each started from the thermal rise extrapolated from the last. Saved runs showed three causes. The operating point with the bases kicked 50 mV apart puts the whole tail through one HBT, which heats it 0.6 K above the other. The kick's operating point also leaves the VCO's base bias (vbase, on a 20 µm square MIM) about 20 mV high. The ILFD's replica loop (vb1) keeps moving 2 to 5 mV a ns, and presetting it to its last value made the step 2.37 MHz. The running run now presets the thermal nodes, both base-bias networks and the VCO's bases with a 10 mV kick, and lasts 10 ns, where a 10 ns scratch run of the old deck stepped 0.4 MHz.
- **Front-end wake bench: leakage from the AC admittance.** The first version took each held node's conductance and capacitance from a 1 kHz AC point in standby and moved the node by (I/G)(1 − exp(−G·t/C)). At tt vb1 read −28 nF, because its loop is open in standby, and the bench stopped. Each AC point also redid the standby operating point, which took minutes. The bench now runs 100 µs of standby itself from the running voltages (39 s of CPU at tt) and reads the move at its end.
- **Front-end wake bench: early release.** To save CPU the wake run was paused 0.3 ns after each clk_ref8 edge and checked, so that div_en could rise on the next edge once the wake had settled. On the first resume, at 14.6 ns, ngspice stopped with "timestep too small" in the buffer's HBT (q.xrf.xbuf.xq2), after about 330 s of CPU. The run now keeps the logic's whole wait in one transient, about 130 ns at 24 s of CPU a ns (tt), so the bench takes about 58 minutes of CPU a corner.
- **Standby power, fixed.** The pump's legs now switch on legs_en (vco_en), the VCO's and buffer's base dividers and the VCO's bank offsets switch with their tails, the peak detector's 50 µA is cut at its diode and the ILFD keeps only its bias loops. The standby bench, now entered from a running lock and with the logic counted, read 1.319 mW at tt (analog 1.292 mW, logic 0.027 mW without its clock tree) on commit 77999ba (``signoff sim signoff/vielock.toml standby --corner tt -j 1``, schematic with the extracted ILFD).
- **Whole-core wake stopped at the buffer.** ``make wake`` on commit 27b9391 (tt, schematic with the extracted ILFD, every standby change merged) stopped 1.2 ns after the tails' enable, 9.03 ns into its wake transient, with "timestep too small" in the output buffer's HBT xq2. In standby the buffer's base divider is open at its lower leg, so its bases float to 2.4998 V and its emitters to 2.00 V, and at the wake they fall while the tail comes on. A copy of the same deck with Gear integration ran past 12 ns, so the stop is the trapezoidal rule on that fast fall, but the standby state is also wrong in itself: the lv tail switch under the emitters sees 2.0 V, above the 1.32 V that an lv device may see, and the VCO's emitters sit at 2.02 V in the same way.
- **Front-end wake bench too dear for CI.** Its wake keeps the logic's whole wait in one transient, about 130 ns at 24 s of CPU a nanosecond, so a corner costs about 58 minutes of CPU and the three corners about 175, against CI's whole budget of 200. The bench runs outside CI (``make wake-front``) until its cost comes down, for example by counting the feedback in a lighter deck of the divider chain alone.
- **Base dividers switched at the top, not merged.** An hv pMOS header above each base divider of the VCO and the buffer, its gate pulled up to vdd25 by 500 kΩ and pulled down by an hv nMOS on the enable, put the bases at vss in standby and removed the lv stress on the tail switches. The header's gate then turned off with a time constant near 100 ns, and the standby bench, which averages from 13 ns after the entry, read 0.426 mW in the buffer, 0.560 mW in the VCO and 2.0005 mW in all (``signoff sim signoff/vielock.toml standby --corner tt -j 1`` on a branch of commit c1535fc, 488 s of CPU). A gate driven through two small hv inverters was tried next and taken back the same session. The bottom switches stay, with their floating bases and the lv stress noted above, until a header that turns off within a few ns is sized and the wake rerun.
- **Base dividers switched at the top by a level shifter (fixed).** Each header's gate now comes from a cross-coupled hv level shifter on vdd25, which turns it off about 1.3 ns after the enable falls with no static current (hand run of the shifter and the VCO's divider at tt, ss at −40 and 125 °C, and ff). In the first transient with it the emitters stayed near 1.4 V after the bases had fallen to 0 V, because the open tail switch leaves the emitter node floating, which reverse-biases the HBTs' base-emitter junctions by about 1.4 V. A 1/0.45 µm hv nMOS on each emitter node, on the shifter's output, takes them to 0 V. The standby bench at tt then read 1.3274 mW (analog 1.3002 mW, VCO 0.2948 mW, buffer 0.0006 mW, logic 0.0273 mW; ``signoff sim signoff/vielock.toml standby --corner tt -j 1`` on the tree of commit afb5168 before its filter change, which carries no current in standby; schematic with the extracted ILFD, 314 s of CPU). standby_lv_stress leaves the pending list.
- **Standby bench stopped on resuming.** With the bases falling to 0 V, the standby bench's interactive run, paused after three clk_ref8 cycles of standby and resumed because the power had not settled (1.53 and 1.30 mW in its second and third cycles), stopped at once on resuming with "timestep too small" at the VCO's base (commit 67e0a90 at tt). A pause in ngspice interrupts the Newton iteration in progress ("Too many iterations without convergence" at the pause), and the resume then starts from that point. The bench now runs one transient to eight cycles after the entry and takes the figure from the first cycle count at which the power has settled, as before.
- **Whole-core wake: dividers right, corrections not shown (fixed).** ``make wake`` on commit afb5168 (tt, schematic with the extracted ILFD) ran the whole core from a running state through standby and the logic's full wait to 20.5 reference cycles after cp_en. The VCO, ILFD and buffer were ready 94.5 ns after the tails' edge, 7.9 ns inside the wait, the ILFD divided by three from 6.3 ns, and every feedback period after the release spanned 23.98 to 24.00 VCO periods, eight to a clk_ref8 cycle. The bench then failed on its last figure: correction_right needs 21 phase errors after cp_en and the run gave 20, so the bench stopped with a ValueError instead of listing the figure as not taken. The run now lasts one reference cycle more and a short record is listed as a problem. Judged over 19 cycles from the saved record, the correction reads 0: the run holds vctrl at 0.58 V, the standby bench's lock voltage, which in the preset band puts the VCO at 15.118 GHz, 0.79% above 15 GHz, so the pump first removes that frequency error (vctrl down 372 mV, feedback period from 1.587 to 1.603 ns) while the phase error stays between −721 and −727 ps. A real wake resumes at the vctrl that the loop held, so the bench needs the lock voltage of its own band before the correction can be judged. The standby and wake benches now take the band and vctrl where the loop bench locks (band 6 at 0.596 V at tt). ``make wake`` on commit e745572 then met all three rows: ready 42.8 ns after the tails, 8 feedback cycles in every clk_ref8 cycle, and a phase error of 458 ps at the pump's enable falling to 247 ps 20 cycles later while vctrl rose 221 mV (6898 s of CPU).
- **First feedback edge after the release late at slow.** The front-end wake bench at slow (``signoff sim benches/wake.toml wake --corner slow -j 1`` on commit e29fdfd) counted 7 and 8 feedback cycles in the two clk_ref8 cycles from the release, where its row asks for 8 in each. The TSPC stage's output was parked high by the clock gate, so after the release it first had to fall (1.02 ns) and then rise (1.73 ns), beyond the first 1.6 ns period, and the eighth rising edge of the first window landed 0.12 ns after its end. When that edge comes depends on the phase of div12 against clk_ref8, so a parked-high output gives 7 or 8 by chance at any corner. The logic accepts 7 to 9 a cycle, so the wake itself would go on. Attempts:

  1. A 1/0.13 µm pMOS pulling the stage's z to vdd while en is low, so that the output parks low. The divider bench at tt then read prescaler_gate 0 (``signoff sim signoff/vielock.toml divider --corner tt,slow,fast -j 3`` on commit 2584393), and the change was reverted. Reading the saved record of the same bench later showed why. The prescaler's first stage x1 is the same tspc_div2 cell, with the latched count enable on its en, so the park also acted inside the prescaler at every stop: at the second stop (fb high) q0 fell at 76.760 ns, 0.21 ns after the gated clock's last fall and with no clock edge, and the count rippled from 7 to 0. The first stop had met q0 already low. It was not a timing window of the prescaler's gate.
  2. The park again, at 0.5/0.13 µm (M24), and the prescaler gating x1's clock with its own NAND and inverter (M12 to M17), with x1's en tied high so that its park never acts. The divider rows hold at every corner (tt delay 470.9 against 469.6 ps, prescaler 13 µW more, fb to q0 66 to 95 ps longer), and the front-end wake bench counted 8 and 8 at slow and tt, with the first transition of the prescaler 0.99 and 0.70 ns after the release edge (``signoff sim benches/wake.toml wake --corner X -j 1`` on commit 01ee452, 2030 and 1979 s of CPU). With in on top of the NAND's stack, the divider transient at slow stopped at 61.577 ns with "timestep too small", so enl sits on top. This is kept.
  3. A latch inside the TSPC stage that takes en only while clk is low, so that a release never cuts a clock pulse. The first feedback period became whole (1.60 ns against 1.54 ns in a hand run at slow with en released while clk was high), but the first edge came up to one div12 period later (0.74 ns in that run), which uses most of the count's margin at slow, and the divider transient at tt stopped at the prescaler's restart with "timestep too small" (commit cab7a73). It was reverted. A release while div12 is high still shortens the first feedback period (1.31 ns at slow in attempt 2's run), which the logic's count, opened a whole cycle after the release, does not see.
- **VCO 0.2% high after the wake at fast: the code drive, not a held node (fixed).** The front-end wake bench at fast read the VCO 0.204% above its frequency before standby at the release on commit e29fdfd (band 9, 0.73 V), and +0.200% on commit e745572 (band 10, 0.642 V, 15.0187 against 14.9888 GHz, ``signoff sim benches/wake.toml wake --corner fast -j 1``, 2608 s of CPU). Hand runs of copies of the bench's decks at fast ruled out the held nodes. With ibf held at its running level through the wake the VCO read 15.019 GHz, and with vtune, vcomp, vmid, vb1, vb2 and vbp held at their running means 15.020 GHz. The thermal nodes and the VCO's base bias matched their running values within 0.03 K and 0.02 mV. A running run carried to 60 ns settled at 14.987 GHz, and showed that the "8.5 mV low" vb1 was a peak of the replica loop's ring (±9 mV about 1.591 V). The running run drives the band codes from ideal sources and the wake run through sg13g2_buf_1 cells. With its codes through the same cells the running VCO read 15.022 GHz (+0.235%), and the ILFD's codes made no difference. Nothing in the VCO held the band lines at RF ground, so the switch and tail gates on them followed the tank through a logic cell's output resistance. The band lines are now decoupled inside the VCO by 1 pF each (CD0 to CD3, 26 µm square MIM), which brought a hand run with buffered codes to +0.012%. The wake bench then read −0.0155% and ready 33 ns at fast (2326 s of CPU) and −0.056% and ready 53 ns at tt (1919 s), on commit a1244d5, and the vco bench meets and misses the same rows as before at every corner (584, 431 and 600 s of CPU at tt, slow and fast). The vco and loop benches drive the codes from ideal sources, so the capacitors do not change their figures, and the logic's flops now see the same VCO as those fits.
- **Front-end wake bench: running run not settled at fast.** At fast the running run still stepped 0.71 MHz from one 1 ns window to the next at 10 ns (limit 0.5), so the bench gave no row there, on commits e745572 and a1244d5 alike. The 60 ns hand run showed the step at 0.37 MHz at 12 ns and below 0.2 MHz from 14 ns. The running run is now made again from the start at 14 and then 20 ns while the step is above the limit.
