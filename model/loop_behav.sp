vielock behavioural loop, phase step settling

* PARAMETERS
.param f0 = 14.9975e9
.param kvco = 500e6
.param v0 = 0.6
.param icp = 200e-6
.param treset = 120e-12       $ PFD reset path
.param tdiv = 100e-12         $ divider clock to output
.param vpre = 0.6
.param tref = 0.7335e-9       $ first reference crossing, 150 ps ahead of the first feedback edge
.param tstop = 1e-6
.param tmax = 0.5e-12
.param tout = 2e-12
.param fref = 625e6
.param ndiv = 24
.param r1 = 6.4e3
.param c1 = 40e-12
.param c2 = 1e-12
.param r3 = 1e3
.param c3 = 1e-12

* REFERENCE
vref refsrc 0 pulse(0 1.2 {tref - 15p} 30p 30p {0.5 / fref - 30p} {1 / fref})

* VCO
* Keep the space before the parenthesis. ngspice drops the first parameter of
* an OSDI model card written as vco(f0 = ...).
.model vcomod vco (f0 = {f0} kvco = {kvco} v0 = {v0} amp = 0.5 vcm = 0.6)
nvco vctrl outp outn vcomod
evco vco 0 outp outn 1

* BRIDGES
.model refadc adc_bridge(in_low = 0.6 in_high = 0.6 rise_delay = 1e-15 fall_delay = 1e-15)
.model vcoadc adc_bridge(in_low = 0 in_high = 0 rise_delay = 1e-15 fall_delay = 1e-15)
.model probe dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 10p t_fall = 10p)
.model pumpdac dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 20p t_fall = 20p)
aref [refsrc] [refd] refadc
avco [vco] [vcod] vcoadc
aprobe [refd fbd] [ref fb] probe

* DIVIDER
* The count starts so that the first feedback edge comes from the twelfth VCO
* rising edge. An earlier one would reach the PFD before any reference edge.
.model divider d_fdiv(div_factor = {ndiv} high_cycles = {ndiv / 2} i_count = {ndiv / 2 + 1}
+ rise_delay = {tdiv} fall_delay = {tdiv})
adiv vcod fbd divider

* PFD
.model high d_pullup(load = 1e-15)
.model flop d_dff(clk_delay = 20p set_delay = 20p reset_delay = 20p ic = 0
+ rise_delay = 1e-15 fall_delay = 1e-15)
.model gate d_and(rise_delay = {treset} fall_delay = {treset})
ahigh one high
aup one refd NULL rst up NULL flop
adn one fbd NULL rst dn NULL flop
arst [up dn] rst gate

* CHARGE PUMP
apump [up dn] [upa dna] pumpdac
bpump 0 vcp i = {icp} * (v(upa) - v(dna))

* LOOP FILTER
r1 vcp vz {r1}
c1 vz 0 {c1}
c2 vcp 0 {c2}
r3 vcp vctrl {r3}
c3 vctrl 0 {c3}
.ic v(vcp) = {vpre} v(vz) = {vpre} v(vctrl) = {vpre}

.options method = trap interp
.tran {tout} {tstop} 0 {tmax}

.control
pre_osdi vco.osdi
set num_threads = 1
set wr_singlescale
set wr_vecnames
save ref fb vctrl vco
run
wrdata loop.txt ref fb vctrl vco
.endc

.end
