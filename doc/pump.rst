Pump, filter and preset
=======================

The pump steers a 200 µA source and sink between the filter (out) and a dump node that a unity-gain buffer holds at out. A replica branch, a quarter of each side, sits at the same voltage as out, and its amplifier sets the source's gate so that the replica's up and down currents match there. The sink mirrors a reference current of 0.6 V across an rppd, so Icp·R1 follows the bandgap and not the resistor. The switch drivers gate up and dn with the enable, which tri-states the pump.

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
   * - lpf
     - vcp, hold, vctrl
     - inout
     - pump node, C1's node, VCO control port

Filter
------

The filter was retuned with the VCO's control port counted, four 19.6 kΩ feeds into about 0.17 and 0.41 pF a side. With the planned Icp and KVCO the linear loop of model/loop.py gives 3.68 MHz and 64.0° of margin, and 3.01 to 4.44 MHz with at least 61.0° over loop gains of 0.80 to 1.24.

.. list-table::
   :header-rows: 1

   * - element
     - value
     - kit device
   * - R1
     - 6.0 kΩ
     - rppd, 1 × 23.08 µm
   * - C1
     - 80 pF
     - eight cap_cmim of 81.6 µm square
   * - C2
     - 0.2 pF
     - cap_cmim, 11.5 µm square
   * - R3
     - 1.0 kΩ
     - rppd, 1 × 3.62 µm
   * - C3
     - 0.1 pF
     - cap_cmim, 8.1 µm square

Preset
------

While vctrl_preset is asserted, a follower with a 400 µA tail copies vbg and two switches connect it to out and to hold. Through R1 alone C1 would take about 2 µs, so hold is driven directly. The follower's tail is off outside the preset, and its load is parked off.

Net charge and static phase error
---------------------------------

In lock the pump's net charge comes from the reset overlap, in which both switches conduct for about 120 to 230 ps, from the switches' edges, and from mismatch between each side and its replica. We matched the turn-off of the up switch to that of the dn switch by the width of its driver's pull-up. The current sources and their replicas are long devices, because a 2 mV threshold difference between the source and its replica moved the zero-charge offset by about 19 ps at slow and vctrl 0.87 V, where the up source is near its compliance.

The pfdcp bench finds the zero-charge offset at vctrl 0.33, 0.43, 0.6, 0.77 and 0.87 V. Each point is one run from the operating point: the feedback is on time for six cycles and then late by 15 ps, and the charge of cycles 4 and 5 and of cycles 7 and 8 gives the slope and the offset. The run stops with an error when the charge of cycle 5 differs from that of cycle 4 by more than 0.2 fC. The spur is taken from the ripple at the varactor nodes in a run at the worst point's offset, with the highest KVCO at the lock point measured on the first landing (610 MHz/V). pfdcp_period steps the offset through 100 to 700 ps either way for the sign of the mean charge, and finds the blind time by halving.
