peakdet trip amplitude, fed from the bias block

* STIMULUS
.param amp=0.25
.param tankdc=0.54
vvdd vdd 0 {vdd}

* BIAS BLOCK
* The other outputs feed the consumers' diodes, as in the bias bench, so that
* the block carries its whole load.
xbias vbg ib_vco ib_buf ib_ilfd ib_pd ib_div1 ib_div2 ib_var ib_tune vdd 0 bias
vpd ib_pd ib 0
xml1 ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1
xml2 ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=1u ng=1
xml3 ib_ilfd ib_ilfd 0 0 sg13_lv_nmos w=4u l=1u ng=1
xml5 ib_div1 ib_div1 0 0 sg13_lv_nmos w=4u l=1u ng=1
xml6 ib_div2 ib_div2 0 0 sg13_lv_nmos w=4u l=1u ng=1
* The varactor references sink from the VCO's diode level through 10k. With
* the VCO's thick-oxide pMOS diodes from vdd25, or with a bare source, trap
* stopped at the clock's falling edge with a step too small on that branch.
vvar var 0 1.3
rvar var ib_var 10k
vtune tune 0 1.3
rtune tune ib_tune 10k
* pump reference input and preset switch, estimate
cref vbg 0 0.2p
ven en 0 {vdd}
vinp sp 0 dc {tankdc} sin({tankdc} {amp} 5.0333g 0 0 0)
vinn sn 0 dc {tankdc} sin({tankdc} {amp} 5.0333g 0 0 180)
rsp sp inp 50
rsn sn inn 50

* clk_ref8 from a kit-sized driver estimate, 30 ps edges
vclk ck 0 pulse(0 {vdd} 6.4n 30p 30p 6.37n 12.8n)
rclk ck clk 200

xdut inp inn clk peak_hi ib vbg en vdd 0 peakdet
* logic input estimate
cload peak_hi 0 5f

* At ff, with the default tolerance, the step at 0.3 V stopped at the clock's
* falling edge (12.8 ns) with a step too small. Set in the control block, the
* same option did not prevent it, so it is a netlist line.
.option reltol=1e-4

.control
set num_threads=1
option method=trap
op
let ib_pd_ua = 1e6*i(vpd)
let vbg_v = v(vbg)
echo "ib_pd_ua = $&ib_pd_ua"
echo "vbg_v = $&vbg_v"
destroy all
let low = 0.15
let high = 0.35
let count = 0
* bisection over amplitude, eight steps, 0.8 mV resolution
while count < 8
  let mid = (low + high)/2
  alterparam amp = $&mid
  reset
  tran 4p 40n 0 4p
  meas tran hi avg v(peak_hi) from=39n to=40n
  if hi > 0.6
    let high = mid
  else
    let low = mid
  end
  destroy all
  let count = count + 1
end
if high > 0.349
  echo "trip_error = 1"
  quit 1
end
if low < 0.151
  echo "trip_error = 1"
  quit 1
end
let trip_mv = 1000*(low + high)/2
echo "trip_mv = $&trip_mv"
.endc
.end
