* cml_div2 input sensitivity, lowest and highest toggling frequency at 0.15 V zero-peak

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Ib1 vdd ib1 50u
Ib2 vdd ib2 50u

* ILFD TANK STAND-IN
.param ft=5g amp=0.15 vtank=0.8
Vinp srcp 0 sin({vtank} {amp} {ft})
Vinn srcn 0 sin({vtank} {-amp} {ft})
Rinp srcp inp 100
Rinn srcn inn 100

* DIVIDER AND ITS LOAD
xdut inp inn d1p d1n ib1 en vdd vss cml_div2
xload d1p d1n d2p d2n ib2 en vdd vss cml_div2
.ic v(xdut.mp)=0.9 v(xdut.mn)=1.1 v(xload.mp)=0.9 v(xload.mn)=1.1

.options method=trap
.control
set num_threads=1

* BISECTION
* Steps 0 to 6 find the low edge below 4.6 GHz, steps 7 to 13 the high edge above 5.5 GHz.
* A frequency passes when ten output half cycles take ten input cycles and the swing holds.
set low_fail = 0.5e9
set low_pass = 4.6e9
set high_pass = 5.5e9
set high_fail = 12e9
set low_done = 0
set high_done = 0
let step = 0
while step < 14
  if step = 0
    let f = $low_fail
  end
  if step > 0 and step < 7
    let f = ($low_fail + $low_pass) / 2
  end
  if step = 7
    let f = $high_fail
  end
  if step > 7
    let f = ($high_pass + $high_fail) / 2
  end
  set fv = "$&f"
  let skip = 0
  if step < 7 and $low_done = 1
    let skip = 1
  end
  if step >= 7 and $high_done = 1
    let skip = 1
  end
  if skip = 0
    alterparam ft = $fv
    reset
    let tmax = 1 / f / 50
    let tstop = 40 / f
    let tfrom = 20 / f
    set tmaxv = "$&tmax"
    set tstopv = "$&tstop"
    set tfromv = "$&tfrom"
    tran $tmaxv $tstopv
    let ta = -1
    let tb = -1
    let hi = 0
    let lo = 0
    meas tran ta when v(d1p)=v(d1n) td=$tfromv cross=1
    meas tran tb when v(d1p)=v(d1n) td=$tfromv cross=11
    meas tran hi max v(d1p) from=$tfromv to=$tstopv
    meas tran lo min v(d1p) from=$tfromv to=$tstopv
    let ok = 0
    if ta > 0 and tb > 0
      let span = (tb - ta) * f
      if span > 9.7 and span < 10.3 and hi - lo > 0.1
        let ok = 1
      end
    end
    echo "toggle step $&step at $fv Hz: $&ok"
    if step = 0
      if ok = 1
        set low_pass = $fv
        set low_done = 1
      end
    end
    if step > 0 and step < 7
      if ok = 1
        set low_pass = $fv
      else
        set low_fail = $fv
      end
    end
    if step = 7
      if ok = 1
        set high_pass = $fv
        set high_done = 1
      end
    end
    if step > 7
      if ok = 1
        set high_pass = $fv
      else
        set high_fail = $fv
      end
    end
    destroy all
  end
  let step = step + 1
end
let fmin = $low_pass / 1e9
let fmax = $high_pass / 1e9
echo "f_toggle_min_ghz = $&fmin"
echo "f_toggle_max_ghz = $&fmax"
.endc
.end
