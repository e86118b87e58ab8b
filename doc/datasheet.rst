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
.. END OF RESULTS

Power
-----

The transistor benches hold every analog block and none of the logic, whose power comes from the flow bench (typical Liberty, routed layout with its extracted wiring). In lock the logic adds its power to the loop bench's figure, and in standby to the standby bench's. The notes after the tables give the sums.

Area
----

Only the ILFD is drawn. Its cell measures 194.96 × 267.26 µm (52105 µm²), without the coil, whose pi model stands outside the cell. The area is reported and not bound by any limit.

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
