Design review
=============

The plan was reviewed before any circuit was designed, and again later by reading the plan and the specification. Each fault below was worked as a concrete case. The table keeps the failing case, its severity, what was done, and the bench or run that covers it. A case whose part is not built yet names the work that will bring its test, and stands in signoff/pending under that part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PFD of kit flip-flops is blind for 0.76 of the period at ss, 1.14 V, 125 °C, and then has a second stable point half a period off.
     - serious
     - Reset-flip-flop PFD of our own fast flip-flops, blind time at most 0.35 of the period.
     - pfd bench, row pfd_blind_time at every corner (the slow corner is ss, 1.14 V, 125 °C). The mean-charge sweep and the cold start from several phases come with the pfdcp bench and the model.
   * - R2
     - A complementary ILFD with a pMOS tail leaves the tail in triode at 1.14 V.
     - serious
     - nMOS cross pair on the coil, with M4 and its array feeding the centre tap.
     - inject bench prints the least Vsd of M4, row ilfd_m4_headroom at every corner. The crossing at ss, 1.14 V, −40 °C comes with the crossings target.
   * - R3
     - One bank setting covers about 7.8%, so an 18% locking range has no basis.
     - serious
     - 3-bit cmim bank in the ILFD, centred by counting, at least 10% range for each code.
     - ilfd bench (lock edges after trim and centring) and the logic bench case with an unreachable centre, both with their parts.
   * - R4
     - A 32-cycle count window cannot tell lock from a loop 100 MHz off or half a period off.
     - serious
     - Lock from the PFD through lockdet, with a background count.
     - logic bench cases, with the logic.
   * - R5
     - 0.6 V made from a beta-multiplier current in rppd moves from 0.42 V to 0.91 V over temperature, and the loop gain with it.
     - serious
     - Bandgap in the bias block gives 0.6 V ±2%.
     - bias bench, row bandgap_output at every corner.
   * - R6
     - The loop-gain budget left out KVCO's f³ term and varactor oxide spread.
     - serious
     - Nominal bandwidth raised to 3.9 MHz (R1 6.4 kΩ).
     - vco bench prints KVCO over the lock window. The model's bandwidth rows come with the model.
   * - R7
     - A 256-cycle count of clk_fb8 resolves 59 MHz and can leave vctrl beyond the pump's compliance.
     - serious
     - The feedback prescaler is stopped and read, so a 128-cycle count resolves 15 MHz.
     - prescaler stages readable in the divider bench. vctrl after lock comes with the model, and the pfdcp sweep at 0.33 to 0.87 V with that bench.
   * - R8
     - The two-count KVCO fallback read 0, 293, 586 or 879 MHz/V and broke the cold-start budget.
     - serious
     - Dropped.
     - vco bench prints KVCO.
   * - R9
     - Standby during a band count kept a wrong band, and entering standby raised a false loss of lock.
     - serious
     - Standby aborts calibration and marks the codes invalid. The lock detector is frozen around standby.
     - logic bench cases, with the logic.
   * - R10
     - The whole transistor loop takes about 38 minutes a corner and 5.5 GB of waveforms.
     - serious
     - 0.3 µs from vctrl within 0.5% of lock, saving only the PFD inputs, vctrl, the supply currents and the VCO output. CPU time is recorded.
     - loop bench: rows lock_ratio_tt and lock_correction_tt, and its cpu_s figure; the whole transistor runs of ``make loop-full`` at tt took 6561 and 7574 s of CPU (see the README).
   * - R11
     - CI needed about 278 CPU-minutes by the plan's own numbers.
     - serious
     - Short benches and faults aimed at short benches.
     - CI log. The time of each bench is recorded in the README.
   * - minor
     - npn13G2 is rated 1.6 V collector to emitter.
     - minor
     - VCO swing near 0.5 V per side, base bias following vdd25.
     - vco bench prints vce_peak_v.
   * - minor
     - The buffer's load was not stated.
     - minor
     - 60 Ω and 100 fF per side in three RC sections, 0.3 V zero-peak at its far end.
     - vco bench prints buffer_swing_v.
   * - minor
     - The jitter estimate's pump term was low.
     - minor
     - Estimate raised to 310 fs in total.
     - model noise budget, with the model.
   * - minor
     - With a long reset pulse, 30 ps of static phase error allows only 5 to 7% pump mismatch.
     - minor
     - Fast PFD with a short reset pulse.
     - pfd bench prints reset_ps. The static phase error row comes with the pfdcp bench.
   * - minor
     - The logic's power never appears in a transistor bench.
     - minor
     - Power figures say so, and the flow reports the logic's power.
     - flow, with the logic.
   * - minor
     - Relock and cold start were timed against zero phase error.
     - minor
     - Both are timed to 20 ps of the settled phase.
     - model, with the model.

Second review
-------------

A second reading of the plan and the specification found four more cases. Each was checked with the shortest run that shows it, or, where its part is not built, written into that part's rules.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band is searched at one temperature and kept through bursts while the die warms or cools. If the search at −40 °C leaves vctrl near the top of the window, the tank's drift may take the lock point past the pump's compliance at 125 °C.
     - serious
     - The vco bench chooses the band at each temperature extreme and finds the lock vctrl at the other. At tt the band chosen at −40 °C locks at 0.693 V at 125 °C, and the band chosen at 125 °C locks at 0.514 V at −40 °C. The lock point moves about 0.18 V over the range, so a band search that ends near 0.77 V at −40 °C would leave vctrl near 0.95 V when hot. Temperature-compensated varactor bias is not built yet.
     - vco bench, rows vctrl_cold_band_hot and vctrl_hot_band_cold (0.33 to 0.87 V) at every corner, over targets across the output range. With the falling varactor reference and the 30 µm compensation group they pass at every corner (0.421 to 0.828 V in the CI run of the README's table).
   * - S2
     - A lock detector that samples UP and DN only with the delayed reference cannot see an early feedback edge, because DN has already fallen when it samples.
     - serious
     - lockdet samples UP with the delayed reference and DN with the equally delayed feedback edge, and ORs the two.
     - pfd bench, rows lockdet_late, lockdet_early and lockdet_quiet (±100 ps flagged, 0 and ±20 ps clear) at every corner.
   * - S3
     - The background count gate can sit on a feedback edge in a healthy lock, and jitter then reads 2047 or 2049 and raises a false loss of lock.
     - serious
     - Loss of lock only for a difference of two or more counts. The rule is in the sequencer notes.
     - logic bench, with the logic.
   * - S4
     - Standby is taken only in lock or during calibration, so a request after a failed band search or a lost lock leaves about 44 mW running.
     - serious
     - Standby is accepted in every state, and the codes stay valid only when the loop was locked on entry. The rule is in the sequencer notes.
     - logic bench, with the logic.

Review of the first landing
---------------------------

The landed transistor loop was read as a designer would read it: netlists, benches, the CI record and the whole transistor run, with hand calculations and a few short runs of the landed decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The three injection currents summed to 86 to 118 µA against 1.4 to 1.6 mA of oscillation current on a 4 nH tank, about 2 to 3% of locking range where the row needs about 7% at the calibrated code.
     - serious
     - 6 nH coil, M1 widened to 48 µm and M2 to 40 µm, every tail unit that is on driven from M4's gate, a 4-bit bank. Five attempts are recorded in the failure notes.
     - ilfd bench (trim and centring as the logic does them, lock edges by bisection), rows ilfd_lock_low and ilfd_lock_high at every corner; ``make crossings-ilfd``.
   * - L2
     - At code 6 the tank swung 162 mV at fast against a 240 mV trip, because M1's ohmic load rose as its gate sat at a fixed share of vdd25.
     - serious
     - M1's gate from a replica that holds its conductance against an rppd, and a larger base current in M4.
     - ilfd bench, row ilfd_trim_code (at most code 4).
   * - L3
     - The band 7 to 8 step was 196 MHz against about 140 MHz elsewhere, and 165 K of drift took vctrl to 0.17 to 0.96 V.
     - serious
     - A falling varactor reference from the bias block into an rppd on the 2.5 V side drives a compensation varactor group, and the bank's upper bits were trimmed.
     - vco bench, drift rows over the whole output range at every corner, and vco_band_step_ratio.
   * - L4
     - Four 19.6 kΩ feeds into the varactors cost about 13° of margin, and the loop calculation left out R3 and C3.
     - serious
     - 4 kΩ feeds (pole near 95 MHz at tt), a filter retuned to R1 6 kΩ, C1 80 pF, C2 0.2 pF, R3 1 kΩ, C3 0.1 pF, and the full filter impedance in model/loop.py with a hand-computed test.
     - vco bench row vco_control_pole; model bench rows bandwidth_min, bandwidth_max and phase_margin at every corner with the measured control port.
   * - L5
     - KVCO at the lock point spanned 403 to 610 MHz/V over corners and landings.
     - serious
     - One tuning reference that follows the varactors' threshold, and the temperature compensation of L3.
     - vco bench row vco_kvco_spread (±12%); the model's bandwidth rows with the band that the search chooses.
   * - L6
     - The settling run still drifted 0.59 ps every ten cycles where it took its settled figure, and its model lacked the control-port lag, the gain over the excursion and the pump's offset.
     - serious
     - The settling run goes on until its drift is below 0.1 ps over ten cycles and prints its static error; the fit measures the port's network and lag, a cubic tuning curve and the pump's charge a cycle.
     - loop bench, rows lock_settled and settling_drift.
   * - L7
     - The pump delivered about 4 to 5 fC a cycle in lock, most of the 30 ps static error budget.
     - serious
     - Up driver matched to the down driver, sources, sinks and replicas twice as long and wide. The divider's 106 ps feedback edge, found later to add about −58 ps, is squared by a copy of the reference buffer.
     - pfdcp bench, rows static_phase_error (16 samples at every corner) and pump_net_charge; loop bench, row lock_settled.
   * - L8
     - The preset settled through about 68 kΩ into 44 pF, some 12 µs to 10 mV.
     - serious
     - A unity-gain follower from vbg drives both the pump output and C1's node during preset.
     - cp bench with the real bias, row preset_settling; planted fault preset_misses_c1.
   * - L9
     - The lock detector was tested quiet at ±20 ps while the static phase error may reach 30 ps.
     - minor
     - The quiet case moved to ±30 ps. No circuit change was needed.
     - pfd bench, row lockdet_quiet at every corner.
   * - L10
     - Peak Vce reached 1.611 V at fast and no row judged it.
     - serious
     - 6.7% less tail at bands 0 to 7 and the tail from the bandgap.
     - vco bench, row vco_vce_peak at every corner.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the tail from the beta multiplier and M1's overdrive held, a trim at 125 °C left 0.06 to 0.075 V at −40 °C.
     - serious
     - Tail from vbg over an rppd inside the ILFD, M1's conductance held against an rppd.
     - ilfd bench drift rows (codes from one temperature end, run at the other, lock and at least 0.15 V left).
   * - C2
     - A 6 nH tank with little MIM drifts about 1.1% over temperature, and loss of lock reran only the band search.
     - serious
     - MIM kept in the tank and the bank, and loss of lock reruns trim, centre and band.
     - ilfd bench drift rows; logic bench case for an ILFD that loses lock through drift.
   * - C3
     - A falling varactor reference on vdd needs 1.17 to 1.27 V at −40 °C.
     - serious
     - The falling current runs into an rppd on the 2.5 V side inside the VCO.
     - vco bench drift rows at every corner's supply.
   * - C4
     - 90 ns of transistor loop costs 33 to 38 CPU-minutes, and a window before the first zero crossing passes a model without the port's lag.
     - serious
     - Agreement judged on the vctrl kick, the ramp, frequency against vctrl with its lag and the phase error (measure/agreement.py, with tests that a 25% gain error and a missing lag fail).
     - loop bench (benches/model.py --loop), row model_agreement at every corner; the attempts and their figures are in Design failures, under Model bench.
   * - C5
     - Six tail units on M4's AC-coupled gate, on or off, lowered its coupling from 0.53 to 0.38.
     - serious
     - A unit takes its gate from M4's gate only while on, and is parked off that node otherwise.
     - inject bench (three injection currents) and the ilfd bench's range.

Review of the built design
--------------------------

The built design was read across the whole IP for one kind of fault at a time: the RF blocks, standby and wake, the loop and its model, and the logic with its flow. The rows below are the findings on standby and wake and on the RF blocks, with the change made for each and the run that covers it. A row whose fix did not meet its limit says so, and its figures stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Standby switched off the ILFD's replica and tail loops, so vb1 fell to 0.32 V and vb2 to 0.08 V, the injectors were dead at the release and the ILFD ran free at 3.2 VCO periods a period in the transistor wake.
     - serious
     - Standby parks only M4's gate line (M7 a series switch, M9 parks vb4) and the tail units on it. The replica loop, the tail loop and M2's bias stay on, and Cw returns the charge that the gate line gives back at the release (ILFD, Standby).
     - wake bench at every corner (ILFD ratio at the release and the time until it divides by three), benches/ilfd_wake.py for the block alone, and ``make wake``.
   * - B2
     - The wake raised div_en and cp_en on the same edge, so the pump ran with no feedback edge and only the 2047-cycle lock wait ended a failed wake.
     - serious
     - The dividers' bias comes on with the tails (ilfd_en) and div_en gates only the TSPC stage's clock, eight clk_ref8 cycles after the tails. Two one-cycle counts of the feedback prescaler must read 7 to 9 each and 15 to 17 together before cp_en, or the codes are marked invalid and the calibrations rerun at once (Sequencer and calibration, Wake).
     - logic bench cases wake_healthy, wake_no_feedback, wake_slow_feedback, wake_fast_feedback, wake_ilfd_by_4, wake_manual and standby_check; the wake bench's feedback count; ``make wake``.
   * - B3
     - Standby read 2.364 mW at tt against 2 mW, in currents that the wake does not need: the pump's legs into the dump node, the VCO's and buffer's base dividers, the peak detector's bias and Mo2 through Rl2.
     - serious
     - The pump's legs switch on legs_en (vco_en), the base dividers switch with their tails through a level-shifted header, with bases and emitters pulled to 0 V, the VCO's bank offsets switch with its tail, the peak detector's 50 µA is cut at its diode, and the ILFD's o1 stays regulated by its loop. The logic's own supply is counted in the figure (Standby and wake).
     - standby bench at tt, entered from a running state, each block's share and the logic printed apart; row standby_power.
   * - B5
     - The VCO's tail mirror passed the bias block's flicker noise unfiltered: −86 dBc/Hz at 1 MHz in the noise budget's run.
     - serious
     - M2's and M4's gates take a filtered node, 250 kΩ into 20 pF (about 26 kHz), bypassed while the ILFD calibrates so that it is charged before the band search. The filter stays on its diode through standby, because an open filter would lose 24.5 mV in 100 µs to M2's gate leakage. vco_en reaches the tail switch through a local two-stage buffer (Design failures, VCO and buffer).
     - ``make noise`` (VCO term and total), vco bench at every corner, wake bench (VCO offset at the release).
   * - B6
     - The floating-source injector switched instead of mixing, and the three injections read 87.3, 81.2 and 85.1° apart at tt, slow and fast (at most 30°).
     - serious
     - The phasors were traced to the common node cm: M1's odd injection follows its even 2f and M2's and M4's follow its odd 2f, both through cm's own impedance, so its lag turns them apart (ILFD, Injection phase and Common node trials). M1 at 0.47 V of overdrive was tried and reverted; Rcm (120 Ω from cm to ct) and a 40 fF top bank bit were kept, and every ILFD row holds at every corner. The spread still reads 84.6, 75.4 and 92.3°. A coil on cm met the limit in hand runs but was not adopted (Design failures, ILFD and peak detector).
     - inject bench at every corner on the re-extracted cell, the ilfd bench's rows, ``signoff run signoff/ilfd.toml``; the fault m2_gate_wrong_phase now patches the drawn cell too. injection_phase and the fault stand in signoff/pending.
   * - B7
     - The inject bench subtracted a copy with DC inputs, which kept every term even in the input (46% of M1's reading and 30% of M2's at tt), and read M4 without the tail units that are on.
     - serious
     - The reference copy is driven with the input inverted and its tank nodes forced to the DUT's, and the injection is half the difference (measure/injection.py). M4 is summed with the units that are on. At tt the earlier reading is printed beside the new one.
     - inject bench at every corner; tests/test_injection.py plants an even-order term, an inverted sign and a unit that is on.
   * - B9
     - The peak detector's trip was ib/5 across R1, and ib runs from 32.7 to 82.7 µA at the crossings, so the trip moved from 176 mV to above 350 mV.
     - serious
     - The detector's reference is vbg held across R6, an rppd of R1's width, by a small loop, so the trip is vbg times R1 over R6. The detector draws about 50 µA from vdd instead of 85 µA.
     - peakdet bench at every corner (rows peakdet_trip_low, peakdet_trip_high and the two temperature rows) and at the crossings, and the peakdet_bias deck of benches/crossings.toml fed from the bias block's own ib_pd and vbg at the four crossings.
