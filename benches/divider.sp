* divider chain from the ILFD output to fb, with the feedback prescaler

* SUPPLIES
* Each block has its own source, so the post-script can split the power.
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}
Vdd5 vdd5 0 {vdd}
Vss vss 0 0

* ILFD TANK STAND-IN
* 0.15 V zero-peak per side at 0.8 V through the tank's 100 ohm.
.param fin=5g amp=0.15 vtank=0.8
Vinp srcp 0 dc {vtank} sin({vtank} {amp} {fin}) ac 0.5
Vinn srcn 0 dc {vtank} sin({vtank} {-amp} {fin}) ac -0.5
Rinp srcp inp 100
Rinn srcn inn 100

* BIAS
* Ideal 50 uA sources stand in for the bias cell.
Ib1 vdd1 ib1 50u
Ib2 vdd2 ib2 50u

* ENABLES
Ven ensrc 0 {vdd}
Ren ensrc en 50
* Prescaler stops twice. The second stop and restart fall half an fb cycle later
* in phase than the first, so one of each meets fb high.
Vpre presrc 0 pwl(0 {vdd} 50.013n {vdd} 50.043n 0 61.577n 0 61.607n {vdd}
+ 76.413n {vdd} 76.443n 0 86.377n 0 86.407n {vdd})
Rpre presrc pre_en 50
* Route from the logic, estimated. It also keeps the 50 ohm node from being stiff.
Cpre pre_en vss 10f

* CHAIN
xdiv1 inp inn d1p d1n ib1 en vdd1 vss cml_div2
xdiv2 d1p d1n d2p d2n ib2 en vdd2 vss cml_div2
xconv d2p d2n ck125 en vdd3 vss cml2cmos
xtspc ck125 en fb fbb vdd4 vss tspc_div2
* PFD input estimate
Cpfd fb vss 5f
xpre fb pre_en q0 q1 q2 vdd5 vss prescaler

* Break the symmetry of the latches as noise would.
.ic v(xdiv1.mp)=0.9 v(xdiv1.mn)=1.1 v(xdiv2.mp)=0.9 v(xdiv2.mn)=1.1

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* BIAS POINT
op
let ib_level = v(ib1)
echo "ib_v = $&ib_level"

* INPUT CAPACITANCE
* AC at the quiescent point, differential, per side
ac lin 1 5g 5g
let yin = (v(srcp) - v(inp)) / 100 / v(inp)
let cin = imag(yin) / (2 * pi * 5e9) * 1e15
echo "cin_ff = $&cin"

* TRANSIENT
tran 4p 100n
wrdata divider.txt v(inp) v(inn) v(d1p) v(d1n) v(d2p) v(d2n) v(ck125) v(fb) v(xpre.x1.ck) v(q0) v(q1) v(q2) v(pre_en) i(Vdd1) i(Vdd2) i(Vdd3) i(Vdd4) i(Vdd5)
.endc
.end
