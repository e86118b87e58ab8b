bias and bandgap start-up and operating point

* SUPPLY
* The ramp serves the start-up run and the dc value the operating points after it.
Vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})

Vdd25 vdd25 0 {vdd25}

Xbias vbg ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vdd 0 bias

* CONSUMER DIODES
Vs1 ib_vco d1 0
Vs2 ib_buf d2 0
Vs3 ib_ilfd d3 0
Vs4 ib_pd d4 0
Vs5 ib_div1 d5 0
Vs6 ib_div2 d6 0
XML1 d1 d1 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML2 d2 d2 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML3 d3 d3 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML4 d4 d4 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML5 d5 d5 0 0 sg13_lv_nmos w=4u l=1u ng=1
XML6 d6 d6 0 0 sg13_lv_nmos w=4u l=1u ng=1

* the VCO's pMOS diodes take the varactor reference currents from vdd25
Vs7 dvar ib_var 0
XML7 dvar dvar vdd25 vdd25 sg13_hv_pmos w=16u l=2u ng=4
Vs8 dtune ib_tune 0
XML8 dtune dtune vdd25 vdd25 sg13_hv_pmos w=16u l=2u ng=4

* pump reference input and preset switch, estimate
Cref vbg 0 0.2p

.control
set num_threads=1
option method=trap

* START-UP ON THE RAMP
tran 20n 40u
meas tran ivco avg i(vs1) from=38u to=40u
meas tran ibuf avg i(vs2) from=38u to=40u
meas tran iilfd avg i(vs3) from=38u to=40u
meas tran ipd avg i(vs4) from=38u to=40u
meas tran idiv1 avg i(vs5) from=38u to=40u
meas tran idiv2 avg i(vs6) from=38u to=40u
meas tran vbgend avg v(vbg) from=38u to=40u
meas tran vdiode avg v(d1) from=38u to=40u
meas tran isupply avg i(vdd) from=38u to=40u
meas tran vsupply avg v(vdd) from=38u to=40u
let ilist = vector(6)
let ilist[0] = ivco
let ilist[1] = ibuf
let ilist[2] = iilfd
let ilist[3] = ipd
let ilist[4] = idiv1
let ilist[5] = idiv2
let ib = mean(ilist) * 1e6
let ibmin = vecmin(ilist) * 1e6
let ibmax = vecmax(ilist) * 1e6
let started = 0
if ibmin > 20 and vbgend > 0.5
  let started = 1
end
let power = -isupply * vsupply * 1e3
echo "startup_ok = $&started"
echo "ib_ua = $&ib"
echo "ib_min_ua = $&ibmin"
echo "ib_max_ua = $&ibmax"
echo "ib_node_v = $&vdiode"
echo "vbg_v = $&vbgend"
echo "bias_power_mw = $&power"

* REFERENCE OVER SUPPLY AND TEMPERATURE
* One operating point per temperature, because a dc temp sweep carries its last solution along
* and once held the bandgap core in its false state.
set vnominal = $&vsupply
set vbgvalues = ( )
foreach t -40 25 125
  option temp=$t
  foreach supply 0.95 1.05
    let vnow = $vnominal * $supply
    alter vdd dc = $&vnow
    op
    let vop = v(vbg)
    set vbgvalues = ( $vbgvalues $&vop )
  end
end
compose vbglist values $vbgvalues
let vmin = vecmin(vbglist)
let vmax = vecmax(vbglist)
let error = vecmax(abs(vbglist - 0.6)) / 0.6 * 100
echo "vbg_min_v = $&vmin"
echo "vbg_max_v = $&vmax"
echo "vbg_error_pct = $&error"

* VARACTOR REFERENCE CURRENT OVER TEMPERATURE
set ivarvalues = ( )
set itunevalues = ( )
alter vdd dc = $vnominal
foreach t -40 25 125
  option temp=$t
  op
  let iop = i(vs7) * 1e6
  let itune = i(vs8) * 1e6
  set ivarvalues = ( $ivarvalues $&iop )
  set itunevalues = ( $itunevalues $&itune )
end
compose ivarlist values $ivarvalues
let ivarcold = ivarlist[0]
let ivarroom = ivarlist[1]
let ivarhot = ivarlist[2]
let ivartc = (ivarhot - ivarcold) / 165 / ivarroom * 1e6
echo "ivar_cold_ua = $&ivarcold"
echo "ivar_ua = $&ivarroom"
echo "ivar_hot_ua = $&ivarhot"
echo "ivar_tc_ppm = $&ivartc"
compose itunelist values $itunevalues
let itunemin = vecmin(itunelist)
let itunemax = vecmax(itunelist)
echo "itune_min_ua = $&itunemin"
echo "itune_max_ua = $&itunemax"
.endc
.end
