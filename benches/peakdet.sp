peakdet trip amplitude

* STIMULUS
.param amp=0.25
.param tankdc=0.54
vvdd vdd 0 {vdd}
iib vdd ib 50u
* bandgap stand-in with its own output resistance
vbgs vbgs 0 0.6
rbg vbgs vbg 68k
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

.control
set num_threads=1
option method=trap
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
