* Centre-tapped coil, pi model
* Each half carries half the series loss. The halves are wound so that a
* differential current adds their flux, which with coupling k makes the
* differential inductance exactly l. The oxide capacitance sits at both ends and
* at the tap. The kit ships no inductor model for ngspice.

.subckt coil p n ct vss l=0.45n q=10 f0=15g k=0.5 cox=10f
.param lhalf={l/(2*(1+k))}
.param rhalf={6.2832*f0*l/q/2}
lp p p1 {lhalf}
rp p1 ct {rhalf}
ln n1 n {lhalf}
rn ct n1 {rhalf}
kpn lp ln {k}
cp p vss {cox}
cn n vss {cox}
cct ct vss {cox}
.ends coil
