charge pump with loop filter

* SUPPLIES
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdrv vdrv 0 {vdd}
* ideal 0.6 V in place of the bandgap output
Vref vref 0 0.6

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
Ren2 en2 0 1k
Vpre2 preset2s 0 dc {vdd}
Rpre2 preset2s preset2 1k

* PUMP WITH FORCED OUTPUT
Xforced up upb dn dnb out1 vref icp0 icp1 en1 preset1 vdd1 0 cp
Vout out1 0 dc 0.6

* PUMP WITH FILTER
Xfiltered up upb dn dnb out2 vref icp0 icp1 en2 preset2 vdd2 0 cp
Xfilter out2 vctrl 0 lpf
* varactor node of the VCO, estimate
Cvar vctrl 0 0.3p
.ic v(out2)=0 v(vctrl)=0 v(xfilter.zero)=0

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
alter ven1 dc = 0
op
let leaklow = abs(i(vout)) * 1e9
set leak_low = $&leaklow
alter vup dc = $vh
alter vdn dc = $vh
op
let leak = abs(i(vout)) * 1e9
if $leak_low > leak
  let leak = $leak_low
end
echo "leak_na = $&leak"
alter vup dc = 0
alter vdn dc = 0

* PRESET FROM 0 V
tran 2n 3u
meas tran vpreset find v(out2) at=3u
echo "preset_v = $&vpreset"
echo "cp_power_mw = $cp_power"
.endc
.end
