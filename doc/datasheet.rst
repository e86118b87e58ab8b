vielock datasheet
=================

vielock is a 15 GHz integer-N charge-pump PLL on IHP SG13G2 that clocks a time-interleaved ADC. It multiplies a 625 MHz reference by 24. The oscillator is an npn13G2 LC VCO on the 2.5 V supply with a 4-bit band bank, and its first divider is an injection-locked divide-by-three with dual-injection secondary locking, followed by two CML divide-by-two stages, a CML-to-CMOS converter and a TSPC divide-by-two. A PFD, a current-steering pump and a third-order passive filter close the loop.

Logic clocked at ref/8 (clk_cfg, 78.125 MHz) calibrates the IP after reset. It trims the ILFD's tail until the peak detector trips, centres the ILFD's bank on 8 × f_ref, searches the VCO band with a count of the feedback, then presets the filter and enables the pump. It detects lock and loss of lock and holds a register block. A standby request stops the oscillators and dividers and keeps every code and the filter's voltage, so the next wake relocks without a calibration.

Operating conditions
--------------------

=============================== ========================================================
condition                       value
=============================== ========================================================
vdd                             1.2 V ±5%, every block except the VCO core and the buffer
vdd25                           2.5 V ±5%, VCO core and output buffer
temperature                     −40 to 125 °C
reference                       612.5 to 637.5 MHz, CMOS levels on ref_in
output                          14.7 to 15.3 GHz (24 × f_ref), differential
output load                     the converter's clock tree, 60 Ω and 100 fF a side in three RC sections
=============================== ========================================================

Every row of the results is held at three corners. tt is the typical process at 1.2 V, 2.5 V and 25 °C. slow is the slow process with the worst-case passives and HBT at 1.14 V, 2.375 V and 125 °C. fast is the fast process with the best-case passives and HBT at 1.26 V, 2.625 V and −40 °C. The crossings of these ranges (slow and cold, fast and hot at low supply, passives against transistors) are recorded in the crossings note.

Ports
-----

=============================== ========= ======== ==================================================
port                            direction domain   function
=============================== ========= ======== ==================================================
ref_in                          in        vdd      625 MHz reference
clk_out_p, clk_out_n            out       vdd25    15 GHz differential clock
rst_n                           in        async    logic reset, active low
standby                         in        async    standby request, active high
clk_cfg                         out       vdd      ref/8, the register bus clock
cfg_addr[3:0]                   in        clk_cfg  register address
cfg_wdata[7:0]                  in        clk_cfg  write data
cfg_write                       in        clk_cfg  write strobe, taken on the rising edge of clk_cfg
cfg_rdata[7:0]                  out       clk_cfg  read data, combinational from cfg_addr
locked                          out       clk_cfg  lock status
vdd, vdd25, vss                 supply
=============================== ========= ======== ==================================================

Registers
---------

Writes are taken on the rising edge of clk_cfg. Reads are combinational, and addresses 7 to 15 read zero. The reset column gives the value read after reset. The manual codes reset to band 8, bank 8 and six tail units.

======= ====== ====== ====== ==========================================================
address name   bits   reset  contents
======= ====== ====== ====== ==========================================================
0       ctrl   0      1      enable
0       ctrl   1      0      software standby
0       ctrl   2      0      start calibration, write 1, reads 0
0       ctrl   3      0      manual codes
0       ctrl   4      1      relock on loss of lock
1       band   3:0    8      band in use, a write sets the manual band
2       ilfd   3:0    8      ILFD bank in use, a write sets the manual bank
2       ilfd   6:4    0      tail units in use, a write sets the manual units
3       icp    1:0    2      pump current, 100, 150, 200 or 250 µA
4       status 0      0      locked
4       status 1      0      loss of lock, sticky, write 1 to clear
4       status 2      0      trim failed
4       status 3      0      centre failed
4       status 4      0      band failed
4       status 5      1      codes invalid
4       status 7:6    0      phase: 0 off, standby or failed, 1 calibrating, 2 acquiring, 3 locked
5       count  7:0    0      last count, low byte
6       count  15:8   0      last count, high byte
======= ====== ====== ====== ==========================================================

A start request in any state except off and standby clears the failed bits and runs the calibrations again (or the manual preset). The sequencer note describes the states, the counts and their tolerances.

Standby and wake
----------------

Standby is taken from the standby pin or the ctrl register in every state. It clears the VCO, ILFD and buffer tail enables, stops the dividers, tri-states the pump and opens the preset switch. The filter then holds vctrl and every code is kept. The codes stay valid only when the loop was locked on entry, so a standby during calibration or acquisition leads to a cold start on wake. On wake the logic enables the tails, waits eight clk_cfg cycles, releases the dividers on a reference edge and enables the pump. The lock detector is ignored from standby entry until 32 cycles after the pump is enabled.

Results
-------

Every row of the sign-off is listed below at the three corners, with its limit. A figure in bold misses its limit, and signoff/pending gives the reason, the runs and the attempts made. The source column names the bench and the netlist that it simulated. "extracted" marks a bench that holds the ILFD's extracted layout, with every other block as its schematic. "schematic" marks a bench without the ILFD. Rows of the model bench come from the behavioural loop, whose parameters are measured on those netlists at the same corner, and rows of the flow bench from the logic's routed layout. The relock and standby leakage rows are taken at 125 °C at each corner's process and supplies. Rows on the drawn ILFD alone (its lock range at slow) come from the ILFD's own configuration.

.. RESULTS

The tables below are written by doc/datasheet.py from the values of the CI run of commit f133911 (.ci/run in a fresh clone with an empty HOME).

Oscillator
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - source
   * - lowest output frequency (GHz)
     - ≤ 14.7
     - 13.87
     - 13.34
     - 14.43
     - vco, schematic, extracted ILFD
   * - highest output frequency (GHz)
     - ≥ 15.3
     - 16.25
     - 15.74
     - 16.73
     - vco, schematic, extracted ILFD
   * - smallest band overlap (MHz)
     - ≥ 0
     - 213.2
     - 213.6
     - 194.1
     - vco, schematic, extracted ILFD
   * - largest band step over the smallest, serving bands
     - ≤ 1.3
     - 1.238
     - 1.232
     - 1.233
     - vco, schematic, extracted ILFD
   * - KVCO spread over the lock window (%)
     - ≤ 12
     - 6.057
     - 8.815
     - 10.68
     - vco, schematic, extracted ILFD
   * - peak Vce (V)
     - ≤ 1.6
     - 1.535
     - 1.518
     - 1.565
     - vco, schematic, extracted ILFD
   * - lv device stress (V)
     - ≤ 1.32
     - **1.594**
     - **1.464**
     - **1.712**
     - vco, schematic, extracted ILFD
   * - control-port pole (MHz)
     - ≥ 40
     - 151.3
     - 127.2
     - 180.1
     - vco, schematic, extracted ILFD
   * - ILFD injector gate drive from the VCO (V zero-peak)
     - ≥ 0.3
     - **0.2402**
     - **0.2033**
     - **0.299**
     - vco, schematic, extracted ILFD
   * - lock vctrl, band of −40 °C at 125 °C (V)
     - 0.33 to 0.87
     - 0.4714 to 0.7521
     - 0.5151 to 0.8289
     - 0.4299 to 0.7059
     - vco, schematic, extracted ILFD
   * - lock vctrl, band of 125 °C at −40 °C (V)
     - 0.33 to 0.87
     - 0.4584 to 0.7115
     - 0.4335 to 0.6581
     - 0.4866 to 0.7578
     - vco, schematic, extracted ILFD
   * - buffer swing at the far end of the tree (V)
     - ≥ 0.3
     - 0.3956
     - 0.3499
     - 0.446
     - vco, schematic, extracted ILFD

ILFD and dividers
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - source
   * - ILFD lock, lowest input (GHz)
     - ≤ 14.5
     - 13.9
     - 14.41
     - 13.7
     - ilfd, schematic, extracted ILFD
   * - ILFD lock, highest input (GHz)
     - ≥ 15.5
     - 16.01
     - 15.6
     - 16.22
     - ilfd, schematic, extracted ILFD
   * - drawn ILFD alone, lowest input (GHz)
     - ≤ 14.5
     -
     - 14.45
     -
     - ilfd, extracted ILFD alone
   * - drawn ILFD alone, highest input (GHz)
     - ≥ 15.5
     -
     - 15.59
     -
     - ilfd, extracted ILFD alone
   * - ILFD trim code reached
     - ≤ 4
     - 0
     - 1
     - 0
     - ilfd, schematic, extracted ILFD
   * - largest ILFD bank step among the codes that the centring counts (%)
     - ≤ 1
     - 0.6692
     - 0.6794
     - 0.5822
     - ilfd, schematic, extracted ILFD
   * - ILFD power (mW)
     - ≤ 6
     - 4.785
     - 4.145
     - 5.707
     - ilfd, schematic, extracted ILFD
   * - M4 source-drain headroom (V)
     - ≥ 0.15
     - 0.4854
     - 0.3911
     - 0.5709
     - ilfd, schematic, extracted ILFD
   * - calibrated cold, locks hot
     - 1
     -
     - 1
     - 1
     - ilfd, schematic, extracted ILFD
   * - calibrated cold, swing hot (V)
     - ≥ 0.15
     -
     - 0.278
     - 0.3202
     - ilfd, schematic, extracted ILFD
   * - calibrated hot, locks cold
     - 1
     -
     - 1
     - 1
     - ilfd, schematic, extracted ILFD
   * - calibrated hot, swing cold (V)
     - ≥ 0.15
     -
     - 0.3169
     - 0.289
     - ilfd, schematic, extracted ILFD
   * - injection phase spread at 15.1 GHz (deg)
     - ≤ 30
     - **88.17**
     - **74.44**
     - **94.99**
     - inject, schematic, extracted ILFD
   * - peak detector trip (mV zero-peak)
     - 225 to 275
     - 248.8
     - 250.4
     - 248.8
     - peakdet, schematic
   * - peak detector trip, slow at −40 °C (mV)
     - 225 to 275
     -
     - 239.5
     -
     - peakdet, schematic
   * - peak detector trip, fast at 125 °C and 1.14 V (mV)
     - 225 to 275
     -
     -
     - 257.4
     - peakdet, schematic
   * - divider ratio, ILFD output to feedback
     - 8
     - 8
     - 8
     - 8
     - divider, schematic
   * - CML-to-CMOS duty cycle (%)
     - 45 to 55
     - 51.29
     - 52
     - 50.73
     - divider, schematic
   * - prescaler ratio
     - 8
     - 8
     - 8
     - 8
     - divider, schematic
   * - prescaler gate glitch-free
     - 1
     - 1
     - 1
     - 1
     - divider, schematic
   * - first CML stage toggles from (GHz)
     - ≤ 4.6
     - 0.9484
     - 1.589
     - 0.7562
     - cml_toggle, schematic
   * - first CML stage toggles up to (GHz)
     - ≥ 5.5
     - 9.055
     - 7.633
     - 10.17
     - cml_toggle, schematic

The bank step row counts only the adjacent codes that the centring's search visited at the corner, so it is not the largest step of the bank. The step from code 3 to 4, the carry into bit 2, is larger than 1% at tt and slow with the tank running free at the trimmed tail (ILFD, Tank and injectors).

PFD, pump, filter and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - source
   * - PFD blind time (share of the period)
     - ≤ 0.35
     - 0.2227
     - 0.3125
     - 0.1641
     - pfd, schematic
   * - PFD without dead zone
     - 1
     - 1
     - 1
     - 1
     - pfd, schematic
   * - lock detector flags 100 ps late
     - 1
     - 1
     - 1
     - 1
     - pfd, schematic
   * - lock detector flags 100 ps early
     - 1
     - 1
     - 1
     - 1
     - pfd, schematic
   * - lock detector clear at 0 and ±30 ps
     - 1
     - 1
     - 1
     - 1
     - pfd, schematic
   * - bandgap over temperature and supply (V)
     - 0.588 to 0.612
     - 0.5943 to 0.603
     - 0.5927 to 0.6038
     - 0.5969 to 0.6034
     - bias, schematic
   * - bias and bandgap start
     - 1
     - 1
     - 1
     - 1
     - bias, schematic
   * - tri-stated pump leakage (nA)
     - ≤ 10
     - 0.01916
     - 2.128
     - 0.04672
     - cp, schematic
   * - preset settling to 5 mV (µs)
     - ≤ 1
     - 0.4226
     - 0.705
     - 0.2384
     - cp, schematic
   * - net pump charge a cycle at zero offset (fC)
     - ≤ 1.5
     - **1.834**
     - **2.185**
     - **2.004**
     - pfdcp, schematic
   * - pump charge has the offset's sign
     - 1
     - 1
     - 1
     - 1
     - pfdcp_period, schematic
   * - pump blind time over a full period (share)
     - ≤ 0.35
     - 0.2266
     - 0.3047
     - 0.1641
     - pfdcp_period, schematic
   * - static phase error between the buffered reference and feedback edges at the PFD inputs (ps)
     - ≤ 30
     - 2.992 to 22.43
     - 4.363 to 24.19
     - 3.161 to 18.94
     - pfdcp, schematic
   * - reference spur (dBc)
     - ≤ -42
     - -75.11
     - -76.24
     - -77.69
     - pfdcp, schematic
   * - reference spur, stretch (dBc)
     - ≤ -45 (stretch)
     - -75.11
     - -76.24
     - -77.69
     - pfdcp, schematic

Loop
~~~~

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - source
   * - reference cases that no band locks
     - 0
     - 0
     - 0
     - 0
     - model, behavioural loop from schematic blocks and the extracted ILFD
   * - bandwidth, open-loop unity-gain frequency (MHz)
     - 3 to 5
     - 3.598 to 4.385
     - 3.393 to 4.551
     - 3.192 to 4.668
     - model, behavioural loop from schematic blocks and the extracted ILFD
   * - phase margin (deg)
     - ≥ 55
     - 62.33 to 65.09
     - 61.55 to 66.1
     - 61.78 to 65.9
     - model, behavioural loop from schematic blocks and the extracted ILFD
   * - random jitter, 10 kHz to 40 MHz (ps rms, estimate)
     - ≤ 1.3
     - 0.2467
     -
     -
     - model, behavioural loop from schematic blocks and the extracted ILFD
   * - random jitter, stretch (ps rms, estimate)
     - ≤ 1 (stretch)
     - 0.2467
     -
     -
     - model, behavioural loop from schematic blocks and the extracted ILFD
   * - cold start (µs)
     - ≤ 30
     - 22.97
     - 23.11
     - 22.88
     - model, behavioural loop from schematic blocks and the extracted ILFD
   * - relock after standby, at 125 °C (µs)
     - ≤ 2
     - 0.8882
     - 0.8322
     - 0.9106
     - model, behavioural loop from schematic blocks and the extracted ILFD
   * - loop start error (ps)
     - ≥ 100
     - 234.99
     - 267.6
     - 212.3
     - loop, schematic, extracted ILFD
   * - largest error over the last 10 cycles (ps)
     - ≤ 30
     - 5.169
     - 5.615
     - 4.291
     - loop, schematic, extracted ILFD
   * - peak-to-peak error over the last 10 cycles (ps)
     - ≤ 2
     - 0.537
     - 0.598
     - 0.588
     - loop, schematic, extracted ILFD
   * - drift of the error over ten cycles (ps)
     - ≤ 0.1
     - **0.553**
     - **0.614**
     - **0.692**
     - loop, schematic, extracted ILFD
   * - VCO cycles per feedback cycle
     - 23.95 to 24.05
     - 24.0023
     - 24.0013
     - 24.0015
     - loop, schematic, extracted ILFD
   * - correction of the right sign
     - 1
     - 1
     - 1
     - 1
     - loop, schematic, extracted ILFD
   * - model against the transistors (%)
     - ≤ 20
     - **64.8**
     - **102.1**
     - **118.1**
     - loop, schematic, extracted ILFD

Power
~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - source
   * - locked power, both supplies (mW)
     - ≤ 60
     - 48.72
     -
     -
     - loop, schematic, extracted ILFD
   * - standby power, both supplies (mW)
     - ≤ 2
     - 1.336
     -
     -
     - standby, schematic, extracted ILFD
   * - leakage of the vctrl node in standby, at 125 °C (nA)
     - ≤ 10
     - 3.459
     - 2.793
     - 4.764
     - model, behavioural loop from schematic blocks and the extracted ILFD

Logic
~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - source
   * - logic bench failures
     - 0
     - 0
     -
     -
     - logic, RTL in Icarus
   * - unknown outputs after reset
     - 0
     - 0
     -
     -
     - logic, RTL in Icarus
   * - worst setup slack, slow (ns)
     - ≥ 0
     - 1.242
     -
     -
     - flow, routed layout
   * - worst hold slack, slow (ns)
     - ≥ 0
     - 0.1955
     -
     -
     - flow, routed layout
   * - worst setup slack, fast (ns)
     - ≥ 0
     - 3.502
     -
     -
     - flow, routed layout
   * - worst hold slack, fast (ns)
     - ≥ 0
     - 0.0658
     -
     -
     - flow, routed layout
   * - routing violations
     - 0
     - 0
     -
     -
     - flow, routed layout

.. END OF RESULTS

Power
-----

The analog figures are those of the Results table, from the CI run of commit f133911 at tt. The loop bench holds every analog block and none of the logic, whose power in lock comes from the flow (typical Liberty, routed layout with its extracted wiring, inputs toggling once in ten cycles). The standby bench counts the logic itself, from its gate netlist (Standby and wake, Bench).

=========== ========================================================== ======== =====
state at tt part and source                                            power    limit
=========== ========================================================== ======== =====
locked      analog blocks on transistors (loop bench)                  48.72 mW
locked      logic (flow, routed layout)                                2.78 mW
locked      sum                                                        51.50 mW 60 mW
standby     analog blocks on transistors and the logic (standby bench) 1.336 mW 2 mW
=========== ========================================================== ======== =====

The logic's figure comes from ``make flow`` on commit ff8bba0, whose logic and flow scripts f133911 carries unchanged, and the CI run of f133911 read the same four slacks. The standby bench takes the logic before placement and leaves out the 18 clock buffers that the routed design keeps running in standby. The same flow run puts the routed logic at 0.238 mW in standby, against 0.0273 mW that the standby bench gave the logic in the run that the standby note gives. The standby note also gives the split by block.

Relock
------

The relock row is measured in the model bench at 125 °C at each corner's process and supplies. The leakage of the vctrl node comes from transistor runs of the tri-stated pump, the filter and the VCO's control port at that corner, and discharges the filter for 100 µs of standby. The time runs from the fall of the standby input, so it holds the synchroniser and the logic's wait of eight cycles, until the phase error stays within 20 ps of its settled value. The worst of eight wakes is given, with the dividers' restart phase stepped over a reference period from one wake to the next (Behavioural model, Standby and relock).

The wake on transistors runs outside CI for its cost. The front end's wake (``make wake-front`` on commit 0d8b77c) meets every wake row at every corner, and the whole core's wake at tt (``make wake`` on commit e745572) meets its rows, with the pump's first corrections shrinking the start error. Both runs hold the schematic with the extracted ILFD, predate the present VCO, ILFD and peak detector, and were not repeated on them. The standby note gives their figures (Standby and wake, Results).

Area
----

Only the ILFD is drawn. Its cell measures 219.99 × 271.27 µm (59677 µm², ``make layout`` on commit 5958218), without the coil, whose pi model stands outside the cell. The area is reported and not bound by any limit.

Plots
-----

.. figure:: plots/vco_tuning.png

   VCO tuning curves of the sixteen bands at tt, schematic with the extracted ILFD as load (vco bench at tt on the band bank of the retrim, commit a7c9686). The shaded bands are the lock window and the output range.

.. figure:: plots/lock_transient.png

   Settling run of the loop bench at tt: transistor reference side, pump and filter, with the oscillator and dividers fitted to the transistors with the extracted ILFD (commit c33a6d5).

.. figure:: plots/phase_noise.png

   Output phase noise at tt by source, a model estimate from .noise and impulse-sensitivity runs of the schematic blocks with the extracted ILFD, closed with the plan's loop values (make noise on commit 68c8af3, 0.707 ps rms from 10 kHz to 40 MHz). The model bench closes the same estimate with the loop measured at the corner, which gives the jitter row.

.. figure:: plots/ilfd_layout.png

   The drawn ILFD (make layout-plot).
