Sequencer and calibration
=========================

The logic runs from clk_ref8 (78 MHz) behind the reference prescaler. It is not built yet, and it stands in signoff/pending as ``logic``. These notes hold the rules that it must follow, so that its self-checking bench can test them.

Cold start
----------

After rst_n is released with the reference present, the sequencer waits for the bias, trims the ILFD tail from peak_hi, centres the ILFD bank by counting, searches the VCO band by successive approximation, releases the preset and enables the pump. Lock is declared after 32 clk_ref8 cycles without phase_bad and cleared after four flagged cycles in a row.

Background count
----------------

In lock, a count of 256 clk_ref8 cycles holds 2048 feedback cycles. The gate edge comes from clk_ref8 through routed logic, so its delay against the 1.6 ns feedback period moves with process, supply and temperature. Because both clocks are locked to the reference, the gate can sit on a feedback edge, and then jitter alone reads 2047 or 2049.

- Loss of lock is reported only for a difference of two or more counts. Slower slips are left to the lock detector.
- The logic bench sweeps the gate phase through a whole feedback period and must see no loss of lock.

Standby
-------

A standby request is accepted in every state of the sequencer, including band failed, lost lock without automatic relock, acquire and lock wait. A request in any of these states would otherwise leave the VCO, ILFD and buffer running at about 44 mW.

- The codes stay valid only when the loop was locked on entry. Otherwise they are marked invalid, so the next wake runs a cold start.
- The logic bench enters standby from each state and checks the tail enables and the codes-invalid bit.
