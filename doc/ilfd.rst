ILFD
====

The first divider is an injection-locked divide-by-three on a single centre-tapped coil of 6 nH (Q 10), kept as a pi model outside the cell. An nMOS cross pair (32/0.13 µm) sustains the tank, and the pMOS tail M4 with six switched units feeds the centre tap. Injection follows the dual-injection scheme of the single-inductor ILFD paper (Section III): the floating-source injector M1a/M1b, the direct injector M2 across the tank and the tail, whose gate takes the second harmonic of the injector common node cm. We estimate the range from its equation 42, written as range ≈ ΣIinj·ωL/A with A the differential swing, so a larger coil and wider injectors widen it while the amplitude target does not.

Ports
-----

====================  =========  ==========================================================
Port                  Direction  Use
====================  =========  ==========================================================
injp, injn            in         VCO tank, AC-coupled to the M1 gates
outp, outn            inout      tank, coil ends, peak detector and first CML divider
ct                    inout      coil centre tap and tail drain
bank0 to bank3        in         binary cmim bank, a set bit lowers the frequency
tail0 to tail5        in         thermometric tail units, 0.35 mA each
ib                    inout      50 µA from the bias block, for the amplifier tails
vbg                   in         0.6 V bandgap, high impedance
en                    in         enable, low parks M4 and the tail units that are on
vdd, vdd25, vss       inout      supplies, vdd25 only for the M1 bias amplifier's output
====================  =========  ==========================================================

Tank and injectors
------------------

- M1a/M1b are thick-oxide nMOS (48/0.45 µm), gates AC-coupled through 200 fF and biased at vb1 through 20 kΩ. They run ohmic at about 250 Ω each.
- M2 (40/0.13 µm) sits across the tank, and its gate takes cm through 96 fF with 340 Ω to vb2. vb2 is one weak-inversion Vgs above the tank level (about 1.5 µA in a 40 µm diode on the replica's return node). With the tank swinging, M2 is in weak inversion only near the zero crossings and conducts most of the cycle, hardest at each trough. At tt it carries more than a tenth of its 1.2 mA peak over 84% of the cycle.
- Rcm (120 Ω rppd) joins cm to ct. It gives cm a real load against its capacitance, so that the second harmonic there lags less (Injection phase below). ct sits near cm's DC level, so Rcm carries only about 70 µA of DC at rest.
- M4 (100/0.13 µm) takes cm through 96 fF with 340 Ω to its gate line vb4, which the nMOS switch M7 joins to vbp. vb4 is decoupled to vdd by 250 fF (Cv4), because M7's resistance alone, about 265 Ω, added 8° of lag to M4's injection. A unit that is on takes its gate from M4's gate g4 through a transmission gate, so it carries the second harmonic too. A unit that is off has its gate parked at vdd and leaves only the switch junctions on g4.
- The bank is 6, 12, 24 and 40 fF a side with nMOS switches of 2 to 16 µm on 2 µm fingers. The ilfd bench keeps a step only where the centring's search counted both codes, and the largest of those reads 0.58 to 0.68% over the corners. The step from code 3 to 4, the carry into bit 2, is not among them at tt and slow. Running free at the trimmed tail it reads 1.11% at tt (tail code 0) and 1.22% at slow (tail code 1), against 0.67% and 0.68% for the largest counted step (the ilfd bench's calibration with codes 3, 4, 7 and 8 counted as well, a hand run of ``signoff sim signoff/vielock.toml ilfd --corner tt,slow`` on a copy of commit 5958218, extracted ILFD, 65 and 56 s of CPU). The fast corner was not run this way. The top bit sits under its binary weight, because at 48 fF the step from code 7 to 8 read 1.12% at tt, about two steps of the lower bits. The drawn cell's wiring, about 40 fF a side with 10 fF between outp and outn, takes the place of the fixed capacitor that the schematic once carried across the tank.

Bias
----

The tail current does not come from the beta multiplier. An amplifier holds vbg across Rt (12 kΩ rppd) through the pMOS Mvi, whose gate is vbp, so the tail is 80 units of 50 µA plus 7 units a tail bit, and it moves with rppd alone. The base is sized so that the drawn cell at the slow corner reaches the peak detector's trip by code 4. The 2 pF on vbp is the loop's dominant pole.

M1's conductance is held against an rppd. Two 20 µA copies of the tail reference feed Rref (6 kΩ) and the replica Mrep, M1 scaled by 1/24, both returned to a diode near the tank's DC level. A two-stage amplifier sets vb1 so that Mrep matches Rref, which makes M1 1/24 of Rref over temperature. Its second stage is a thick-oxide nMOS with a 50 kΩ load to vdd25, compensated by 200 fF across it, and vb1 is decoupled by 940 fF.

Standby
-------

Standby (en low) turns off the tail and nothing else. M9 parks M4's gate line vb4 at vdd, and with it g4 and the gate of every tail unit that is on, while the nMOS switch M7 opens vb4 from vbp. The tail loop, the replica loop and M2's bias stay on, so vbp, vb1 and vb2 keep their running voltages and the injectors are biased when en rises. The amplifiers' tails are no longer switched. o1 therefore stays regulated, and Rl2 carries only the second stage's running current, which holds vb1.

When en rises, vb4 falls from vdd to vbp, and Cv4, M4's gate and the units that are on give up their charge to vbp. Without a return path, and before Cv4 was added, this lifted vbp by 96 mV on the schematic (Design failures, ILFD and peak detector). Cw (410 fF) sits between vbp and enb, the inverted enable, and takes about the same charge back as enb falls by vdd.

The wake of the block alone is run by benches/ilfd_wake.py at tt with the preset codes (bank 5, one tail unit), the peak detector and two CML stages as loads, and the ilfd bench's 50 Ω source scaled for 0.3 V zero-peak at the M1 gates at 15.1 GHz. The deck starts from the standby operating point and raises en after 5 ns. The figures below come from the extracted cell (``python3 benches/ilfd_wake.py build/signoff/ilfd/netlists/ilfd.spice`` after ``signoff run signoff/ilfd.toml``, commit f9d1e08, 309 s of CPU). Times are counted from the rise of en. A node counts as settled once it stays within 3% of its mean over the last 5 ns of the 60 ns run, and the output divides by three once its zero crossings hold their phase against a third of the input within 0.01 cycle to the end of the run. vb1 still moves by 6 mV (0.4%) over the last 10 ns.

=========================================  =======================
Figure                                     extracted, tt
=========================================  =======================
standby current, vdd and vdd25 (µA)        128.7 and 15.7
standby power (mW)                         0.194
vb1 in standby and settled (V)             1.724 and 1.723
vb2 in standby and settled (V)             1.014 and 1.015
vbp in standby and settled (V)             0.4438 and 0.4437
largest excursion of vb1, vb2, vbp (%)     5.0, 3.8, 5.6
vb1, vb2, vbp within 3% from (ns)          14.9, 5.4, 8.1
outp swing within 5% of 0.309 V (ns)       20.2
divides by exactly three from (ns)         5.5
=========================================  =======================

The tank's common level rises from 0 V to about 0.67 V at the release. This step reaches vb1 through the M1 gates and vb2 through C2, and the loops take it out within the times above. A larger Cw (250 fF in place of 165 fF, before Cv4) halved vbp's excursion but left vb1's and vb2's unchanged.

The same deck at slow and fast (``--corner slow`` and ``--corner fast``, added in commit 1b98875, on the same extracted netlist, 290 and 300 s of CPU) divides by three 8.8 and 4.1 ns after the release, and the swing settles within 5% after 34 and 15 ns. At slow, vb1 returns within 3% only after 23 ns, and the swing follows it. At fast, vb1 rings at about 50 MHz, is within 3% after 12 ns and ends the run 0.4% above its standby value. Standby takes 0.153 mW at slow and 0.240 mW at fast.

The standby current stays in the loops: Mvi's 50 µA reference, the two 20 µA copies, the two amplifier tails, Mv2's 1.5 µA and Rl2's 16 µA from vdd25. That is 0.194 mW, about twice the plan's 0.1 mW (Design failures, ILFD and peak detector).

Calibration
-----------

The logic trims the tail from code 0 one unit at a time until peak_hi is set (0.25 V zero-peak a side), then centres the bank on 8 × f_ref by counting fb against the reference. The centring is a successive approximation from the MSB, keeping a bit while the count is at or above the target, and then takes the nearer of the final code and the code above it.

The ilfd bench does the same with the transistor peak detector and divider chain. Trim and centring run in one transient that stops at each decision:

- code 0 is held 8 ns, every further code 4 ns, with clk_ref8 rising 1.5 ns before each step, so that the detector's latch has settled when peak_hi is read;
- counting starts after 24 ns, each code settles 3 ns and is counted for 5 ns, with the open fb cycle at each end interpolated from edge times in place of the logic's 1.94 µs count;
- a window whose halves differ by more than 0.15% is followed by the next one, and the bench fails after three such windows.

The lock edges follow by bisection, four steps from the centre towards ±9%, in 9 ns runs judged over the last 4 ns. A run counts as locked when the output stays within 0.01 cycle of a fixed phase against fin/3 and its frequency within 2·10⁻⁴. The VCO tank is stood in by a 50 Ω source a side at vdd25, scaled at the centre for 0.3 V zero-peak of the input tone on the M1 gates. The output adds 0.03 to 0.05 V of its own frequency there through the gate overlap, which is left out. Every reported edge is a frequency that locked.

The drawn cell is also signed off alone (``signoff run signoff/ilfd.toml``), without the peak detector and the divider chain, whose schematics still load the tank. There the trim stops at the first code whose tank swings 0.25 V zero-peak a side over the last nanosecond before the step, the centring counts the tank's own cycles (eight to an fb cycle), and the edges are bisected six steps, to about 0.14%.

At the slow and fast corners, whose temperature is one end of the range, the bench also calibrates at the other end. Each set of codes then runs at the opposite end, at 24 × 625 MHz with 0.5% either side (the centring's worst landing), and must hold lock with at least 0.15 V zero-peak a side for the first CML stage.

The VCO gives the M1 gates less than 0.3 V at some corners, so ``make ilfd-vco-drive`` runs the bench with ``--vco-drive`` (benches/ilfd_vco.toml, outside CI). After the 0.3 V edges it bisects the edges again at the same codes, with the source scaled at the centre for the VCO's own gate swing. That swing is taken from VCO_GATE_AMPLITUDE in benches/presets.py, 0.77 of the tank swing that the vco bench reads, and must follow the VCO when it changes. The drift cases are left to CI in that run. Its rows ilfd_vco_lock_low and ilfd_vco_lock_high hold the same limits as the 0.3 V edges.

The inject bench calibrates the ILFD for its own input of 15.1 GHz with the same trim and centring, as the logic would with a reference of 15.1 GHz / 24. Its netlist holds the ILFD alone, so the peak detector and the counting chain are read from their schematics. It prints the codes it used. ``make inject-edges`` (benches/inject_edges.toml, outside CI) adds the spread just inside both lock edges at those codes. The edges are bisected on the ilfd bench's deck with the gate swing of the 15.1 GHz run. The first injection run of a side sits 0.5% inside its edge, and a run that does not lock is followed by one halfway to 15.1 GHz, up to three a side, because the two decks load the tank differently (60 fF a side here against the detector's and the first divider's schematics there).

Injection phase
---------------

The inject bench takes the part of each injector's current that is odd in the input, at 5.033 GHz with 15.1 GHz in. On the drawn cell the three phasors stay 75 to 92° apart against the 30° that the specification asks for. We traced the spread to the common node cm with short single-block decks at tt.

- With cm floating, the odd part of M1's injection is its gate's input swing times the second harmonic of the tank's common level less the even part of cm. The even part comes from the square law, as cm dips by about v²/2Vov at each output peak. The odd part of cm, which drives M2 and M4 through C2 and C4, is the pair's mixing current. Both flow into the same impedance, 1/(2G0 + Y), with G0 one M1's conductance and Y the rest of cm's admittance at 2f.
- A lag φ of that impedance therefore turns M1 forward and M2 and M4 back, and the spread is about 2φ less the phase advance of the gate networks.
- Before Rcm, at tt and at rest, cm saw 9.3 + j11.9 mS at 10.07 GHz, so φ was 52°. Of its 190 fF, about 70 fF was M1's own channel, 37 fF the C2 path, 48 fF the C4 path and 20 fF wiring. In the running tank M1's conductance falls, because its Vds swings 0.32 V against 0.23 V of overdrive, and the even part of cm sat 68° behind the phase that the square law alone gives.
- M2 and M4 act as linear mixers despite M2's weak-inversion bias. Each odd phasor sits 180° plus about 7° behind the odd 2f at its gate, and g2 and g4 are ahead of cm by about 16° and 10°.

Every change that lowers φ or adds phase advance also lowers the odd injection, by roughly 10 to 15% of its sum for every 10° of spread in our hand runs, and the lock range at slow had about 28% of its injection to spare. With C2 and C4 driven from an ideal copy of cm, M1's channel and the wiring alone still leave 96° with the 48 µm M1 and 74° with 24 µm. A half-width M1 at 0.47 V of overdrive lost half the lock range at slow. Rcm cost the least injection for its gain and is kept. With it, cm sees 15.5 + j13.3 mS at rest (φ of 41°). The spread stays open.

==============================  ============  ============  ============
Figure                          tt            slow          fast
==============================  ============  ============  ============
codes (bank, tail)              8, 0          5, 2          9, 0
spread (°)                      84.63         75.36         92.31
M1 to output (°), (µA)          +59.4, 58     +54.0, 37     +65.3, 84
M2 to output (°), (µA)          −25.2, 142    −21.4, 93     −26.6, 198
M4 to output (°), (µA)          −24.7, 85     −20.4, 58     −27.1, 111
CPU (s)                         250           169           166
==============================  ============  ============  ============

These come from ``signoff sim signoff/vielock.toml inject --corner X -j 1`` on commit 93c5d78. At tt the earlier reading, against a copy with its inputs at DC, gives 60.12° on the same run. At the slow corner's lower lock edge (14.5 GHz in, a hand run of the bench's deck with the input moved) the spread widens to 119.4°, with M2 at −95.2° and M4 at −75.6°, because M2 and M4 turn with the detuning faster than M1. The schematic, without the drawn wiring, runs at 5.21 GHz at tt's code 8 and does not lock at 15.1 GHz, and at code 15 it reads 110.4°, 109.9° and 109.7° at tt, slow and fast (hand runs).

With its own calibration for 15.1 GHz (commit 90ede70, ``signoff sim signoff/vielock.toml inject --corner X -j 1``) the inject bench centres at bank 5 with tail code 0 at tt and at bank 4 with tail code 1 at slow, both 15.107 GHz free-running. It reads 88.17° at tt (M1 +55.0°, M2 −33.2°, M4 −32.9°) and 74.44° at slow (M1 +44.2°, M2 −30.2°, M4 −29.9°), in 308 and 203 s of CPU. At fast (commit dd73758) it centres at bank 6 with tail code 0 (15.094 GHz) and reads 94.99° (M1 +60.9°, M2 −33.6°, M4 −34.1°) in 219 s of CPU. On the same commit ``make ilfd-vco-drive`` at slow holds lock from 14.667 to 15.342 GHz with the VCO's 0.18 V at the M1 gates, against 14.414 to 15.595 GHz at 0.3 V (247 s of CPU, 98 s of it for the second pair of edges).

Layout
------

The cell is drawn by layout/ilfd.py (``make layout``), which places the kit's Magic device generators in rows and wires them with its own straps, Metal3 tracks above each row and Metal4 verticals between rows. From the bottom, the rows are the bias capacitors, the bias nMOS and pMOS, the bias resistors, the bank switches, the bank capacitors, the core (M3a, M2, M3b), the injectors (C2, M1a, M1b, C4), their coupling capacitors, gate resistors and Rcm, the tail switches and the tail (the six units around M4). The coil stays outside as its pi model, and every port, outp, outn and ct among them, is labelled on metal in the top cell.

The two halves are mirror images about the cell's axis: M1a and M1b, M3a and M3b, Cinp and Cinn, Rg1p and Rg1n and the bank's plates, with the gate lines gp and gn, the tank lines and the common node drawn on the same layers over equal lengths. outp and outn take the inner strips of M1 and M3, so the guard rings sit on cm and vss. The injectors, M2, M4 and the bias devices use fingers of about 8 µm, because the extraction writes one device a finger and every bench that holds the ILFD pays for each of them. M3 and the bank switches stay on 2 µm fingers (Design failures, ILFD layout). Magic writes rppd without its EXTBlock layer, so the script adds it to the GDS with KLayout.

Results
-------

Figures of the ilfd bench on the extracted cell with Rcm and the 40 fF top bit (``signoff sim signoff/vielock.toml ilfd --corner X -j 1``, commit 9623df9). The edges at tt and fast are the ends of the ±9% bracket.

==========================  =======  ============  ============
Figure                      tt       slow          fast
==========================  =======  ============  ============
trim code                   0        2             0
bank code                   8        5             9
centre (GHz)                15.002   15.007        14.960
lock low (GHz)              13.905   14.416        13.698
lock high (GHz)             16.014   15.682        16.223
largest counted step (%)    0.67     0.68          0.58
power (mW)                  4.79     4.45          5.71
M4 least Vsd (V)            0.485    0.386         0.571
swing after cold trim (V)   n/a      0.278         0.320
swing after hot trim (V)    n/a      0.334         0.289
tank drift, −40 to 125 °C   n/a      0.55%         0.32%
CPU (s)                     140      204           225
==========================  =======  ============  ============

The drift cases held lock at both test frequencies at slow and fast. The drawn cell alone (``signoff run signoff/ilfd.toml``, commit c297788, SIGNOFF PASS with the planted layout fault caught) trims at code 0 at slow, centres at bank 5 (14.995 GHz) and holds lock from 14.447 to 15.586 GHz, in 152 s of CPU.

The figures below predate Rcm and the 40 fF top bit.

Figures of the ilfd bench on the extracted cell (CI run of 940d574, ``signoff run signoff/vielock.toml``, M4 at 80 units). The edges at tt and fast are the ends of the ±9% bracket, so the range there is at least the figure given. CPU time is that of the bench's ngspice runs.

==========================  =======  ============  ============
Figure                      tt       slow          fast
==========================  =======  ============  ============
trim code                   1        2             0
bank code                   5        4             5
centre (GHz)                14.983   15.032        14.987
lock low (GHz)              13.719   14.355        13.722
lock high (GHz)             16.163   15.708        16.251
largest counted step (%)    0.61     0.68          0.52
power (mW)                  5.17     4.44          5.69
M4 least Vsd (V)            0.435    0.322         0.504
swing after cold trim (V)   n/a      0.280         0.322
swing after hot trim (V)    n/a      0.347         0.305
tank drift, −40 to 125 °C   n/a      0.21%         0.10%
CPU (s)                     321      499           536
==========================  =======  ============  ============

The drift cases held lock at both test frequencies at slow and fast. The drawn cell alone (``signoff run signoff/ilfd.toml``, same run) trims at code 0 at slow, centres at bank 4 (15.034 GHz) and holds lock from 14.463 to 15.689 GHz, in 375 s of CPU.

The inject bench (same run, extracted cell, the codes above, 15.1 GHz) gives an injection spread of 87.30°, 81.20° and 85.07° at tt, slow and fast, against 30° allowed. M1 delivers 160, 102 and 210 µA and leads the output by 55.6°, 52.4° and 51.7°, M2 delivers 169, 98 and 197 µA and lags by 31.7°, 28.7° and 33.3°, and M4 delivers 108, 69 and 142 µA and lags by 22.7°, 21.8° and 24.9°. The bench took 377, 350 and 375 s of CPU. On the schematic with its estimated wiring the spread was 68.18°, 52.91° and 66.39°.

With the standby change (Standby above), the ilfd bench at tt on the extracted cell (``signoff sim signoff/vielock.toml ilfd --corner tt -j 1``, commit f9d1e08, 323 s of CPU) again trims to code 1 and centres at bank 5 (14.984 GHz), and locks from 13.719 to 16.163 GHz at 5.18 mW with 0.436 V across M4. The drawn cell alone (``signoff run signoff/ilfd.toml``, same commit) holds lock from 14.458 to 15.684 GHz at slow. The inject bench at tt (same commit) reads a spread of 87.59°, with M1 at +55.5°, M2 at −32.1° and M4 at −24.0° (106 µA). The slow and fast corners were not rerun.

With the VCO's own swing on the M1 gates (``make ilfd-vco-drive``, ``signoff sim benches/ilfd_vco.toml ilfd_vco --corner X -j 1`` on commit 97f1d42, extracted cell) the calibrated codes hold lock as below. The 0.3 V edges of the same runs match the CI run above within the bisection's step. At fast the VCO's 0.32 V moves neither edge by a bisection step (0.56%), so both pairs read alike. At slow the VCO's 0.18 V narrows the range to 14.690 to 15.451 GHz, and both ilfd_vco rows miss.

==============================  =======  =======  =======
Figure                          tt       slow     fast
==============================  =======  =======  =======
VCO swing at the M1 gates (V)   0.25     0.18     0.32
lock low at 0.3 V (GHz)         13.729   14.352   13.726
lock high at 0.3 V (GHz)        16.175   15.704   16.256
lock low, VCO swing (GHz)       13.982   14.690   13.726
lock high, VCO swing (GHz)      16.006   15.451   16.256
CPU (s)                         240      202      223
CPU of the VCO-swing edges (s)  87       78       92
==============================  =======  =======  =======

On the cell with Rcm and the 40 fF top bit, with the VCO's gate swing taken from the vco bench's gate drive with the VCO's tail 8% larger (0.240, 0.203 and 0.299 V, ``make ilfd-vco-drive`` on commit af7f482, extracted cell, 87 to 94 s of CPU for the VCO-swing edges), the calibrated codes (8/0, 5/1, 9/0) hold lock from 14.158 to 15.846 GHz at tt, 14.667 to 15.427 GHz at slow and 13.698 to 16.223 GHz at fast, against 13.905 to 16.015, 14.414 to 15.595 and 13.698 to 16.223 GHz at 0.3 V. Both edges miss at slow, where the VCO gives the gates 0.203 V, and the case stands in the pending list as ilfd_vco_drive.

With its own calibration for 15.1 GHz (commit 02cdc88, ``signoff sim signoff/vielock.toml inject --corner X -j 1``) the inject bench centres at bank 4 at every corner, with tail codes 0, 2 and 0 and free-running centres of 15.086, 15.028 and 15.069 GHz. The spread of the part odd in the input reads 118.04°, 111.44° and 120.00°, against 118.22°, 111.44° and 118.79° at the preset codes (5/1, 4/2, 5/0) on commit 20e785d. The bench takes 289.5, 183.2 and 196.3 s of CPU against 238.9, 149.4 and 149.2 s before, about 34 to 51 s a corner more.

``make inject-edges`` (commits 7de00d6 at slow, d7c58e0 at fast and tt, the same codes) reads the spread near both lock edges:

==============================  ========  ========  ========
Figure                          tt        slow      fast
==============================  ========  ========  ========
low edge, ilfd deck (GHz)       13.898    14.352    13.797
run near it (GHz)               13.968    14.424    13.866
spread there (°)                146.86    143.49    130.24
high edge, ilfd deck (GHz)      16.274    15.704    16.340
run near it (GHz)               15.646    15.363    16.259
spread there (°)                108.49    104.49    114.14
CPU (s)                         847       725       602
==============================  ========  ========  ========

At the low edge M2 and M4 lag the output by 74 to 111° while M1 leads by 36 to 52°. Towards the high edge all three turn ahead, M1 to +107° and M2 and M4 to within 8° of the output at tt, and the spread stays above 100°. At tt and slow the inject deck does not lock 0.5% inside the ilfd deck's high edge (16.193 and 15.626 GHz), so the high runs there sit halfway to 15.1 GHz and the deck's own high edge lies between the two frequencies. Its range sits lower than the ilfd deck's. The two decks differ in the tank's load, 60 fF a side here against the detector's and the first divider's schematics there, and that share was not separated.

At the crossings (``make crossings-ilfd``, run on the schematic before the cell was drawn, with Cfix and M4 at 66 units) every row held:

==========================  ================  ================
Figure                      ss, 1.14 V, −40   ff, 1.26 V, 125
==========================  ================  ================
trim code (highest)         2 (3)             1 (2)
bank code                   6                 8
lock low (GHz)              13.742            14.105
lock high (GHz)             16.275            15.965
power (mW)                  4.09              5.17
M4 least Vsd (V)            0.333             0.523
swing after cold trim (V)   0.296             0.346
swing after hot trim (V)    0.336             0.292
CPU (s)                     398               390
==========================  ================  ================

Common node trials
------------------

The inject bench reads the part of each injector's current that is odd in the input. We reran its deck by hand on the extracted cell of adc9d91 (before Rcm and the 40 fF top bit) at tt, bank 5 and tail 1, with cm, g2, g4 and the M1 gates added to its output, and split cm's and the gates' second harmonic into the parts that are even and odd in the input in the same way.

In the square-law triode model the odd part of M1's differential current is −β·g·(vc − vcm), where g is the odd half of the gate drive (3f) and vc − vcm the even part of the voltage from the tank's common level to cm. The even second harmonic on cm is M1's own rectification of the tank swing, a current of about −β·v²/4 into cm, across cm's impedance Zcm. The odd second harmonic on cm is M1's mixing current β·g·v across the same Zcm, and M2 and M4 take it through C2/Rg2 and C4/Rg4 with a phase advance δ. M1 therefore follows φ − θz, and M2 and M4 follow φ + θz + δ, where φ is the input's phase against the output and θz the angle of Zcm at 2f. To first order the lock phase drops out of the spread: one bank code (5 to 6) moved φ by 2.4° and the three phasors by 2.3 to 3.6°, and at tt

    M1 − M2 ≈ 23° − 2·θz − δ2

held within 1° for the cell as drawn, with 50 Ω on cm and with Rg2 and Rg4 at 100 Ω.

As drawn, θz is −53° and δ2 is 16°. M1's channels give cm about 10 mS against 13.3 mS of capacitance, of which M1's own junctions and gates take 6.9 mS, the C4 branch 3.8 mS and the C2 branch 2.6 mS. A resistive path on cm turns θz towards 0°, but cm's swing falls with the magnitude of Zcm, and a larger phase advance costs gate swing:

============================  ===========  ==============  ==============  ===================
Figure (tt, bank 5)           as drawn     50 Ω and 2 pF   Rg2, Rg4        1.0 nH, 6 Ω, 2 pF
                                           on cm           at 100 Ω        on cm, Rg at 100 Ω
============================  ===========  ==============  ==============  ===================
θz (°)                        −53.3        −34.0           −55.2           +2.7
δ2 (°)                        16.1         16.0            39.9            39.9
cm, odd 2f (mV)               69.0         34.3            62.0            76.9
M1 (µA, °)                    102, +89.6   39, +68.8       93, +73.8       57, +53.8
M2 (µA, °)                    237, −24.0   94, −6.3        125, −19.8      161, +36.6
M4 (µA, °)                    106, −28.6   48, −0.6        74, −34.2       132, +50.7
spread (°)                    118.2        75.1            108.0           17.3
sum of the phasors (µA)       313          157             204             348
============================  ===========  ==============  ==============  ===================

On cm, 50 Ω took 43° off the spread and halved the injection. Rg2 and Rg4 at 100 Ω took 10° off and a third of the injection, because M4's gate, with the tail units on it, gains less phase advance than M2's. At the present overdrive M1's own capacitance keeps θz more negative than about −39° however wide M1 is made, because its conductance and its capacitance both grow with its width. A coil in series with a MIM from cm to vss, about 1 nH at Q 10, cancels cm's capacitance near 2f, so that θz is near 0° and cm's swing grows. With the larger phase advance of Rg2 and Rg4 at 100 Ω, the three then lie within 17° at bank 5. The square-law terms no longer describe M1 there, because its 4f term and a term in g·v² of about 50 µA near φ − 35° carry much of its phasor.

The coil raises the free-running frequency by about 2% (three bank codes), so we added 14 fF to each tank node to keep the centre. The trial ran on the extracted cell with the coil as an ideal 1.0 nH and 6 Ω in series with 2 pF, Rg2 and Rg4 at 100 Ω and the two tank capacitors added to its netlist. The ilfd bench and the inject deck were run by hand, the latter at the codes that the centring picked:

==========================  ===========  ===========  ===========
Figure                      tt           slow         fast
==========================  ===========  ===========  ===========
trim code, bank code        0, 5         2, 3         0, 7
lock low (GHz)              13.721       14.294       13.781
lock high (GHz)             15.913       15.649       16.321
largest counted step (%)    0.61         1.19         0.98
power (mW)                  4.78         4.46         5.70
M4 least Vsd (V)            0.462        0.338        0.524
tank drift, −40 to 125 °C   n/a          1.39%        1.92%
M1 (µA, °)                  53, +60.8    46, +53.6    56, +66.5
M2 (µA, °)                  156, +56.7   81, +57.6    200, +57.7
M4 (µA, °)                  146, +64.0   96, +63.6    180, +63.6
spread (°)                  7.3          10.0         8.7
sum of the phasors (µA)     355          222          436
==========================  ===========  ===========  ===========

At the codes that the inject bench preset on adc9d91 (bank 5, 4 and 5) the spread read 7.3°, 21.0° and 10.8°. With Rg2 and Rg4 as rppd of 4 × 1.3 µm (102 Ω) and 5 fF of coil oxide at each end, the spread at tt and bank 5 read 8.2°. A coil of 1.2 nH read 23.8° there and one of 0.85 nH 20.3°, with M1 down to 29 µA, so the coil must hold its value within about 15%.

The bank step at slow falls between codes 3 and 4, and it belongs to the drawn bank rather than to the coil. Free-running on the cell as drawn, code 3 to 4 moves 1.25% at slow and code 7 to 8 moves 1.17% at tt, while code 6 to 7 moves only 0.21%. The centring as drawn lands where it counts neither pair. The coil also lets the tank drift five to fifteen times more over temperature at one code, and the codes calibrated at one end still held lock at the other.

Near the lock edges the large-signal terms take over, and at the slow corner's lower edge the drawn cell's spread widens to 119.4° (Injection phase above), so the first-order relation holds only around the centre.

The coil is not in the design. It would add a second inductor to an ILFD that the specification builds on a single-inductor tank, and in the trial the tank drift over temperature rose to 1.39% and 1.92% against the 0.6% that the bank's MIM was sized for, while the bank step at slow read 1.19% (at most 1%). It would also need a port for the coil's pi model outside the cell, and every bench that holds the ILFD would change with it. The figures above come from hand runs on an edited extraction, not from the sign-off.
