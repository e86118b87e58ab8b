Crossings
=========

CI signs every block off at three corners: tt, slow (ss, 1.14 V, 125 °C, wcs passives) and fast (ff, 1.26 V, −40 °C, bcs passives). The specification's ranges also allow the four crossings below, where process, temperature, supply and passives pull against each other. We run the shortest bench of each block once at each crossing, outside CI, and keep what fails there as a row or in the pending list.

==================  =======  ======  ======  ========  ===
Crossing            Process  vdd     Temp    Passives  HBT
==================  =======  ======  ======  ========  ===
slow_cold           ss       1.14 V  −40 °C  wcs       wcs
fast_hot_low        ff       1.14 V  125 °C  bcs       bcs
slow_fast_passives  ss       1.14 V  25 °C   bcs       wcs
fast_slow_passives  ff       1.26 V  25 °C   wcs       bcs
==================  =======  ======  ======  ========  ===

vdd25 is 2.375 V at the first three and 2.625 V at the last. The corners are defined in benches/crossings.toml, which includes the project's configuration, so every bench and row is judged as in CI.

Runs
----

``make crossings`` runs every bench of CROSSING_BENCHES (Makefile) at the four crossings, two simulations at a time and without mismatch samples::

    signoff sim benches/crossings.toml BENCHES --corner CROSSINGS --samples 0 -j 2 --out build/crossings

For the figures below each bench ran once a crossing in its own process, with ``signoff sim benches/crossings.toml BENCH --corner CROSSING``, so that the CPU time of each run could be read. The divider ran first, on commit 5bd473f, as one run of all four crossings. The peak detector ran on 3613818, after its mend. The other benches ran on 54f4ff9 to a3abaa8, after the frozen VCO and pump designs were merged, with the same netlists, except cp and pfdcp, which ran on 30e6222 with their instances updated. Every figure comes from the schematic. The vco bench takes the ILFD codes of the locked corner with the same process (benches/presets.py).

Results
-------

Figures carry the names that the benches print, and CPU is the user and system time of the whole run.

.. list-table::
   :header-rows: 1
   :widths: 10 16 40 40 8

   * - Bench
     - Crossing
     - Figures
     - Rows missed
     - CPU (s)
   * - vco
     - slow_cold
     - f_low_ghz 13.1, f_high_ghz 15.37, kvco_spread_pct 22.9, lv_stress_v 1.342, buffer_swing_v 0.3453
     - vctrl_cold_band_hot_high 1.054 V; vctrl_hot_band_cold_low 0.1689 V; vco_lv_stress 1.342 V; vco_kvco_spread 22.9 %
     - 500
   * - vco
     - fast_hot_low
     - f_low_ghz 14.16, f_high_ghz 16.32, kvco_spread_pct 5.568, lv_stress_v 1.321, buffer_swing_v 0.4185
     - vctrl_cold_band_hot_high 0.873 V; vco_lv_stress 1.321 V; vco_band_step_ratio 1.452
     - 532
   * - vco
     - slow_fast_passives
     - f_low_ghz 14.05, f_high_ghz 16.17, kvco_spread_pct 15.12, lv_stress_v 1.426, buffer_swing_v 0.3744
     - vctrl_cold_band_hot_high 1.098 V; vctrl_hot_band_cold_low 0.1064 V; vco_lv_stress 1.426 V; vco_kvco_spread 15.12 %; vco_band_step_ratio 1.335
     - 705
   * - vco
     - fast_slow_passives
     - f_low_ghz 13.22, f_high_ghz 15.52, kvco_spread_pct 10.29, lv_stress_v 1.267, buffer_swing_v 0.3962
     - vco_band_step_ratio 1.359
     - 628
   * - inject
     - slow_cold
     - spread_deg 101.34 (codes 5/0, the bench's own calibration for 15.1 GHz)
     - injection_phase 101.34 deg
     - 222.7
   * - inject
     - fast_hot_low
     - spread_deg 68.29 (codes 5/0, the bench's own calibration for 15.1 GHz)
     - injection_phase 68.29 deg
     - 224.7
   * - inject
     - slow_fast_passives
     - spread_deg 75.59 (codes 10/0, the bench's own calibration for 15.1 GHz)
     - injection_phase 75.59 deg
     - 214.6
   * - inject
     - fast_slow_passives
     - spread_deg 99.47 (codes 3/1, the bench's own calibration for 15.1 GHz)
     - injection_phase 99.47 deg
     - 195.6
   * - ilfd
     - slow_cold
     - trim 0, bank 7, lock_low_ghz 13.892, lock_high_ghz 15.915, bank_step_max_pct 0.254, ilfd_power_mw 4.07, m4_vsd_min_v 0.371, drift cases held
     - none
     - 267.7
   * - ilfd
     - fast_hot_low
     - trim 0, bank 8, lock_low_ghz 14.151, lock_high_ghz 15.753, bank_step_max_pct 0.170, ilfd_power_mw 4.92, m4_vsd_min_v 0.400, drift cases held
     - none
     - 241.5
   * - ilfd
     - slow_fast_passives
     - trim 0, bank 12, lock_low_ghz 14.023, lock_high_ghz 15.788, bank_step_max_pct 0.781, ilfd_power_mw 4.64, m4_vsd_min_v 0.371
     - none
     - 150.6
   * - ilfd
     - fast_slow_passives
     - trim 1, bank 4, lock_low_ghz 13.785, lock_high_ghz 16.058, bank_step_max_pct 1.226, ilfd_power_mw 5.13, m4_vsd_min_v 0.598
     - ilfd_bank_step 1.226 %
     - 169.4
   * - peakdet
     - slow_cold
     - trip_mv 239.45
     - none
     - 115
   * - peakdet
     - fast_hot_low
     - trip_mv 257.42
     - none
     - 127
   * - peakdet
     - slow_fast_passives
     - trip_mv 247.27
     - none
     - 119
   * - peakdet
     - fast_slow_passives
     - trip_mv 249.61
     - none
     - 121
   * - divider
     - slow_cold
     - ratio 8, duty_pct 51.9, gate_ok 1, div_power_mw 3.261
     - none
     - 529 for the four
   * - divider
     - fast_hot_low
     - none: ngspice stopped at 61.577 ns (Timestep too small)
     - every divider row not measured
     -
   * - divider
     - slow_fast_passives
     - ratio 8, duty_pct 51.66, gate_ok 1, div_power_mw 3.168
     - none
     -
   * - divider
     - fast_slow_passives
     - none: ngspice stopped at 61.577 ns (Timestep too small)
     - every divider row not measured
     -
   * - cml_toggle
     - slow_cold
     - f_toggle_min_ghz 1.589, f_toggle_max_ghz 7.938
     - none
     - 43
   * - cml_toggle
     - fast_hot_low
     - f_toggle_min_ghz 1.653, f_toggle_max_ghz 8.648
     - none
     - 59
   * - cml_toggle
     - slow_fast_passives
     - f_toggle_min_ghz 1.141, f_toggle_max_ghz 9.156
     - none
     - 61
   * - cml_toggle
     - fast_slow_passives
     - f_toggle_min_ghz 0.7562, f_toggle_max_ghz 8.852
     - none
     - 64
   * - pfd
     - slow_cold
     - blind_ratio 0.3047, dead_zone_ok 1
     - lockdet_quiet 0
     - 218
   * - pfd
     - fast_hot_low
     - blind_ratio 0.2031, dead_zone_ok 1
     - none
     - 217
   * - pfd
     - slow_fast_passives
     - blind_ratio 0.3086, dead_zone_ok 1
     - lockdet_quiet 0
     - 207
   * - pfd
     - fast_slow_passives
     - blind_ratio 0.168, dead_zone_ok 1
     - none
     - 201
   * - cp
     - slow_cold
     - leak_na 0.003067, preset_settle_us 1.697
     - preset_settling 1.697 us
     - 43
   * - cp
     - fast_hot_low
     - leak_na 2.572, preset_settle_us 0.312
     - none
     - 32
   * - cp
     - slow_fast_passives
     - leak_na 0.004892, preset_settle_us 0.8193
     - none
     - 34
   * - cp
     - fast_slow_passives
     - leak_na 0.07333, preset_settle_us 0.3088
     - none
     - 36
   * - pfdcp
     - slow_cold
     - no figures: Error: Transient op failed
     - reference_spur not measured; reference_spur_stretch not measured; pump_net_charge not measured
     - 67
   * - pfdcp
     - fast_hot_low
     - spur_dbc -72.92, charge_max_fc 0.5889
     - none
     - 108
   * - pfdcp
     - slow_fast_passives
     - spur_dbc -66.3, charge_max_fc 2.041
     - pump_net_charge 2.041 fC
     - 151
   * - pfdcp
     - fast_slow_passives
     - spur_dbc -82.37, charge_max_fc 0.9617
     - none
     - 118
   * - bias
     - slow_cold
     - vbg_min_v 0.5927, vbg_max_v 0.6038, ib_min_ua 32.71, ib_max_ua 57.93, startup_ok 1
     - none
     - 6
   * - bias
     - fast_hot_low
     - vbg_min_v 0.5928, vbg_max_v 0.6018, ib_min_ua 67.78, ib_max_ua 82.72, startup_ok 1
     - none
     - 6
   * - bias
     - slow_fast_passives
     - vbg_min_v 0.5888, vbg_max_v 0.6044, ib_min_ua 54.35, ib_max_ua 69.49, startup_ok 1
     - none
     - 5
   * - bias
     - fast_slow_passives
     - vbg_min_v 0.594, vbg_max_v 0.6026, ib_min_ua 48.48, ib_max_ua 56.99, startup_ok 1
     - none
     - 6

Mends
-----

- **Peak detector stuck at ss and −40 °C.** The trough followers took their gates from the tank, so the hold node sat a pMOS Vsg above the tank level and pkx 0.15 V higher still. At slow_cold that put pkx at 1.09 V on a 1.14 V supply, M6 and M9 left saturation and peak_hi was set at every amplitude, so the bench stopped with trip_error. The followers are now AC-coupled through 150 fF, with their gates and the replica's gate at cmr, 0.15 of vdd from an rppd divider that en switches off. R1 went from 32.31 to 33.28 µm to recentre the trip. The peakdet bench then gives 252.7 mV at tt, 269.9 mV at slow and 241.8 mV at fast (``signoff sim signoff/vielock.toml peakdet --corner tt,slow,fast``, 251 s of CPU for the three), and the two crossings that differ from slow and fast only in temperature and supply are now rows of their own (peakdet_trip_slow_cold, peakdet_trip_fast_hot_low).
- **ILFD after the detector mend.** The ilfd bench takes the peak detector, so it was run again at the three locked corners (``signoff sim benches/crossings.toml ilfd --corner C``). Every ILFD row holds at its corners except ilfd_trim_code, which reads 5 at tt and 6 at slow against at most 4 (4 at fast). Inside the tank the old detector had run with M6 out of saturation even at tt, so it tripped early, and the ILFD's own runs had stopped at code 4 at all three corners. The drift swing at slow, with codes from −40 °C run at 125 °C, rose from 0.171 to 0.322 V. Raising the ILFD's base tail was left to the ILFD, where M4 went from 52 to 66 units and the trim now reads 2, 3 and 2 at tt, slow and fast (ILFD note, Results).

======  =========  =========  ==============  ===============  ==========  =======
Corner  Trim code  Bank code  Lock low (GHz)  Lock high (GHz)  Power (mW)  CPU (s)
======  =========  =========  ==============  ===============  ==========  =======
tt      5          7          13.765          16.302           5.257       278
slow    6          6          14.199          15.713           4.599       451
fast    4          9          13.730          16.261           5.766       441
======  =========  =========  ==============  ===============  ==========  =======

At slow and fast the bench also calibrates at the other end of the temperature range, and at slow that calibration runs at ss, 1.14 V and −40 °C with wcs passives, which is slow_cold. The drift rows hold both ways (lock 1, least swing 0.322 and 0.357 V). The ilfd bench was not run at the crossings themselves, because its four runs would not have finished in the time left after the other benches.
- **Pump benches after the merges.** The cp, pfdcp and pfdcp_period decks still instantiated the bias block and the VCO with the ports they had before the varactor reference currents (ib_var, ib_tune) were added, so ngspice refused them at every corner. They now carry the two ports, with the VCO as their load in pfdcp and pfdcp_period, and with the VCO's pMOS diodes from vdd25 as in the bias bench in cp.
- **Peak detector from vbg.** The trip offset is now vbg times R1 over a matched rppd (R6), so it follows neither the sheet resistance nor the bias current. The peakdet rows above are from commit f47779b (``signoff sim benches/crossings.toml peakdet --corner C --samples 0 -j 1``, schematic). Fed from the bias block's own ib_pd and vbg (bench peakdet_bias, ``signoff sim benches/crossings.toml peakdet_bias --corner C --samples 0 -j 1``, commit 78e5905, schematic), the detector reads the trips below, where with the bench's ideal 50 µA it had read 216.0 and 291.8 mV at the passives crossings, and with the bias block's current 176 mV at slow_cold and no trip below 350 mV at fast_hot_low.

==================  ==========  =======  =========  =======
Crossing            ib_pd (µA)  vbg (V)  Trip (mV)  CPU (s)
==================  ==========  =======  =========  =======
slow_cold           32.50       0.6037   240.23     95
fast_hot_low        82.22       0.5950   258.20     83
slow_fast_passives  53.99       0.5995   247.27     80
fast_slow_passives  48.32       0.5980   248.83     98
==================  ==========  =======  =========  =======

Open cases
----------

- **Bias currents in the RF benches.** The bias block's ib outputs run from 32.7 µA at slow_cold to 82.7 µA at fast_hot_low, while the divider, ilfd and inject benches take 50 µA from an ideal source. The peak detector no longer depends on it (Mends above), and the other three were not rerun with the bias block's current.

- **Divider at fast_hot_low and fast_slow_passives.** ngspice stops the divider bench with "Timestep too small" at 61.577 ns, the corner of the pre_en ramp where the prescaler's first release starts. fb is high there, the gating latch is opaque and nothing switches. The only node that moves is l1 between M3 and M4, which floats with both off and is lifted about 0.2 V above vdd through M3's gate overlap. The same deck runs through with Gear integration, and with trap when the release starts 3 ps later. We take it as a failure of trap at that breakpoint, not of the prescaler, and changed neither the cell nor the bench. The shifted hand runs give the figures below.

==================  =====  ===============  =======  ========  ==========  ==========  =======
Crossing            Ratio  Prescaler ratio  gate_ok  Duty (%)  Delay (ps)  Power (mW)  CPU (s)
==================  =====  ===============  =======  ========  ==========  ==========  =======
fast_hot_low        8      8                1        50.84     420.9       3.463       166
fast_slow_passives  8      8                1        50.70     384.2       4.229       191
==================  =====  ===============  =======  ========  ==========  ==========  =======

- **Injection phase and the ILFD's bank.** The inject and ilfd benches were rerun at the four crossings on the drawn cell with Rcm and the 40 fF top bank bit (``signoff sim benches/crossings.toml inject ilfd --corner CROSSINGS --samples 0 -j 3``, commit dd73758, extracted ILFD). The inject bench now trims and centres the ILFD for 15.1 GHz at the crossing itself, and reads its odd part against a reference with the input inverted. The spread reads 101.3° at slow_cold, 68.3° at fast_hot_low, 75.6° at slow_fast_passives and 99.5° at fast_slow_passives, against at most 30°, as it misses at the three corners. The ilfd bench holds every row but the bank step at fast_slow_passives, 1.23% between codes 3 and 4, a carry of the bank's binary weights that the corners' centring does not count (ILFD, Common node trials). The cases stand in the pending list as crossing_inject and crossing_ilfd_bank.
- **Pump.** At slow_cold the cp bench reads preset_settling 1.697 µs against 1 µs, where the same deck gives 0.711 µs at slow, and the pfdcp deck stopped because ngspice found no operating point. With the deck's operating-point attempts and R1 at 5.7 kΩ, pfdcp runs at slow_cold and reads a net charge of 2.227 fC at 0.33 V against 1.5 fC (``signoff sim benches/crossings.toml pfdcp --corner slow_cold --samples 0``, schematic). At slow_fast_passives pfdcp reads a net charge of 2.041 fC against 1.5 fC. The cases stand in the pending list as crossing_pump.
- **Lock detector at ss.** At slow_cold and slow_fast_passives the pfd bench reads ld_quiet 0, so phase_bad does not stay clear at offsets of 0 and 30 ps either way. The PFD rows and the late and early cases hold. The case stands in the pending list as crossing_lockdet_ss.
- **VCO.** The frozen VCO missed rows at all four crossings: at slow_cold and slow_fast_passives the band chosen at one temperature end left vctrl outside 0.33 to 0.87 V at the other (1.054 and 0.169 V, 1.098 and 0.106 V), the varactor stress reached 1.342 and 1.426 V, and the KVCO spread 22.9 and 15.1%. After the compensation group grew to 30 µm and the fixed capacitor went to 72 fF, the vco bench at the four crossings (``signoff sim benches/crossings.toml vco --corner X -j 1``, schematic, table above not rerun) misses vco_kvco_spread (18.86%) and vco_band_step_ratio (1.476) at slow_cold, vco_band_step_ratio (1.310) at fast_hot_low, vctrl_cold_band_hot_high (0.907 V) and vctrl_hot_band_cold_low (0.327 V) at slow_fast_passives, and vco_kvco_spread (13.07%) and vco_band_step_ratio (1.403) at fast_slow_passives. The varactor stress is met at all four (1.233 to 1.301 V). The cases stand in the pending list as crossing_vco.
