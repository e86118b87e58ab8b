PFD, reference buffer and lock detector testbench

.param per=1.6n tedge=30p tstart=1n offset=0
.options method=trap

* SUPPLIES
Vddb vddb 0 {vdd}
Vddp vddp 0 {vdd}
Vddl vddl 0 {vdd}
Vss vss 0 0

* REFERENCE AND FEEDBACK
* offset is the lateness of fb, so a positive offset makes up the wider pulse
Vref refsrc 0 PULSE(0 {vdd} {tstart + max(0, -offset)} {tedge} {tedge} {per/2 - tedge} {per})
Rref refsrc refin 50
Vfb fbsrc 0 PULSE(0 {vdd} {tstart + max(0, offset)} {tedge} {tedge} {per/2 - tedge} {per})
Rfb fbsrc fbin 50
xrefbuf refin ref vddb vss refbuf
xfbbuf fbin fb vddb vss refbuf
* prescaler input on ref, and the same estimate on fb to keep both sides alike
Cpre ref vss 8f
Cdiv fb vss 8f

* DEVICES UNDER TEST
xpfd ref fb up upb dn dnb vddp vss pfd
* pump switch gates, estimate
Cup up vss 5f
Cupb upb vss 5f
Cdn dn vss 5f
Cdnb dnb vss 5f
xlockdet ref fb up dn clr phase_bad vddl vss lockdet
* logic input, estimate
Cbad phase_bad vss 3f

* CLEAR FROM THE LOGIC
Vclr clrsrc 0 PULSE(0 {vdd} 3.05n {tedge} {tedge} 250p 100n)
Rclr clrsrc clr 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* OFFSET RUNS
foreach picoseconds 0 5 -5 10 -10 30 -30 100 -100
  let value = $picoseconds * 1e-12
  alterparam offset = $&value
  reset
  tran 1p 4.9713n 0 2p
  wrdata pfd_offset_{$picoseconds}.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(phase_bad) v(vddp) i(vddb) i(vddp) i(vddl)
  destroy all
end

* BLIND TIME
* The late edge of a pair is moved toward the next edge of the leading input, halving the step each run.
* That next edge counts as seen when its pulse is still high 450 ps after it, in two cycles running.
foreach sign 1 -1
  set low = 0.8e-9
  set high = 1.6e-9
  repeat 7
    let middle = ($low + $high) / 2
    let value = $sign * middle
    alterparam offset = $&value
    reset
    tran 1p 4.7137n 0 2p
    meas tran up_first find v(up) at=3.05e-9
    meas tran up_second find v(up) at=4.65e-9
    meas tran dn_first find v(dn) at=3.05e-9
    meas tran dn_second find v(dn) at=4.65e-9
    meas tran supply avg v(vddp) from=1n to=4.5n
    let seen = (up_first gt supply / 2) & (up_second gt supply / 2)
    if $sign lt 0
      let seen = (dn_first gt supply / 2) & (dn_second gt supply / 2)
    end
    if seen
      set low = "$&middle"
    else
      set high = "$&middle"
    end
    destroy all
  end
  if $sign gt 0
    set margin_up = "$low"
  else
    set margin_dn = "$low"
  end
end

let blind_up_ps = (1.6e-9 - $margin_up) * 1e12
let blind_dn_ps = (1.6e-9 - $margin_dn) * 1e12
let blind_ratio = blind_up_ps / 1600
if blind_dn_ps gt blind_up_ps
  let blind_ratio = blind_dn_ps / 1600
end
echo "blind_ratio = $&blind_ratio"
echo "blind_up_ps = $&blind_up_ps"
echo "blind_dn_ps = $&blind_dn_ps"
.endc

.end
