Random jitter estimate
======================

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter row is an estimate. model/noise.py takes each block's sensitivity from a simulation of its schematic at the corner, takes the device noise from .noise at the block's bias points, shapes every source by the linear loop of model/loop.py and integrates the output phase noise from 10 kHz to 40 MHz. The jitter of a noiseless transient is never read as random jitter. ``noise.jitter_budget(folder, loop)`` takes the loop values (Icp, KVCO, vctrl, N, the reference and the filter) and a folder of its own, because it writes its decks and a .spiceinit there. ``make noise`` runs the same estimate at tt with the planned values and redraws the plot below. The estimate runs at tt only.

Sources
-------

Every source is turned into phase noise at the output and added in power. With G the open-loop gain, the low-pass is G/(1+G) and the high-pass 1/(1+G), both taken in power.

.. list-table::
   :header-rows: 1

   * - source
     - device noise
     - sensitivity
     - to the output
   * - pump
     - output current with both sources on and with both off, the bias block and bandgap included
     - on for the reset pulse of a locked cycle, measured on the PFD with coincident inputs
     - (2π/Icp)² N², low-pass
   * - filter resistors
     - vctrl with the pump's output open and the VCO's control port as load
     - KVCO/f
     - high-pass
   * - varactor feeds
     - each feed resistor at its own varactor node, the four feeds taken as equal shares of KVCO
     - KVCO/f
     - high-pass
   * - VCO
     - current into the tank at 24 bias points of a cycle
     - impulse sensitivity from 20 kicks, tail pushing from a second run
     - high-pass
   * - ILFD
     - current into the tank at 24 bias points of a cycle
     - impulse sensitivity from 12 kicks, high-passed by the locking range
     - 9, low-pass
   * - reference buffer, dividers
     - each stage's own devices at its output, biased at its threshold
     - slope of the real edge at that level
     - (2π f_out)², low-pass
   * - reference source
     - not simulated, the −150 dBc/Hz floor of vielock architecture, Budgets
     -
     - N², low-pass

Oscillators
-----------

The VCO runs with its buffer and clock-tree load. The ILFD stands in as its input admittance at the VCO frequency (2.6 kΩ and 26 fF a side at tt), which halves the run. After the amplitude has settled, 20 differential charge kicks of 5 fC, about 3% of the tank's charge swing, are placed four cycles apart in one transient with trap at 200 steps a cycle. A golden-ratio step spreads them over the cycle. The phase step of each kick is the difference between straight-line fits to the zero crossings before and after it, so the slow thermal drift of the npn13G2 drops out.

The device noise is cyclostationary. At each of 24 phases of a settled cycle the tank nodes and the bases are held at their transient values by sources, and .noise reads the differential current that the devices drive into the tank, the same current that the kicks inject. White noise at each point is weighted by the square of the sensitivity there (Hajimiri and Lee, with the noise-modulating function taken from the bias points). The slow noise of the pair and the buffer keeps its sign over the cycle, so its amplitude is weighted by the sensitivity and averaged before it is squared.

The tail's slow noise reaches the tank through the pair's imbalance and through the amplitude, which the varactors turn into frequency. Short kicks miss the second path, so a second run with 200 µA more tail current measures the pushing over the cycles ahead of the first kick, and that factor is used. The ILFD uses the cycle-averaged factor, and its free-running noise is high-passed at 67 MHz, half its locking range at tt in the hand runs recorded in signoff/pending.

Edges
-----

The reference buffer, the TSPC clock stages and the level converter are biased with their input at the level that puts the stage at its threshold. Each stage's own transistors give its output noise, which is divided by the slope of the real edge at that level in a transient of the reference buffer, PFD and divider chain. The PFD samples once a cycle, so noise above half the reference folds into the band as a white floor. The self-biased input stages of the level converter are taken at their own bias point. Its gate and output stages sit near a rail there, so a copy of them is swept from cn.

A DC bias point gives each stage its full intrinsic gain, which a real edge does not have time to build. The edge terms therefore read high.

Results at tt
-------------

From ``make noise`` on commit af1a105 (``signoff sim build/noise.toml noise --corner tt -j 1``, model estimate from schematic blocks and the extracted ILFD, planned loop values: Icp 200 µA, KVCO 500 MHz/V, R1 5.35 kΩ, C1 80 pF, C2 0.2 pF, R3 1 kΩ, C3 0.1 pF).

.. list-table::
   :header-rows: 1

   * - source
     - jitter (fs)
   * - pump
     - 157
   * - dividers
     - 128
   * - VCO
     - 89
   * - filter resistors
     - 39
   * - reference buffer
     - 35
   * - reference source (assumed floor)
     - 29
   * - ILFD
     - 19
   * - varactor feeds
     - 16
   * - total (limit 1300, stretch 1000)
     - 230

The run took 319 s of CPU. The VCO alone gives −102.0 dBc/Hz at 1 MHz and −67.9 dBc/Hz at 100 kHz from the tail, and the measured pushing is 82 MHz/mA. The tail mirror's gate is filtered by 250 kΩ and 20 pF (corner near 26 kHz), so the bias block's flicker no longer sets the VCO's noise near the loop bandwidth, and the 1 MHz figure is now the VCO's white part. The same estimate on the cell before the filter (commit f67229d, same machine) gave −81.6 dBc/Hz at 1 MHz, −57.8 dBc/Hz at 100 kHz from the tail, 674 fs from the VCO and 707 fs in total. The filter's resistor and the dummy and bypass devices on its node count in the tail group.

.. image:: plots/phase_noise.png

Checks
------

These hand runs at tt were made once, outside the bench, with the same decks.

- Kicks of 10 fC instead of 5 fC change the rms sensitivity by 0.15%, and no kick's step by more than 1.9% of the peak.
- The VCO's white part at 1 MHz reads −102.5, −103.6 and −103.9 dBc/Hz with 12, 24 and 48 bias points a cycle. The bench's 24 points read 0.3 dB high.
- The pushing still drifts where the bench takes it, about 1 ns after the start, as the npn13G2 warm up. A pair of 12 ns runs gives 40.9 MHz/mA at 0.9 ns, 41.9 at 4 ns, 42.3 at 8 ns and 42.3 at 11 ns, so the bench's figure reads about 3.4% low, and the VCO's tail term about as much.

Not counted
-----------

- The CML dividers, the TSPC latch nodes and the PFD's flip-flops have no DC solution at their switching point, so their own noise is not in the estimate.
- The output buffer's additive noise at clk_out is not counted.
- The pump's noise during its switching edges is not counted. The on state is taken as both sources fully on.
- The bases of the VCO pair are held at every bias point, which shorts the base resistors' noise.
