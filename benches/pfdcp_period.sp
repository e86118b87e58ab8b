PFD and pump over a full period of offset, with the loop filter, VCO control port and real bias

.param per=1.6n tedge=30p tstart=0.5n offset=0 sweep=0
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
* With sweep = 1 the feedback lateness steps through 100, 300, 500 and 700 ps,
* three cycles each, from four sources in series, and with sweep = -1 through
* the same values early. With sweep = 0 the first source alone is late by offset.
Vref refsrc 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {per/2 - tedge} {per})
Rref refsrc refin 50
Vfb1 fbsrc fb2 PULSE(0 {vdd} {tstart + (sweep == 0 ? offset : sweep * 100p)} {tedge} {tedge} {per/2 - tedge} {per} {sweep == 0 ? 100 : 3})
Vfb2 fb2 fb3 PULSE(0 {vdd} {tstart + 3 * per + sweep * 300p + (sweep == 0 ? 1u : 0)} {tedge} {tedge} {per/2 - tedge} {per} 3)
Vfb3 fb3 fb4 PULSE(0 {vdd} {tstart + 6 * per + sweep * 500p + (sweep == 0 ? 1u : 0)} {tedge} {tedge} {per/2 - tedge} {per} 3)
Vfb4 fb4 0 PULSE(0 {vdd} {tstart + 9 * per + sweep * 700p + (sweep == 0 ? 1u : 0)} {tedge} {tedge} {per/2 - tedge} {per} 3)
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

* START FIXTURE
* Holds vctrl at vset for the operating point and lets go within 1 ps.
Vset vset 0 dc 0.6
Bhold vctrl 0 I = 1 * (V(vctrl) - V(vset)) * max(0, 1 - time / 1p)

.control
set num_threads=1
option numdgt=12

* SIGN OF THE CHARGE OVER A FULL PERIOD
* Each step is measured over its second and third cycles. A window that cuts a
* pulse at both ends still holds two whole periods of a periodic current.
set signs_right = 1
foreach sweep 1 -1
  alterparam sweep = $sweep
  reset
  tran 10p 19.4n
  foreach step 0 1 2 3
    let start = 0.5e-9 + (3 * $step + 1) * 1.6e-9 - 0.3e-9
    if $sweep < 0
      let start = start - 0.5e-9
    end
    let stop = start + 3.2e-9
    meas tran charge integ i(vmeas) from=$&start to=$&stop
    let charge_fc = charge / 2 * 1e15
    let offset_ps = $sweep * (200 * $step + 100)
    echo "charge_fc_at_$&offset_ps = $&charge_fc"
    if charge * $sweep le 0
      set signs_right = 0
    end
    unlet charge
  end
  destroy all
end
echo "charge_sign_ok = $signs_right"

* BLIND TIME
* Feedback starts late by offset. While the next reference edge still falls
* outside the reset and recovery, the charge stays positive; once it is lost
* the pump settles to short dn pulses. The first cycle carries the start and
* is left out. Six halvings between half a period and a whole one.
alterparam sweep = 0
set low = 0.8e-9
set high = 1.6e-9
repeat 6
  let middle = ($low + $high) / 2
  alterparam offset = $&middle
  reset
  tran 10p 6.6n
  meas tran charge integ i(vmeas) from=3.4n to=6.6n
  if charge > 0
    set low = "$&middle"
  else
    set high = "$&middle"
  end
  destroy all
end
let blind_ps = (1.6e-9 - $low) * 1e12
let blind_ratio = blind_ps / 1600
echo "blind_ps = $&blind_ps"
echo "blind_ratio = $&blind_ratio"
.endc

.end
