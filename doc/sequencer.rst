Sequencer and calibration
=========================

The logic, vielock_ctrl, runs from clk_ref8 (78.125 MHz at a 625 MHz reference) behind the reference prescaler. It trims and centres the ILFD, searches the VCO band, detects lock and loss of lock, puts the core into standby and back, and holds the register block. It is synthesisable SystemVerilog in four files:

- rtl/vielock_ctrl.sv holds the sequencer, the registers and the output flops.
- rtl/vielock_count.sv gates the feedback prescaler and reads it.
- rtl/vielock_sync.sv is the two-flop synchroniser used for every asynchronous input.
- rtl/vielock_gate.sv is the clock gate, the kit's sg13g2_lgcp_1 in synthesis and a latch and AND gate in simulation.

Every file carries ```timescale 1ps/1ps``, which ngspice's d_cosim needs to move the outputs. With Icarus behind d_cosim the module has 21 input and 41 output bits, taken in port order with each vector's bits listed from the top bit down (cfg_rdata7 first). ``make logic-cosim`` runs a start-up deck (benches/logic_cosim.sp) that shows this order. In it vctrl_preset rose at 78 ns, ilfd_en at 1.09 µs and the ctrl register read 17.

Ports
-----

The xctrl instance in spice/vielock.sp lists its pins in this order, bit 0 first.

============== ========= ==========================================================
port           direction function
============== ========= ==========================================================
clk_ref8       in        reference divided by 8, also clk_cfg for the register bus
rst_n          in        asynchronous reset, active low, released through two flops
standby        in        asynchronous sleep request
cfg_addr[3:0]  in        register address
cfg_wdata[7:0] in        write data, taken on the rising edge when cfg_write is high
cfg_write      in        write strobe
cfg_rdata[7:0] out       read data, combinational from cfg_addr
locked         out       lock status
peak_hi        in        ILFD peak detector, asynchronous
phase_bad      in        lockdet flag, asynchronous
fbcount[2:0]   in        stages of the feedback prescaler, fbcount[2] is clk_fb8
band[3:0]      out       VCO band
ilfd_bank[3:0] out       ILFD bank
ilfd_tail[5:0] out       ILFD tail units, thermometric
icp[1:0]       out       pump current code
vco_en         out       VCO tail
ilfd_en        out       ILFD tail
buf_en         out       output buffer tail
div_en         out       divider chain
count_en       out       input gate of the feedback prescaler
cp_en          out       pump enable, tri-stated when low
vctrl_preset   out       preset switch of the filter to the bandgap's 0.6 V
lock_clr       out       lockdet clear, high over the high half of clk_ref8
============== ========= ==========================================================

Every enable and code leaves a flop. lock_clr is clk_ref8 gated by a flop that changes on the falling edge, so it carries no runt pulse.

Cold start
----------

After rst_n is released the sequencer walks through the states below. A higher band or bank code switches in more capacitance, which lowers the frequency, and both searches rely on that direction.

========== ======================== ===================================================
state      vco ilfd buf div cp pre  leaves when
========== ======================== ===================================================
bias       0   0    0   0   0  1    79 cycles have passed
trim       0   1    0   1   0  1    peak_hi is seen, or six units have not tripped it
centre     0   1    0   1   0  1    the ILFD bank search ends
band       1   1    1   1   0  1    the VCO band search ends
acquire    1   1    1   1   1  0    157 cycles have passed
lock wait  1   1    1   1   1  0    32 cycles in a row without phase_bad
locked     1   1    1   1   1  0    loss of lock or standby
failed     as the step that failed  start, standby, disable or reset
========== ======================== ===================================================

The trim starts at zero units and raises the tail by one unit every 24 cycles (0.31 µs) until peak_hi is set. The first code that trips the detector is kept.

The centre and band steps are 4-bit successive approximations on a count of the feedback. The ILFD runs free during centring, and the VCO drives it during the band search. Each trial code is settled for 16 cycles and then counted. A count above the target keeps the bit. After the four bits, the neighbour of the last trial code is counted too, and the nearer of the two is chosen. A step of five counts takes 149 cycles (1.91 µs).

A search fails when the chosen code still misses the target by more than its tolerance. The sequencer then sets the failed bit, marks the codes invalid and stops in the failed state, with the enables of the step that failed.

========================= ============== =======================================
figure                    value          reason
========================= ============== =======================================
count target              1024           128 cycles, 8 feedback cycles each
centre tolerance          16 counts      1.6%, above half an ILFD bank step
band tolerance            10 counts      1%, about 0.3 V of vctrl at 500 MHz/V
background target         2048           256 cycles in lock
loss of lock by count     2 counts off   a gate on a feedback edge reads one off
========================= ============== =======================================

In the logic bench (RTL around the behavioural core) the cold start took 24.1 µs at 625 MHz with a trim that trips at four units, and 25.2 µs at 612.5 MHz with all seven trim steps.

Counting
--------

A count opens count_en for exactly 128 cycles (256 in lock, one in a wake). The prescaler's own input gate latches count_en while its input is low, so it starts and stops on whole feedback cycles. We read the result in two parts:

- A 10-bit counter clocked by clk_fb8 counts its rising edges. It is kept in Gray code and crosses into clk_ref8 through two flops, so a sample taken while it moves is off by one at most.
- The three prescaler stages are read through the same synchroniser, once the gate has been shut for four cycles.

clk_fb8 rises when the stages step from 3 to 4. The count is therefore 8 times the edge difference plus the end stage minus the start stage, each stage value with its top bit inverted. Neither counter is ever cleared, because clk_fb8 is stopped whenever the gate is shut and every count is taken as a difference. A count resolves one feedback cycle (0.1%, 15 MHz at the output).

Lock and loss of lock
---------------------

lockdet collects flags over the low half of every clk_ref8 cycle and is read at the rising edge, when lock_clr clears it. Lock is declared after 32 clean cycles in a row. In lock, four flagged cycles in a row are a loss of lock.

A background count of 256 cycles runs continuously in lock against 2048. Both clocks are locked to the reference, so the gate can sit on a feedback edge, and then jitter alone reads 2047 or 2049. Only a difference of two or more counts is a loss of lock. Slower slips are left to the lock detector.

A loss of lock sets the sticky status bit and drops locked. With relock enabled (the reset value) the sequencer reruns every calibration from the trim, because a loop that lost lock through drift may have lost the ILFD's centre rather than the band. With relock disabled it keeps the pump on and waits for 32 clean cycles again. A lock wait that lasts 2047 cycles (26 µs) with flags still present is treated as a loss of lock.

Standby
-------

A standby request, from the pin or from the ctrl register, is accepted in every state. It clears vco_en, ilfd_en, buf_en, div_en, cp_en, vctrl_preset and count_en, and keeps every code. The filter then holds vctrl.

- The codes stay valid only when the loop was locked on entry. Otherwise they are marked invalid, so the next wake runs a cold start. This covers standby during a calibration count, during acquisition and during a wake.
- A wake with valid codes runs the wake sequence below. A wake with invalid codes runs a cold start from the bias wait.
- A standby request during any step of the wake is taken at once, like in every other state. The loop was not locked on entry, so the codes are marked invalid.

A standby never sets the loss-of-lock bit. Clearing the enable bit stops the core like standby and marks the codes invalid.

Wake
----

On the standby release the sequencer enters the wake state, and the next clk_ref8 edge raises vco_en, ilfd_en and buf_en together. In the core ilfd_en also biases the two CML dividers and the level converter, and vco_en turns on the pump's legs, so every bias settles while the dividers' clock is still held. Eight cycles later div_en rises on a clk_ref8 edge and releases tspc_div2, and with it the feedback. The feedback prescaler then counts two separate one-cycle gates, the first opened one whole cycle after div_en so that the dividers' first cycles stay out of it. The pump is enabled only if both counts pass:

- each count reads 7 to 9, since a gate edge on a feedback edge reads one off at either end;
- the two counts add up to 15 to 17. Both gates open a whole number of reference cycles apart, at nearly the same feedback phase, so a rate that is off by one count in every cycle (7/8 or 9/8 of the reference) reads 14 or 18 and fails.

A divider chain that gives no edge reads 0, and an ILFD that divides by four reads 6. With the feedback at the right rate cp_en rises on the clk_ref8 edge after the second count is judged, and the lock detector is ignored until 32 cycles after that edge. The sequencer waits 35 cycles from the hold state, which counts the output flop and the synchroniser, and lock is then declared after 32 clean cycles.

Cycles are counted from the clk_ref8 edge that raises the tails. The tails rise on the third edge after the standby pin falls, behind the two-flop synchroniser.

====== ========== ========================= ===================================================
cycle  state      vco ilfd buf div cnt cp   event
====== ========== ========================= ===================================================
0      wake       1   1    1   0   0   0    tails, dividers' bias and pump legs on
8      check      1   1    1   1   0   0    dividers' clock released
9      check      1   1    1   1   1   0    first gate, open for one cycle
15     check      1   1    1   1   0   0    first count judged
16     check      1   1    1   1   1   0    second gate, open for one cycle
17     check      1   1    1   1   0   0    end of the count
22     hold       1   1    1   1   0   0    second count and sum judged
23     hold       1   1    1   1   0   1    pump enabled, lock detector ignored for 32 cycles
57     lock wait  1   1    1   1   0   1    lock after 32 clean cycles
====== ========== ========================= ===================================================

A count that fails marks the codes invalid and starts a cold start at once, on cycle 15 if the first count fails and on cycle 22 otherwise. The pump is never enabled, and the loss-of-lock bit is left as it was. The cold start begins at the trim (at the preset with manual codes) and skips the bias wait, because the bias block, the bandgap and both prescalers stay on through standby. It reruns every calibration rather than the band search alone, because a wrong count means that the ILFD does not divide by three at the kept codes. Its centre may have drifted, and the centring count needs the ILFD's amplitude from a fresh trim.

In the logic bench (``make logic`` on commit ff8bba0, RTL around the behavioural core) the healthy wake read 8 and 8, and locked rose 1.22 µs after standby was released.

Clock gating
------------

Almost no register changes in standby, so four latch-based clock gates stop clk_ref8 to the groups that hold still. Each enable is high whenever a register of its group could change, the feedback count's synchroniser aside (below). The outputs therefore change on exactly the same cycles as with a free-running clock. A hand run of the self-checking bench and the reset test, with every output port printed on each change, gave the same settled values at every time step with and without the gates.

================ ========================================== ==============================================
group            registers                                  clock enabled while
================ ========================================== ==============================================
sequencer        state, timer, codes, searches, status,     not in a settled standby or a disabled off
                 last count                                 state, or a count ends, the timer runs or a
                                                            register is written
counter          gate, window and result, and the feedback  not in standby or off, or a count is still
                 count's synchroniser                       closing
registers        ctrl, manual codes, icp                    cfg_write is high or a start request clears
outputs          enables, codes, locked                     the next value differs from the present one
================ ========================================== ==============================================

The reset and input synchronisers and the falling-edge flop of lock_clr stay on clk_ref8. The standby release therefore reaches the sequencer's enable through standby_sync, and a write to the ctrl register opens the register group in standby. The feedback count's synchroniser stops with the counter and keeps a stale sample while the prescaler is held. It runs again at least 8 cycles before any count starts after a wake or a cold start, which flushes it.

The timer counts down to zero after a standby entry, so the sequencer's gate closes at most 2047 cycles (26 µs) into standby. The standby_gated case checks that all four gates are then closed, and that writes and both ways out of standby still work.

Manual codes
------------

With the manual bit set, band, ilfd_bank and ilfd_tail follow the band and ilfd registers at once. The sequencer skips the trim and both searches, presets vctrl for 79 cycles and then acquires. A loss of lock with relock enabled repeats the preset and acquisition with the same codes. Tail values above six units are clipped to six.

Clocks and crossings
--------------------

The logic has two clocks. clk_ref8 runs everything except the edge counter, which is clocked by fbcount[2] (clk_fb8). clk_fb8 runs at the clk_ref8 rate in lock and within a few percent of it during calibration, and it is stopped whenever count_en is low. The flow must treat the two as asynchronous:

- The Gray-coded edge counter and fbcount[2:0] reach clk_ref8 only through the synchroniser in vielock_count. They are read after the gate has been shut for four cycles, so their paths need no timing beyond a bound on skew between the Gray bits.
- standby, peak_hi and phase_bad enter through synchronisers and need no timing.
- rst_n is asserted asynchronously and released by two flops on clk_ref8. The edge counter takes the released reset as well. clk_fb8 is stopped at that time.
- lock_clr is clk_ref8 gated by a flop on the falling edge. It is a clock-gating path on an output and must be timed as one.

Registers
---------

Writes are taken on the rising edge of clk_cfg. Reads are combinational, and addresses 7 to 15 read zero. The reset column gives the value read after reset. The manual codes reset to band 8, bank 8 and six tail units.

======= ====== ====== ====== ==========================================================
address name   bits   reset  contents
======= ====== ====== ====== ==========================================================
0       ctrl   0      1      enable
0       ctrl   1      0      software standby
0       ctrl   2      0      start calibration, write 1, reads 0
0       ctrl   3      0      manual codes
0       ctrl   4      1      relock on loss of lock
1       band   3:0    8      band in use, a write sets the manual band
2       ilfd   3:0    8      ILFD bank in use, a write sets the manual bank
2       ilfd   6:4    0      tail units in use, a write sets the manual units
3       icp    1:0    2      pump current, 100, 150, 200 or 250 µA
4       status 0      0      locked
4       status 1      0      loss of lock, sticky, write 1 to clear
4       status 2      0      trim failed
4       status 3      0      centre failed
4       status 4      0      band failed
4       status 5      1      codes invalid
4       status 7:6    0      phase: 0 off, standby or failed, 1 calibrating, 2 acquiring, 3 locked
5       count  7:0    0      last count, low byte
6       count  15:8   0      last count, high byte
======= ====== ====== ====== ==========================================================

A start request in any state except off and standby clears the failed bits and runs the calibrations again (or the manual preset).

Testbench
---------

The logic bench (``python3 benches/logic.py``, also ``make logic``) runs two Icarus simulations and prints failures and unknown_outputs.

The reset test lets rst_n fall before any clock edge, then samples all 41 output bits with the clock stopped, for 200 cycles after the release over every read address, and again in a second reset. An edge-triggered flop sees no assertion in a reset that is low from time zero, so a co-simulation must start rst_n high or unknown, or hold it low over a rising edge of clk_ref8.

The self-checking bench closes the loops around tb/vielock_plant.sv, a behavioural core with these parts:

- ILFD amplitude against tail units, which trips peak_hi at a set number of units.
- ILFD free-running frequency against bank (5.25 GHz at bank 0, 1% a code), with a locking range of 8% and a drift term.
- VCO frequency against band and vctrl (15.9 GHz at band 0, 0.75% a band, 500 MHz/V).
- An ILFD left unlocked by the VCO, counted at a frequency pulled 35% of the way towards the VCO's third.
- The feedback prescaler with its latched gate, a gate delay, and 3 ps of feedback jitter in lock. The dividers' output starts 1 ns after div_en rises, and every count reaches the logic through the prescaler's stages (fbcount) and clk_fb8.
- Wake faults: dividers that give no edge, and a feedback rate scaled against the healthy one outside lock.
- vctrl preset, a loop that settles vctrl after the pump is enabled, lockdet flags from the phase state, and forced flags for a slip.

Every wait is bounded, and a run that passes 600000 cycles stops without a figure, which the bench script reports as a failure to run.

================== ==============================================================
case               what is checked
================== ==============================================================
cold_mid           625 MHz, trim trips at 4 units: lock within 30 µs, codes within one count of the nearest, status, background count
cold_low           612.5 MHz with the longest trim
cold_high          637.5 MHz
trim_fail          no trip in six units: trim failed, no centring
centre_fail_slow   ILFD too slow at every bank: centre failed at bank 0
centre_fail_fast   ILFD too fast at every bank: centre failed at bank 15
band_fail_slow     VCO too slow in every band: band failed at band 0
band_fail_fast     VCO too fast in every band: band failed at band 15
standby_*          standby in bias, trim, centre and band counts, acquire, lock wait, lock, failed, manual preset, and in the wake's wait, count and freeze: enables, codes kept, codes-invalid bit, vctrl held; the wake from lock (8 cycles to the dividers, the pump after them, relock within 2 µs, no calibration) or the cold start after it
wake_healthy       wake from lock: div_en 8 cycles after the tails with no feedback edge before it, two counts of 8, cp_en after the count, div_en and cp_en on rising clk_ref8 edges, lock after the freeze and 32 clean cycles, status c1
wake_no_feedback   dividers silent after div_en: pump never enabled, trim within 30 cycles of the tails without the bias wait, codes invalid, no loss-of-lock bit, cold start locks
wake_slow_feedback the same with the feedback at 7/8 of its rate (counts 7 and 7)
wake_fast_feedback the same at 9/8 (counts 9 and 9)
wake_ilfd_by_4     the same with the ILFD dividing by four (count 6)
wake_manual        manual codes, dividers silent after div_en: the manual preset runs again without a trim, lock, status c1
register_standby   software standby and the enable bit
standby_gated      standby from lock held until every clock gate has closed: pump current written and restored in standby, relock without calibration after the pin's release, then the same for a software standby left by a register write
gate_sweep         in lock, the gate delay swept over the feedback period in 50 ps steps, then a dwell on the feedback edge with 10 ps of jitter: no loss of lock, counts 2047 to 2049, and the count moves
frequency_high     feedback 0.2% fast with a quiet lock detector: loss of lock from the count, recalibration
frequency_low      the same, 0.2% slow
ilfd_drift         ILFD drifts 5% in lock: loss of lock, every calibration reruns, the bank moves
phase_slip         eight flagged cycles: loss of lock and recalibration
phase_glitch       three flagged cycles in a row: lock kept
lock_timeout       flags through 2047 cycles of lock wait: loss of lock, recalibration, lock once the flags stop
no_relock          relock disabled: sticky bit, no calibration, lock declared again
manual_codes       codes and pump current from the registers, lock without calibration, read-back, tail clipping
reset_centre       reset during a centring count: outputs cleared at once, cold start after release
reset_band         the same during a band count
================== ==============================================================

The planted fault tests/faults/background_exact_count.patch calls any count other than 2048 a loss of lock. The bench catches it in the cold-start cases and the gate sweep.

``make logic-synth`` runs Yosys (read_slang with SYNTHESIS defined, synth) with the kit's typical Liberty read as black boxes. It fails if any latch is inferred or if the netlist does not hold exactly four sg13g2_lgcp_1 gates.
