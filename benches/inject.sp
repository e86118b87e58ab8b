ilfd injection currents at 15.1 GHz

* CODES AND DRIVE
.param fin=15.1g
.param ainj=0.43
* Codes that the ilfd bench's calibration leaves at each corner, picked by the
* supply because the deck is not told its corner.
.param bank={vdd < 1.17 ? 6 : (vdd > 1.23 ? 9 : 7)}
.param tail={vdd < 1.17 ? 3 : 2}
.param b0={vdd*(bank-2*floor(bank/2))} b1={vdd*(floor(bank/2)-2*floor(bank/4))}
.param b2={vdd*(floor(bank/4)-2*floor(bank/8))} b3={vdd*floor(bank/8)}

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vv25 vdd25 0 {vdd25}
iib vdd ib 50u
ven en 0 {vdd}
* bandgap with its own output resistance
vbgs vbgs 0 0.6
rbg vbgs vbg 68k

* 50 ohm differential source at the VCO tank level
vinp sp 0 dc {vdd25} sin({vdd25} {ainj} {fin} 0 0 0)
vinn sn 0 dc {vdd25} sin({vdd25} {ainj} {fin} 0 0 180)
rsp sp injp 50
rsn sn injn 50

vbank0 bank0 0 {b0}
vbank1 bank1 0 {b1}
vbank2 bank2 0 {b2}
vbank3 bank3 0 {b3}
vtail0 tail0 0 {vdd*(tail>0)}
vtail1 tail1 0 {vdd*(tail>1)}
vtail2 tail2 0 {vdd*(tail>2)}
vtail3 tail3 0 {vdd*(tail>3)}
vtail4 tail4 0 {vdd*(tail>4)}
vtail5 tail5 0 {vdd*(tail>5)}

* DIVIDER AND TANK
xdut injp injn outp outn ct bank0 bank1 bank2 bank3 tail0 tail1 tail2 tail3 tail4 tail5 ib vbg en vdd vdd25 0 ilfd
.include spice/coil.sp
xcoil outp outn ct 0 coil l=6n q=10 f0=5g cox=10f

* REFERENCE COPY WITHOUT INPUT
* The same cell with its inputs held at DC and its tank nodes forced to the
* DUT's waveforms carries only the currents that do not depend on the input.
* The difference between the two copies is the injection current.
eoutp routp 0 outp 0 1
eoutn routn 0 outn 0 1
ect rct 0 ct 0 1
vrinp rinp 0 {vdd25}
vrinn rinn 0 {vdd25}
vvddr vddr 0 {vdd}
iribs vddr rib 50u
xref rinp rinn routp routn rct bank0 bank1 bank2 bank3 tail0 tail1 tail2 tail3 tail4 tail5 rib vbg en vddr vdd25 0 ilfd

* first cml_div2 input (48 fF from the divider bench), peakdet input and wiring, estimated
cloadp outp 0 60f
cloadn outn 0 60f

* start-up kick, the symmetric tank would otherwise sit at its balance point
ikick 0 outp pulse(0 1m 10p 10p 10p 50p 1)

.control
set num_threads=1
option method=trap
save v(outp) v(outn) v(ct) v(xdut.gp) v(xdut.gn) i(vvdd) v(vdd)
save v(xdut.cm) v(xref.cm) v(routp) v(routn)
save v(bank0) v(bank1) v(bank2) v(bank3) v(tail0) v(tail1) v(tail2) v(tail3) v(tail4) v(tail5)
save @n.xdut.xm1a.nsg13_hv_nmos[ids] @n.xdut.xm1b.nsg13_hv_nmos[ids]
save @n.xdut.xm2.nsg13_lv_nmos[ids] @n.xdut.xm4.nsg13_lv_pmos[ids]
save @n.xdut.xm3a.nsg13_lv_nmos[ids] @n.xdut.xm3b.nsg13_lv_nmos[ids]
save @n.xref.xm1a.nsg13_hv_nmos[ids] @n.xref.xm1b.nsg13_hv_nmos[ids]
save @n.xref.xm2.nsg13_lv_nmos[ids] @n.xref.xm4.nsg13_lv_pmos[ids]
tran 1.2p 44n 0 1.2p

* LOCK CHECK
meas tran tz1 when v(outp)=v(outn) rise=1 td=38n
meas tran tz2 when v(outp)=v(outn) rise=21 td=38n
meas tran gmax max v(xdut.gp) from=38n to=44n
meas tran gmin min v(xdut.gp) from=38n to=44n
meas tran omax max v(outp) from=38n to=44n
meas tran omin min v(outp) from=38n to=44n
meas tran ctavg avg v(ct) from=38n to=44n
meas tran idd avg i(vvdd) from=38n to=44n
meas tran ctmax max v(ct) from=38n to=44n
meas tran vddavg avg v(vdd) from=38n to=44n

* a failed measure keeps its old value, so every one is checked
let ok = 1
if tz1 < 0 or tz2 <= tz1
  let ok = 0
end
if gmax <= gmin
  let ok = 0
end
if ok = 0
  echo "inject_error = 1"
  quit 1
end
let fout = 20/(tz2-tz1)
let out_freq_ghz = fout/1e9
let gate_amp_v = (gmax-gmin)/2
let out_amp_v = (omax-omin)/2
let power_mw = -idd*vddavg*1e3
let vsd4min = vddavg - ctmax
let bank_code = floor((v(bank0)[0] + 2*v(bank1)[0] + 4*v(bank2)[0] + 8*v(bank3)[0])/vddavg + 0.5)
let tail_code = floor((v(tail0)[0] + v(tail1)[0] + v(tail2)[0] + v(tail3)[0] + v(tail4)[0] + v(tail5)[0])/vddavg + 0.5)
echo "bank_code = $&bank_code"
echo "tail_code = $&tail_code"
echo "out_freq_ghz = $&out_freq_ghz"
echo "gate_amp_v = $&gate_amp_v"
echo "out_amp_v = $&out_amp_v"
echo "tank_dc_v = $&ctavg"
echo "ilfd_power_mw = $&power_mw"
echo "m4_vsd_min_v = $&vsd4min"

* INJECTOR CURRENTS
* [ids] is the channel current along the model's own forward direction, which
* flips with the drain-source voltage, so the node voltages go out with it.
let m1a = @n.xdut.xm1a.nsg13_hv_nmos[ids]
let m1b = @n.xdut.xm1b.nsg13_hv_nmos[ids]
let m2 = @n.xdut.xm2.nsg13_lv_nmos[ids]
let m4 = @n.xdut.xm4.nsg13_lv_pmos[ids]
let m3a = @n.xdut.xm3a.nsg13_lv_nmos[ids]
let m3b = @n.xdut.xm3b.nsg13_lv_nmos[ids]
let ref_m1a = @n.xref.xm1a.nsg13_hv_nmos[ids]
let ref_m1b = @n.xref.xm1b.nsg13_hv_nmos[ids]
let ref_m2 = @n.xref.xm2.nsg13_lv_nmos[ids]
let ref_m4 = @n.xref.xm4.nsg13_lv_pmos[ids]
let outp = v(outp)
let outn = v(outn)
let cm = v(xdut.cm)
let ref_cm = v(xref.cm)
set wr_singlescale
set wr_vecnames
wrdata inject_currents.txt m1a m1b m2 m4 m3a m3b ref_m1a ref_m1b ref_m2 ref_m4 outp outn cm ref_cm
.endc
.end
