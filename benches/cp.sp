charge pump with loop filter

* SUPPLIES
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdrv vdrv 0 {vdd}
Vdd3 vdd3 0 {vdd}

* BIAS AND BANDGAP
Vdd25 vdd25 0 {vdd25}
xbias vref ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vdd3 0 bias
* the VCO's pMOS diodes take the varactor reference currents from vdd25
XML7 ib_var ib_var vdd25 vdd25 sg13_hv_pmos w=16u l=2u ng=4
XML8 ib_tune ib_tune vdd25 vdd25 sg13_hv_pmos w=16u l=2u ng=4
* the other blocks' bias mirrors, as in the bias bench
XML1 ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML2 ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML3 ib_ilfd ib_ilfd 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML4 ib_pd ib_pd 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML5 ib_div1 ib_div1 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML6 ib_div2 ib_div2 0 0 sg13_lv_nmos w=4u l=1u ng=1

* PFD STAND-IN
* Each source drives two kit-sized inverters, so up and upb (dn and dnb) are complementary CMOS.
Vup upsrc 0 dc 0
Vdn dnsrc 0 dc 0
XMPU1 upb upsrc vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
XMNU1 upb upsrc 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMPU2 up upb vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
XMNU2 up upb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMPD1 dnb dnsrc vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
XMND1 dnb dnsrc 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMPD2 dn dnb vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
XMND2 dn dnb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* CONTROL
* icp = 10 (200 uA)
Rc0 icp0 0 1k
Vc1 icp1s 0 dc {vdd}
Rc1 icp1s icp1 1k
Ven1 en1s 0 dc {vdd}
Ren1 en1s en1 1k
Rpre1 preset1 0 1k
* legs_en is high but in the standby point and the legs' wake
Vlegs1 legs1 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})
Ren2 en2 0 1k
Vpre2 preset2s 0 dc {vdd}
Rpre2 preset2s preset2 1k

* PUMP WITH FORCED OUTPUT
Xforced up upb dn dnb out1 hold1 vref icp0 icp1 en1 preset1 legs1 vdd1 0 cp
Vout out1 0 dc 0.6
Vhold hold1 0 dc 0.6

* PUMP WITH FILTER, PRESET
Xfiltered up upb dn dnb out2 hold2 vref icp0 icp1 en2 preset2 vdd2 vdd2 0 cp
Xfilter out2 hold2 vctrl 0 lpf
* VCO control port, four 19.6 k feeds into about 0.17 and 0.41 pF a side, estimate
Rfeed1 vctrl var1 9.8k
Rfeed2 vctrl var2 9.8k
Cvar1 var1 0 0.34p
Cvar2 var2 0 0.82p
.param vinit=0
.ic v(out2)={vinit} v(vctrl)={vinit} v(hold2)={vinit} v(var1)={vinit} v(var2)={vinit}

.control
set num_threads=1
option method=trap
op
let vhigh = v(vdd1)
let power = -i(vdd1) * vhigh * 1e3
set vh = $&vhigh
set cp_power = $&power

* UP AND DOWN CURRENTS
alter vup dc = $vh
dc vout 0.3 0.9 0.3
let iup = i(vout)
let iuplow = iup[0]
let iupmid = iup[1]
let iuphigh = iup[2]
set iup0 = $&iuplow
set iup1 = $&iupmid
set iup2 = $&iuphigh
alter vup dc = 0
alter vdn dc = $vh
dc vout 0.3 0.9 0.3
let idn = -i(vout)
compose iup values $iup0 $iup1 $iup2
let mismatch = 200 * (iup - idn) / (iup + idn)
let iupmid = iup[1] * 1e6
let idnmid = idn[1] * 1e6
let mlow = mismatch[0]
let mmid = mismatch[1]
let mhigh = mismatch[2]
let mmax = vecmax(abs(mismatch))
echo "icp_up_ua = $&iupmid"
set icp_mid = $&iupmid
echo "icp_dn_ua = $&idnmid"
echo "mismatch_low_pct = $&mlow"
echo "mismatch_mid_pct = $&mmid"
echo "mismatch_high_pct = $&mhigh"
echo "mismatch_max_pct = $&mmax"
alter vdn dc = 0

* LEAKAGE IN TRI-STATE
* The filter node leaks through the pump output and the preset switch on C1.
alter ven1 dc = 0
op
let leaklow = (abs(i(vout)) + abs(i(vhold))) * 1e9
set leak_low = $&leaklow
alter vup dc = $vh
alter vdn dc = $vh
op
let leak = (abs(i(vout)) + abs(i(vhold))) * 1e9
if $leak_low > leak
  let leak = $leak_low
end
echo "leak_na = $&leak"
alter vup dc = 0
alter vdn dc = 0

* STANDBY
* Legs off, tri-stated, at out 0.6 V
alter vlegs1 dc = 0
op
let standby = -i(vdd1) * $vh * 1e3
let leak = (abs(i(vout)) + abs(i(vhold))) * 1e9
echo "cp_standby_mw = $&standby"
echo "leak_standby_na = $&leak"

* LEGS' WAKE
* The tri-stated pump's supply current after legs_en rises at 100 ns, against
* its mean over the last 50 ns, from the standby operating point. Gear, because
* trap rings on the supply current.
option method=gear
tran 0.1n 400n 0 0.1n
meas tran ifinal avg i(vdd1) from=350n to=400n
let error = abs(i(vdd1) - ifinal)
let tlast = 0
meas tran tlast when error=2u cross=last
if tlast > 100n
  let settle = (tlast - 100n) * 1e9
  echo "legs_settle_ns = $&settle"
else
  echo "legs_settle_ns = no crossing"
end
option method=trap
alter vlegs1 dc = $vh
destroy all

* PRESET
* From an empty filter (0) and from one at vdd (1), the settling time is the last
* moment any filter node lies more than 5 mV from its value at 3 us.
set settle_worst = 0
foreach start 0 1
  let volts = $start * $vh
  alterparam vinit = $&volts
  reset
  tran 2n 3u
  meas tran vfinal find v(hold2) at=3u
  meas tran vbg find v(vref) at=3u
  let error_out = abs(v(out2) - vfinal)
  let error_hold = abs(v(hold2) - vfinal)
  let error_port = abs(v(var2) - vfinal)
  let error_pair = (error_out + error_hold + abs(error_out - error_hold)) / 2
  let error = (error_pair + error_port + abs(error_pair - error_port)) / 2
  meas tran tsettle when error=5m cross=last
  let settle_us = tsettle * 1e6
  let offset_mv = (vfinal - vbg) * 1e3
  echo "preset_settle_us_$start = $&settle_us"
  echo "preset_offset_mv = $&offset_mv"
  if settle_us > $settle_worst
    set settle_worst = "$&settle_us"
  end
  destroy all
end
echo "preset_settle_us = $settle_worst"
echo "cp_power_mw = $cp_power"
.endc
.end
