Pump, filter and preset
=======================

The pump steers a 200 µA source and sink between the filter (out) and a dump node that a unity-gain buffer holds at out. A replica branch, a quarter of each side, sits at the same voltage as out, and its amplifier sets the source's gate so that the replica's up and down currents match there. The sink mirrors a reference current of 0.6 V across an rppd, so Icp·R1 follows the bandgap and not the resistor. The switch drivers gate up and dn with the enable, which tri-states the pump. A second enable, legs_en, stops the source and sink in standby.

The filter is third order. C1 is reached from outside the filter on its own port (hold), so that the preset can charge it directly.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - direction
     - function
   * - cp
     - up, upb, dn, dnb
     - in
     - PFD outputs and their complements
   * - cp
     - out
     - inout
     - pump output, the filter's pump node (vcp)
   * - cp
     - hold
     - inout
     - C1's node, driven only while vctrl_preset is asserted
   * - cp
     - vref
     - in
     - bandgap output (vbg), 0.6 V
   * - cp
     - icp0, icp1
     - in
     - pump current code (100, 150, 200, 250 µA)
   * - cp
     - en, preset
     - in
     - cp_en and vctrl_preset
   * - cp
     - legs_en
     - in
     - source and sink legs on, vco_en in the core
   * - lpf
     - vcp, hold, vctrl
     - inout
     - pump node, C1's node, VCO control port

Filter
------

The filter was retuned with the VCO's control port counted, four 19.6 kΩ feeds into about 0.17 and 0.41 pF a side. R1 was then lowered from 6.0 to 5.7 kΩ, because the VCO retune for the redesigned ILFD raised KVCO at the chosen band's lock point to about 700 MHz/V at tt, and the model bench read up to 5.14 MHz there. It went on to 5.35 kΩ when the VCO's larger compensation group raised KVCO at slow's upper window end, where the model bench read 5.28 MHz with 5.7 kΩ. It went back up to 6.1 kΩ once the pump's compliance was measured at five control voltages and the VCO's tail was filtered: KVCO at the window's upper end (0.77 V) then read 418 to 466 MHz/V over the corners and the model bench 2.75 to 4.18 MHz, whose spread fits the 3 to 5 MHz window (Design failures, Pump, filter and bias). With the planned Icp (200 µA) and KVCO (500 MHz/V) the linear loop of model/loop.py gives 3.73 MHz and 63.7° of margin with 6.1 kΩ, against 3.34 MHz and 65.6° with 5.35 kΩ. The measured loop is given in the behavioural model note (Results). It came down to 5.15 kΩ when the VCO's varactor groups were biased apart: KVCO over the window then read 501 to 778 MHz/V, flatter but higher at its upper end, and the model bench read up to 5.57 MHz with 6.1 kΩ and 3.27 to 4.83 MHz with 5.15 kΩ over the corners. The smaller port also took about 1 pF off vcp, and the loop rang at slow, so C2 went from 0.2 to 1.2 pF (Design failures, Pump, filter and bias).

.. list-table::
   :header-rows: 1

   * - element
     - value
     - kit device
   * - R1
     - 5.15 kΩ
     - rppd, 1 × 19.8 µm
   * - C1
     - 80 pF
     - eight cap_cmim of 81.6 µm square
   * - C2
     - 1.2 pF
     - cap_cmim, 28.3 µm square
   * - R3
     - 1.0 kΩ
     - rppd, 1 × 3.62 µm
   * - C3
     - 0.1 pF
     - cap_cmim, 8.1 µm square

Preset
------

While vctrl_preset is asserted, a follower with a 400 µA tail copies vbg and two switches connect it to out and to hold. Through R1 alone C1 would take about 2 µs, so hold is driven directly. The follower's tail is off outside the preset, and its load is parked off.

Standby
-------

With legs_en low, MPSEN opens between the source and its two switches, and MNSEN between the sink and its switches. The source's drain rises to vdd and the sink's falls to ground, so neither leg carries current, while their gates stay biased. The tri-stated switches stay as they are, with a and b on the dump node, which the buffer holds at out. The replica carries a quarter-size copy of each switch, always on, so it still sees the legs' drops.

The currents that stay on in standby each hold a node that the wake needs:

================================== ============ ==========================================================
current                            µA           holds
================================== ============ ==========================================================
reference amplifier and unit       35           pr, the code legs' gate
code legs into MNC                 100          ncp, the sink's and the replica sink's gate (icp 10)
replica branch                     50           rep at out, and so the replica's current
replica amplifier                  20           vbp, the source's gate
dump buffer                        40           dump at out, so the off switches see no voltage
amplifier bias (RB, MNB1)          20           nb and pb
================================== ============ ==========================================================

The dump buffer is what keeps the filter's leakage low. Without it, a and b would sit at the rails and the off switches would leak into out.

In the core legs_en is vco_en, which rises with the tails eight clk_ref8 cycles before div_en and at least ten before cp_en. When legs_en rises, the channel charge of MNSINK and MPSRC moves as their drains leave the rails. It kicks ncp up by about 36 mV and vbp down by about 48 mV, and the replica amplifier rings as it recovers. The cp bench takes the tri-stated pump's supply current after legs_en rises at out 0.6 V, and gives the last time it lies more than 2 µA (1% of Icp) from its final value (legs_settle_ns). A hand run of that deck with 0 V sources in the legs gave the source within 1% of its final current 72 ns after legs_en and within 0.1% after 109 ns, and the sink within 1% after 26 ns and 0.1% after 52 ns (tt, schematic, commit c34280b).

Net charge and static phase error
---------------------------------

The static phase error is the offset between the buffered reference and feedback edges at the PFD inputs. The pfdcp bench drives ref and fb through two copies of the reference buffer from identical sources with 30 ps edges. In the core the reference buffer takes ref_in's fast edge and the feedback buffer the TSPC stage's slow one, so the offset between ref_in and fb at pll_ref's ports differs from this figure by the two buffers' delay difference.

In lock the pump's net charge comes from the reset overlap, in which both switches conduct for about 120 to 230 ps, from the switches' edges, and from mismatch between each side and its replica. We matched the turn-off of the up switch to that of the dn switch by the width of its driver's pull-up. The current sources and their replicas are long devices, because a 2 mV threshold difference between the source and its replica moved the zero-charge offset by about 19 ps at slow and vctrl 0.87 V, where the up source is near its compliance.

The pfdcp bench finds the zero-charge offset at vctrl 0.33, 0.43, 0.6, 0.77 and 0.87 V. Each point is one run from the operating point, with the PFD starting in reset: the feedback is on time for six cycles and then late by 15 ps, and the charge of the two cycles before the step and of the second and third after it gives the slope and the offset. A point whose charge still changes by more than 0.2 fC from one cycle to the next is run again with twelve cycles before the step, and the bench stops with an error if it still drifts. Every run first seeks its operating point with 1 GΩ from every node to ground and then without, because the plain operating point failed in mismatch samples at fast. The slope is taken on the late side, where the up switch has only begun to conduct, so it lies below Icp (down to 117 µA at slow and 0.87 V without mismatch, and 107 µA in one sample). For a point whose offset is negative, where the dn current sets the slope, the figure is therefore on the high side, by up to about 5 ps in one tt sample, and the residual charge of the lock run shows by how much. The spur is taken from the ripple at the varactor nodes in a run at the worst point's offset, with the highest KVCO at the lock point measured on the first landing (610 MHz/V). pfdcp_period steps the offset through 100 to 700 ps either way for the sign of the mean charge, and finds the blind time by halving.

Results
-------

All figures are from the schematic. The pfdcp rows below come from ``signoff sim signoff/vielock.toml pfdcp --corner X --samples 16`` with R1 at 5.7 kΩ (the CI figures with 5.35 kΩ are in the README) and hold 16 mismatch samples at each corner, and the other figures are taken without mismatch. The cp and pfdcp_period rows come from earlier runs with R1 at 6.0 kΩ. A rerun at tt with 5.7 kΩ (``signoff sim signoff/vielock.toml cp pfdcp_period --corner tt``) gave 199.0 µA, a blind time of 0.23 of the period, 0.42 µs of preset settling, an offset of −6.8 mV and 0.02 nA of leakage.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - Icp at out 0.6 V (cp), µA
     - 199.1
     - 173.7
     - 229.5
   * - net charge a cycle at zero offset, vctrl 0.33 to 0.87 V (pfdcp), fC
     - −0.45 to 0.51
     - −0.86 to 0.69
     - 0.02 to 0.60
   * - static phase error at the PFD inputs, worst of 16 samples (pfdcp), ps
     - 20.0
     - 26.7
     - 12.5
   * - 625 MHz spur (pfdcp), dBc
     - −73.5
     - −71.2
     - −72.1
   * - least charge slope without mismatch (pfdcp), µA
     - 151
     - 117
     - 181
   * - blind time (pfdcp_period), share of the period
     - 0.21
     - 0.30
     - 0.16
   * - preset settling to 5 mV (cp), µs
     - 0.43
     - 0.71
     - 0.24
   * - preset offset from vbg (cp), mV
     - −6.8
     - −11.8
     - −2.5
   * - leakage of the tri-stated pump at out and hold (cp), nA
     - 0.02
     - 2.1
     - 0.05

The leg switches were checked at tt alone, on the schematic. The cp bench (``signoff sim signoff/vielock.toml cp --corner tt``, commit c34280b) gives 197.5 µA at out 0.6 V, 1.5 µA less than without the switches, a mismatch of 0.83% at out 0.3 V, 0.019 nA of leakage tri-stated with the legs on and with them off, 0.310 mW in standby against 0.547 mW tri-stated with the legs on, and 74 ns for legs_settle_ns. pfdcp without mismatch (``--samples 0``, same commit) gives a net charge at zero offset of −0.67 to 0.54 fC over vctrl 0.33 to 0.87 V, where the same run without the leg switches gave −0.46 to 0.51 fC, and a spur of −72.6 dBc. pfdcp_period gives the right charge sign and a blind time of 0.227 of the period. A hand run of the cp bench's deck at 125 °C, tri-stated with the legs off, gave 3.8 nA into out and hold at 0.3 V and 2.6 nA at 0.6 V, the same as with the legs on. At slow the same commit gives 172.2 µA, a mismatch of 0.75% at out 0.3 V and −0.13% at 0.9 V, 2.1 nA of leakage, 0.250 mW in standby and 64 ns for legs_settle_ns (cp bench), and −1.17 to 0.25 fC at zero offset without mismatch (pfdcp ``--samples 0``). With 16 mismatch samples at slow (``signoff sim signoff/vielock.toml pfdcp --corner slow``) the worst static phase error is 20.4 ps and the spur −71.8 dBc. The fast corner and the tt mismatch samples were not run with the leg switches.
