vielock_ctrl through d_cosim, start-up and bit order
* Run by make logic-cosim, which compiles the RTL to build/cosim/ctrl first.
* Each vector is listed from its top bit down, the order Icarus gives d_cosim.

* SOURCES
Vclk clksrc 0 PULSE(0 {vdd} 0 50p 50p 6.35n 12.8n)
Rclk clksrc clk 50
Vrst rstsrc 0 PWL(0 0 50n 0 50.1n {vdd})
Rrst rstsrc rst 50
Vlow low 0 0

* LOGIC
Aadc [clk rst low low low low low low low low low low low low low low low low low low low]
+ [dclk drst dstandby da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dwrite dpeak dbad df2 df1 df0] adc
.model adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
Adut [dclk drst dstandby da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dwrite dpeak dbad df2 df1 df0]
+ [r7 r6 r5 r4 r3 r2 r1 r0 locked b3 b2 b1 b0 k3 k2 k1 k0 t5 t4 t3 t2 t1 t0 i1 i0
+ vco ilfd buf div cnt cp pre clr] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl"]
Adac [pre ilfd clr r7 r6 r5 r4 r3 r2 r1 r0] [apre ailfd aclr ar7 ar6 ar5 ar4 ar3 ar2 ar1 ar0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
Rpre apre 0 1k
Rilfd ailfd 0 1k
Rclr aclr 0 1k
Rr7 ar7 0 1k
Rr6 ar6 0 1k
Rr5 ar5 0 1k
Rr4 ar4 0 1k
Rr3 ar3 0 1k
Rr2 ar2 0 1k
Rr1 ar1 0 1k
Rr0 ar0 0 1k

.param vdd=1.2

.control
set num_threads=1
tran 1n 1.6u
meas tran preset_s when v(apre)=0.6 rise=1
meas tran ilfd_en_s when v(ailfd)=0.6 rise=1
let ctrl_bits = 128*(v(ar7) gt 0.6) + 64*(v(ar6) gt 0.6) + 32*(v(ar5) gt 0.6) + 16*(v(ar4) gt 0.6) + 8*(v(ar3) gt 0.6) + 4*(v(ar2) gt 0.6) + 2*(v(ar1) gt 0.6) + (v(ar0) gt 0.6)
meas tran ctrl_read find ctrl_bits at=1u
.endc
.end
