Behavioural model
=================

The model bench (benches/model.py, command bench ``model``) measures the blocks at the corner on their schematics, then closes the loop twice from those figures. A linear loop gives the bandwidth and the phase margin. A time-domain loop in ngspice, with the logic's RTL through d_cosim, gives the cold start. At tt the bench also calls the noise budget (model/noise.py) for the random jitter estimate. Every figure that the bench prints under a row's name comes from the model, and the block figures it prints beside them come from the schematic.

Block runs
----------

Each run is its own small deck on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice at a time. Cells are instantiated by port name, so that a port added to a cell either meets a net of the same name (ib_var, vbg) or leaves the deck singular.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - taken for the model
   * - VCO points
     - bias, VCO and coil, ILFD with its tank and first CML stage, buffer and clock tree; 1.4 ns at 50 steps a cycle, frequency from 0.6 ns
     - frequency against band and vctrl, corrected for the trapezoidal rule's (ωh)²/12
   * - warm point
     - the same circuit at the preset band and 0.6 V for 10 ns
     - the frequency once 1 ns windows move less than 1 MHz, whose offset from the short point at the same code every VCO point takes
   * - control port
     - the same circuit, a 20 mV step of vctrl 2 ns into the run
     - one series R and C fitted to the charge that the step draws from the running VCO
   * - pump
     - bias and pump, output (and C1 node) held by sources, operating points and one AC point at 1 GHz
     - up and down currents at 0.43, 0.6 and 0.77 V, tri-stated leakage, preset conductance and voltage, output capacitance with both switches off
   * - PFD
     - both reference buffers, PFD, pump and lock detector as load, equal edges
     - clock-to-up delay and reset pulse width
   * - filter
     - each kit device of lpf alone
     - R1, C1, C2, R3 and C3 at the corner, grouped by the nodes they join
   * - ILFD points
     - bias, ILFD free-running with the VCO off, first CML stage and peak detector
     - free-running frequency at the lowest and highest bank code

The band search compares counts taken at the preset (0.6 V), so the bench follows it: it measures the band that a fit of 1/f² against the code puts nearest each target, moves to the neighbour when the fit says so, and then takes three points around the lock voltage. The curve of the band for 15 GHz is extended to 0.43 and 0.77 V for the window cases.

Linear loop
-----------

The loop gain comes from model/loop.py with the measured filter, the measured pump current at the lock voltage and the measured KVCO. The bandwidth rows are its open-loop unity-gain frequency, where the phase margin is read, and not the closed loop's −3 dB frequency, which lies higher. Five cases are printed, and signoff judges each printed value:

.. list-table::
   :header-rows: 1

   * - case
     - output
     - band
     - vctrl
   * - centre
     - 15.0 GHz
     - chosen for 15.0 GHz
     - lock voltage
   * - ref_low, ref_high
     - 14.7, 15.3 GHz (612.5, 637.5 MHz in)
     - chosen for that output
     - lock voltage
   * - window_low, window_high
     - 15.0 GHz band
     - chosen for 15.0 GHz
     - 0.43, 0.77 V

KVCO at a point is the slope of a parabola through the three nearest measured points.

Phase model
-----------

model/vcoilfd.va holds the VCO, the ILFD and the dividers as one phase at the feedback rate, so that a 32 µs run costs seconds:

- The VCO frequency is the measured band frequency at 0.6 V, from the 1/f² fit over the code, plus the measured curve of the band for 15 GHz scaled by (f/f₁₅)³.
- The ILFD's free-running frequency follows the same 1/f² fit over its bank. With the VCO on, the ILFD follows the VCO within its locking range and otherwise runs at the mean beat frequency of Adler's equation, so a far band is counted at a pulled frequency between the two.
- The phase is a ramp, not a quadrature pair, so the trapezoidal rule adds no frequency error. The model also makes the reference, and bounds its own step so that a time point lands 0.5 ps after each rising edge while the pump is enabled or the logic wakes.
- It gives the feedback lateness as a voltage (in ns), which the bench samples once a reference cycle.
- While div_en or ilfd_en is low the dividers sit in their reset state, so the feedback phase is held at phase0 of a cycle and restarts from there on release.

Left out of the model: the ILFD's phase shift inside its locking range (estimated at about 2 ps at the feedback for a 10 MHz step at 5 GHz), the VCO's amplitude and the HBTs' warm-up (about +7 MHz over 4 ns at tt, common to every VCO point). The locking range is the plan's 8% of the ILFD's centre, not a measured figure. The tail trim is taken at its longest: peak_hi rises 20 ns after the sixth unit is on.

Cold start
----------

The deck holds the phase model, the port network as a plain R and C, the filter of measured R and C, a behavioural pump whose source and sink currents are piecewise linear in the pump node through the measured points at 0.2, 0.43, 0.6, 0.77 and 0.95 V (each leg falling to zero at its own rail and held flat past the last point at the other), so that the pump's compliance limits a pulse, the preset as measured conductances to its measured voltage, and XSPICE logic for the reference prescaler, the gated feedback prescaler (fbcount), the PFD with the measured delays, and a lock detector that samples the pump pulses 50 ps past the reset pulse. The RTL (``rtl/*.sv``, compiled by iverilog) runs through d_cosim with every bridge delay set, and d_cosim's own output delay at its default of 1 ns, since a shorter one made the logic see time run backwards. The PFD's inputs are closed while the logic calibrates, which saves time points, and the logic reads phase_bad only once the pump is on. They open with the pump's enable or with a wake, and the pump's current is gated by its enable.

The run starts with the filter discharged and releases rst_n at 20 ns. The cold start is the time from that release until the feedback lateness stays within 20 ps of its settled value, the mean of the last 20 reference cycles. The bench fails when that mean moves by more than 1 ps against the 20 cycles before it. Three start phases of the feedback (0, 1/3 and 2/3 of a cycle) are run and the worst is printed.

Standby and relock
------------------

The relock row is judged at 125 °C at every corner. At slow that is the corner's own temperature, so the normal run of the bench adds the standby leakage, the VCO's wake and eight standbys and wakes after the first cold start. At tt and fast signoff makes an extra run at 125 °C, in which the bench measures the blocks of the centre band only, then the leakage, the VCO's wake and one cold start with its eight wakes, and prints only the leakage, wake and relock figures, because every other row is judged at the corner's own temperature.

The leakage comes from one operating point at each of 0.43, 0.6 and 0.77 V. The pump (enable, legs, up and down low, preset open) sits on sources at its output and C1 node, the filter on sources at its three nodes, and the VCO on a source at vctrl, with the enables of the VCO, ILFD, buffer and first divider low. Each source's current is what its block pushes into the node.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - leak_pump_43_na, leak_filter_43_na, leak_port_43_na
     - each block's current into the vctrl nodes at 0.43 V (likewise at 0.6 and 0.77 V)
   * - leak_43_na
     - their sum at 0.43 V
   * - leak_na
     - the largest sum in magnitude, own row standby_leakage (at most 10 nA at 125 °C)
   * - standby_drift_mv
     - that sum over 100 µs on C1, C2, C3, the control port and the pump's output capacitance

The kit's rppd and cap_cmim models carry no DC leakage, so the filter reads zero. In the loop deck each block's leakage is a line in vctrl through the three levels, at vcp for the pump and the filter and at the varactor node for the port, and it replaces the pump's tri-state leakage of the pump run.

The VCO's wake is a transistor run of the VCO with its loads (extracted ILFD, buffer with the clock tree, first divider) at the preset band and 0.6 V. It starts from the standby operating point, with every enable low and the HBTs at ambient, which is where a long standby leaves them, and the enables rise 1 ns into the run. Each tank takes the standby bench's charge of 0.03 fC every nanosecond. The run lasts to 4 ns past the logic's release, 102.4 ns after the tails. The frequency of each 1 ns window from 10 ns after the enables to the run's end, against the VCO's warm frequency of the same band and vctrl from the warm run, is fitted as a + b·exp(−t/τ), with τ taken from a grid of 2 to 200 ns. The fit gives the offset at the release from inside the run, and carries it on through the relock. The run first ended 40 ns after the enables. Once the base dividers came back from 0 V, the frequency rose fast for the first 10 ns and then slowly, so the fit over 10 to 40 ns at slow and 125 °C took τ = 166 ns and carried the offset to +1.93%, where a hand run of the same deck to 80 ns read −0.10% at 78 ns (Design failures, Model bench). A hand run of the same deck at tt and 25 °C (commit of the VCO's tail filter, 50 ns after the enables) read −0.78% at 9 ns, −0.35% at 20 ns, −0.17% at 30 ns and −0.10% at 46 ns, and the fit from 10 to 40 ns gave a = −0.043%, τ = 12.3 ns and an rms error of 0.0045%.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - wake_run_last_pct
     - the VCO's offset in the run's last window, against its warm frequency
   * - wake_fit_final_pct, wake_fit_tau_ns, wake_fit_rms_pct
     - a, τ and the fit's rms error
   * - wake_offset_pct, wake_slope_pct_us
     - the fitted offset and its slope at the logic's release

The first cold start then goes on through eight standbys and wakes. The first standby input rises at 32 µs, where the cold start has been judged, each stays high for 10 µs, and the next rises 4 µs after the last fell. While it is high the leakage is scaled by ten, so vctrl moves by the charge of the full 100 µs in a tenth of the time. A run of the full 100 µs at tt (scratch run of the bench's functions, hand values for the blocks) read a relock of 0.8706 µs and a droop of 4.778 mV, against 0.8738 µs and 4.815 mV shortened, and took 50 s of CPU against 28 s.

The logic wakes by its own sequence (Sequencer and calibration, Wake). The tails come on, the dividers are released eight clk_ref8 cycles later on a reference edge, two one-cycle counts of the feedback prescaler must each read about eight, and the pump is enabled 23 cycles after the tails. From the first standby on, the VCO runs off the frequency that its curve gives by the fitted offset, counted from the tails' enable. The dividers wait, while stopped, at a restart phase that steps by an eighth of a reference cycle from one standby to the next (0 to 7/8), so the eight wakes spread the first feedback edge over a whole reference period. The dividers' own restart phase on transistors depends on where div_en falls in the CML stages' cycle, which this bench does not model.

relock_us is the time from the fall of the standby input until the feedback lateness stays within 20 ps of its settled value, so it includes the input synchroniser, the eight-cycle wait and the count. The settled value is the mean of the last 20 reference cycles of the 4 µs after the release, and the bench fails when it moves by more than 1 ps against the 20 cycles before. A wake also fails when the loop is not locked as its standby starts, when the band after the wake differs from the one before, or when the logic does not report lock again. The worst of the eight wakes is printed, and for each the droop of vctrl from the pump's disable to its enable (relock_0_droop_mv), the pump's enable after the release, the first compared error, the time of the lock flag, and the settled error and its drift.

With the present circuits (the VCO's base dividers switched by their headers, R1 at 6.1 kΩ) the model bench at 125 °C reads, worst of the eight wakes and with the wake run to 4 ns past the release (``signoff sim signoff/vielock.toml model --corner X -j 1`` on commit 81874f0 at tt, 55ae55e at slow and e29fdfd at fast, schematic blocks and extracted ILFD):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - VCO offset at the release, fitted (%)
     - −0.039
     - −0.029
     - −0.035
   * - fit: final offset (%), τ (ns), rms (%)
     - −0.034, 17.8, 0.013
     - +0.005, 29.7, 0.020
     - −0.033, 13.5, 0.009
   * - relock, worst of eight restart phases (µs)
     - 0.858
     - 0.783
     - 0.872
   * - relock, best of eight (µs)
     - 0.277
     - 0.349
     - 0.253
   * - CPU of the 125 °C run (s)
     - 599
     - 646
     - 654

The figures below are those of an earlier form of the relock, on commit e937abd (``signoff sim signoff/vielock.toml model --corner CORNER --at temp=125 -j 1``, blocks on their schematics and the ILFD extracted), with three wakes after three cold starts, the pump and dividers enabled together eight cycles after the tails and no VCO offset at the wake. The datasheet gives the figures of the present form from the CI run.

.. list-table::
   :header-rows: 1

   * - figure at 125 °C
     - limit
     - tt
     - slow
     - fast
   * - net leakage, worst level (nA)
     - ≤ 10
     - 3.359
     - 2.769
     - 4.429
   * - pump leakage at 0.43, 0.6, 0.77 V (nA)
     -
     - 3.264, 2.560, 1.854
     - 2.764, 2.128, 1.487
     - 4.019, 3.138, 2.308
   * - drift over 100 µs at the worst level (mV)
     -
     - 4.103
     - 3.082
     - 6.005
   * - droop in the relock runs (mV)
     -
     - 2.73
     - 2.80 to 2.88
     - 5.31 to 5.42
   * - relock from reset phase 0, 1/3, 2/3 (µs)
     -
     - 1.245, 0.725, 0.2114
     - 0.8146, 0.453, 0.2066
     - 0.8722, 0.6242, 0.2146
   * - relock, worst (µs)
     - ≤ 2
     - 1.245
     - 0.8146
     - 0.8722
   * - first compared error after the wake (ps)
     -
     - −567.6, 499.0, −34.3
     - −567.7, 499.0, −34.4
     - −567.7, 498.9, −34.4
   * - CPU of the run (s)
     -
     - 550
     - 570
     - 551

The control port adds at most 0.41 nA (fast, 0.43 V) and the filter nothing. The runs were made while the machine carried a load of 16 to 18 on 8 cores, so the CPU times read high. By the files' times about four fifths of each run goes to the block runs (the VCO's warm point and its control port above all) and one fifth to the three loop runs. At slow the run at 125 °C is the corner's normal run, and ``signoff sim`` at slow ran it twice, once as the corner and once for the relock row.

In that earlier form reset phase 0 relocked slowest. Its first feedback edge came with the release, about 0.57 ns ahead of the next reference edge, so the PFD started from a large error.

Against the transistors
-----------------------

The loop bench in signoff/vielock.toml is this script with ``--loop``. It makes the split run of benches/loop.py (the oscillator fit, the transistor run of 20 reference cycles and the settling run), with the block runs in the settling run's lane, and then runs the behavioural loop with fixed codes from the transistor run's own start: its band, its start vctrl and its first phase error. measure/agreement.py compares the two over the transistor run's window and the bench prints agreement_pct, the worst of five parts:

- the vctrl kick of the first three pump pulses,
- the vctrl ramp over the rest of the window,
- the VCO's gain against vctrl, fitted with a first-order lag,
- that lag,
- the phase error at each compared edge.

A loop gain 25% off or a missing control-port lag fails the 20% row (tests/test_agreement.py).

Results
-------

Figures from the model bench in one ``bash .ci/run`` in a fresh clone of commit 5afabe4 (R1 at 5.35 kΩ, the VCO with its 30 µm compensation group, the ILFD with its 66-unit tail), schematic block runs. The linear loop counts the measured control port and the pump's output capacitance.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - bandwidth, open-loop unity-gain frequency, over the five cases (MHz)
     - 3 to 5
     - 3.544 to 4.718
     - 3.086 to **5.045**
     - 3.517 to 4.314
   * - phase margin (deg)
     - ≥ 55
     - 64.38 to 67.88
     - 61.58 to 68.59
     - 66.63 to 68.33
   * - cases with no locking band
     - 0
     - 0
     - 0
     - 0
   * - KVCO at the lock point over the cases (MHz/V)
     -
     - 525 to 724
     - 468 to 815
     - 497 to 625
   * - cold start (µs)
     - ≤ 30
     - 22.76
     - 23.05
     - 22.95
   * - random jitter, estimate (ps)
     - ≤ 1.3
     - 0.613
     -
     -
   * - warm offset of the VCO points (MHz)
     -
     - −19.97
     - +32.60
     - −27.67
   * - R1 (kΩ)
     -
     - 5.353
     - 5.996
     - 4.785
   * - control port on the running VCO (kΩ, pF)
     -
     - 1.554, 1.354
     - 1.526, 1.379
     - 1.614, 1.304
   * - pump output capacitance at 0.6 V (fF)
     -
     - 151.1
     - 144.6
     - 158.1
   * - Icp at 0.6 V, up and down (µA)
     -
     - 199.0, 198.8
     - 173.6, 173.4
     - 229.4, 228.9
   * - CPU (s)
     -
     - 540, with the noise budget
     - 294
     - 377

At slow the five cases span KVCO from 468 to 815 MHz/V, a ratio of 1.74, and the bandwidth follows it to a ratio of 1.63 against the 1.67 that the 3 to 5 MHz window allows. No R1 centres that spread with margin (Design failures, Pump, filter and bias).

R1 was 6.0 kΩ until the VCO retune for the redesigned ILFD raised KVCO at the chosen band's lock point to about 700 MHz/V at tt (5.07 and 5.14 MHz in two tt cases), and 5.7 kΩ until the VCO's larger compensation group raised KVCO at slow's upper window end (5.28 MHz at slow).

The first runs, before the merges and without the control port in the linear loop, gave 2.70 to 5.26 MHz and 70.2 to 71.3°, and a cold start of 22.75 to 23.04 µs.

The planted fault (tests/faults/filter_r1_width.patch) draws R1 2 µm wide. Applied with ``patch -p1`` to a copy of the project with R1 at 5.7 kΩ (before the move to 5.35 kΩ), the model bench at tt (``signoff sim signoff/vielock.toml model --corner tt -j 1``) read R1 2.865 kΩ and 2.04 to 2.67 MHz, so bandwidth_min fails.
