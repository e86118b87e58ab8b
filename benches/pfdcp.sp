PFD, pump and loop filter with the VCO control port, real bias and bandgap

.param per=1.6n tedge=30p tstart=0.5n offset=0 step=15p vstart=0.6 settle=6
.options method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd25 vdd25 0 {vdd25}

* BIAS AND BANDGAP
xbias vbg ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vdd 0 bias
* the other blocks' bias mirrors, as in the bias bench
XML2 ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML3 ib_ilfd ib_ilfd 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML4 ib_pd ib_pd 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML5 ib_div1 ib_div1 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML6 ib_div2 ib_div2 0 0 sg13_lv_nmos w=4u l=1u ng=1

* REFERENCE AND FEEDBACK
* Feedback is late by offset for settle cycles, then by offset plus step, from
* two sources in series, so one run gives the charge at two offsets.
Vref refsrc 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {per/2 - tedge} {per})
Rref refsrc refin 50
Vfb1 fbsrc fbmid PULSE(0 {vdd} {tstart + offset} {tedge} {tedge} {per/2 - tedge} {per} {settle})
Vfb2 fbmid 0 PULSE(0 {vdd} {tstart + settle * per + offset + step} {tedge} {tedge} {per/2 - tedge} {per})
Rfb fbsrc fbin 50
xrefbuf refin ref vdd 0 refbuf
xfbbuf fbin fb vdd 0 refbuf
* prescaler and lock detector inputs, estimate
Cref ref 0 14f
Cfb fb 0 14f

* PFD AND PUMP
xpfd ref fb up upb dn dnb vdd 0 pfd
* lock detector inputs and wiring, estimate
Cup up 0 4f
Cdn dn 0 4f

* logic levels through 1 k: icp code 10 (200 uA), pump enabled, preset open
Rc0 icp0 0 1k
Rc1 vdd icp1 1k
Ren vdd en 1k
Rpre preset 0 1k

xcp up upb dn dnb cpout hold vbg icp0 icp1 en preset vdd vdd 0 cp
* ammeter for the pump charge
Vmeas cpout vcp 0
xlpf vcp hold vctrl 0 lpf
Cw_vcp vcp 0 5f

* VCO CONTROL PORT
* The VCO is disabled, so vctrl sees its feed resistors and varactors at their bias.
xvco outp outn vctrl 0 0 0 0 ib_vco ib_var ib_tune 0 0 vdd25 vdd 0 vco
.include spice/coil.sp
xcoil outp outn vdd25 0 coil l=0.45n q=10 f0=15g cox=5f

* PFD RESET STATE
* With ref and fb low the PFD's dynamic nodes are held by leakage alone, so
* the operating point is given the reset state. Without it 1 GOhm to ground
* left up asserted in one fast sample, with hold 0.2 V above vctrl.
.ic v(xpfd.n2u)={vdd} v(xpfd.n2d)={vdd}

* START FIXTURE
* Holds vctrl at vstart for the operating point and lets go within 1 ps.
Vset vset 0 dc {vstart}
Bhold vctrl 0 I = 1 * (V(vctrl) - V(vset)) * max(0, 1 - time / 1p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* WINDOWS
* The pump settles over about five cycles after the start fixture lets go.
* The two cycles before the step are on time and the second and third after
* it late by step, each window closing 300 ps before a reference edge. A point
* whose on-time charge still changes by more than drift_limit from one cycle
* to the next is run again with twice the settling cycles.
set step = 15e-12
set cycles = 2
set drift_limit = 0.2e-15
set settle_cycles = ( 6 12 )

* OPERATING POINT ATTEMPTS
* At -40 C Newton, gmin and source stepping failed in 9 of 16 mismatch
* samples, with NaN in the bias block. Each run therefore first ties every node
* to ground through 1 GOhm (rshunt). That draws below 0.9 nA at the filter,
* about 0.0014 fC a cycle. The plain deck is the second attempt.
set shunts = ( 1e9 0 )

* ZERO-CHARGE OFFSET AT EACH VCTRL
set index = 0
set worst = -1
set charge_worst = 0
set drift_worst = 0
set slope_least = 1
* Each point starts from a reset, because ngspice crashed once after altering
* the fixture between runs.
foreach volts 0.33 0.43 0.6 0.77 0.87
  set settled = 0
  foreach settle $settle_cycles
    if $settled eq 0
      let edge = 0.5e-9 + $settle * 1.6e-9 - 0.3e-9
      let on_start = edge - 2 * 1.6e-9
      let on_middle = edge - 1.6e-9
      let late_start = edge + 1.6e-9
      let late_stop = edge + 3 * 1.6e-9
      set on_start = "$&on_start"
      set on_middle = "$&on_middle"
      set on_stop = "$&edge"
      set late_start = "$&late_start"
      set late_stop = "$&late_stop"
      set solved = 0
      foreach shunt $shunts
        if $solved eq 0
          alterparam vstart = $volts
          alterparam settle = $settle
          reset
          if $shunt > 0
            option rshunt=$shunt
          end
          tran 10p $late_stop
          let ok = 0
          meas tran q_on integ i(vmeas) from=$on_start to=$on_stop
          meas tran q_first integ i(vmeas) from=$on_start to=$on_middle
          meas tran q_late integ i(vmeas) from=$late_start to=$late_stop
          meas tran vend find v(vctrl) at=$on_stop
          * a failed measure leaves its vector undefined, so ok stays 0
          let ok = length(q_on) + length(q_first) + length(q_late) + length(vend)
          if ok eq 4
            set solved = 1
            set charge_on = "$&q_on"
            set charge_late = "$&q_late"
            set vctrl_end = "$&vend"
            let drift = abs(q_on - 2 * q_first)
            set drift = "$&drift"
          else
            echo "pfdcp: run at $volts V failed with rshunt $shunt"
          end
          destroy all
        end
      end
      if $solved eq 0
        echo "pfdcp: no run at $volts V in any attempt"
        quit 1
      end
      if $drift le $drift_limit
        set settled = 1
        set point_settle = $settle
      end
    end
  end
  if $settled eq 0
    echo "pfdcp: on-time charge still drifts $drift C a cycle at $volts V"
    quit 1
  end

  let slope = ($charge_late - $charge_on) / $cycles / $step
  if slope < 50e-6
    echo "pfdcp: charge slope $&slope A at $volts V, below a quarter of Icp"
    quit 1
  end
  let offset_ps = -$charge_on / $cycles / slope * 1e12
  let charge_fc = $charge_on / $cycles * 1e15
  let slope_ua = slope * 1e6
  echo "offset_ps_$index = $&offset_ps"
  echo "charge_fc_$index = $&charge_fc"
  echo "slope_ua_$index = $&slope_ua"
  echo "vctrl_$index = $vctrl_end"
  echo "settle_$index = $point_settle"
  if $drift > $drift_worst
    set drift_worst = $drift
  end
  if slope < $slope_least
    set slope_least = "$&slope"
  end
  let charge_magnitude = abs(charge_fc)
  if charge_magnitude > $charge_worst
    set charge_worst = "$&charge_magnitude"
  end
  let magnitude = abs(offset_ps)
  if magnitude > $worst
    set worst = "$&magnitude"
    set worst_volts = $volts
    set worst_settle = $point_settle
    let seconds = offset_ps * 1e-12
    set worst_offset = "$&seconds"
  end
  let next = $index + 1
  set index = "$&next"
end
echo "phase_error_ps = $worst"
echo "charge_max_fc = $charge_worst"
let drift_fc = $drift_worst * 1e15
echo "charge_drift_fc = $&drift_fc"
let slope_min_ua = $slope_least * 1e6
echo "slope_min_ua = $&slope_min_ua"

* RIPPLE IN LOCK
* At the worst vctrl and its zero-charge offset, for the spur.
let edge = 0.5e-9 + $worst_settle * 1.6e-9 - 0.3e-9
let lock_start = edge - 2 * 1.6e-9
let lock_stop = edge + 3 * 1.6e-9
set lock_start = "$&lock_start"
set lock_stop = "$&lock_stop"
set solved = 0
foreach shunt $shunts
  if $solved eq 0
    alterparam offset = $worst_offset
    alterparam step = 0
    alterparam vstart = $worst_volts
    alterparam settle = $worst_settle
    reset
    if $shunt > 0
      option rshunt=$shunt
    end
    destroy all
    tran 10p $lock_stop
    let ok = 0
    meas tran q_lock integ i(vmeas) from=$lock_start to=$lock_stop
    let ok = length(q_lock)
    if ok eq 1
      set solved = 1
      let residual_fc = q_lock / 5 * 1e15
      echo "lock_residual_fc = $&residual_fc"
      echo "lock_vctrl = $worst_volts"
      wrdata pfdcp_lock.txt v(xvco.varp1) v(xvco.varp2)
    else
      echo "pfdcp: lock run failed with rshunt $shunt"
    end
  end
end
if $solved eq 0
  echo "pfdcp: no lock run in any attempt"
  quit 1
end
.endc

.end
