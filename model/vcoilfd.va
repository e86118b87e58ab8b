`include "constants.vams"
`include "disciplines.vams"

// VCO, ILFD and feedback dividers as one phase at the feedback rate, for runs
// of many microseconds. The ILFD follows the VCO inside its locking range and
// is pulled outside it, with the mean beat frequency of Adler's equation.
// shift moves the VCO's frequency by V(shift) of itself, for the wake's
// offset and drift measured on transistors. V(restart) is the feedback phase,
// in cycles, at which stopped dividers wait for their release.
module vcoilfd(vvar, band3, band2, band1, band0, bank3, bank2, bank1, bank0,
               vco_en, ilfd_en, div_en, fine, shift, restart, ref, fb, error, vdd);
    inout vvar, band3, band2, band1, band0, bank3, bank2, bank1, bank0;
    inout vco_en, ilfd_en, div_en, fine, shift, restart, ref, fb, error, vdd;
    electrical vvar, band3, band2, band1, band0, bank3, bank2, bank1, bank0;
    electrical vco_en, ilfd_en, div_en, fine, shift, restart, ref, fb, error, vdd;
    electrical phase;

    // VCO
    parameter real fvco = 15e9 from (0:inf);        // at band bandc and v0
    parameter real bandc = 8;
    parameter real bandslope = 0.015 from (0:inf);  // relative rise of 1/f^2 a band code
    parameter real v0 = 0.6;
    parameter real k1 = 500e6;                      // Hz/V at v0
    parameter real k2 = 0;                          // Hz/V^2
    parameter real vmin = 0.2;
    parameter real vmax = 1.0;

    // ILFD AND DIVIDERS
    parameter real filfd = 5e9 from (0:inf);        // free-running at bank bankc
    parameter real bankc = 8;
    parameter real bankslope = 0.01;
    parameter real lockshare = 0.04 from (0:1);     // half the locking range over its centre
    parameter real ndiv = 8 from (0:inf);           // ILFD output to feedback

    // REFERENCE AND OUTPUTS
    parameter real fref = 625e6 from (0:inf);
    parameter real tref = 0.2e-9;                   // first rising reference edge
    parameter real sharp = 20 from (0:inf);
    parameter real late = 0.5e-12 from (0:inf);     // time point after each rising edge
    parameter real holdrate = 1 from (0:inf);       // 1e-9 over the hold's time constant

    real level, band, bank, v, fband, fv, fi, fl, detune, fout, ffb, fraction;
    real reference, to_ref, to_fb, bound, lag, held;
    integer running;

    analog begin
        level = 0.5 * V(vdd);
        band = (V(band3) > level ? 8 : 0) + (V(band2) > level ? 4 : 0)
               + (V(band1) > level ? 2 : 0) + (V(band0) > level ? 1 : 0);
        bank = (V(bank3) > level ? 8 : 0) + (V(bank2) > level ? 4 : 0)
               + (V(bank1) > level ? 2 : 0) + (V(bank0) > level ? 1 : 0);

        // FREQUENCIES
        // KVCO follows f^3 from band to band, as a fixed varactor on a
        // changing tank does.
        v = min(max(V(vvar), vmin), vmax);
        fband = fvco / sqrt(1 + bandslope * (band - bandc));
        fv = (fband + pow(fband / fvco, 3) * (k1 * (v - v0) + k2 * (v - v0) * (v - v0)))
             * (1 + V(shift));
        fi = filfd / sqrt(1 + bankslope * (bank - bankc));
        fl = lockshare * fi;
        if (V(vco_en) > level) begin
            detune = fv / 3 - fi;
            if (abs(detune) <= fl)
                fout = fv / 3;
            else
                fout = fv / 3 - (detune > 0 ? 1 : -1) * sqrt(detune * detune - fl * fl);
        end else
            fout = fi;
        running = V(ilfd_en) > level && V(div_en) > level;
        ffb = running ? fout / ndiv : 0;

        // PHASE IN FEEDBACK CYCLES
        // A ramp, not a quadrature pair, so that trapezoidal steps add no
        // frequency error. Its operating point is pinned at the restart phase.
        I(phase) <+ 1e-9 * (ddt(V(phase)) - ffb);
        if ($abstime <= 0)
            I(phase) <+ 1e3 * (V(phase) - V(restart));

        // DIVIDERS STOPPED
        // A stopped divider chain sits in its reset state, so the phase is
        // pulled to the nearest point at the restart phase of a cycle and
        // restarts from there on release. The pull settles in about 1 ns,
        // since a stiffer one rings under trapezoidal steps of half a
        // nanosecond.
        if (!running) begin
            held = V(phase) - V(restart);
            I(phase) <+ holdrate * (held - floor(held + 0.5));
        end

        // STEP CONTROL
        // The digital side sees each input only at time points, so with fine
        // set a step lands just after every rising edge of either output.
        // Otherwise a step still falls in each half cycle, enough for counts.
        reference = fref * ($abstime - tref);
        to_ref = (floor(reference) + 1 - reference) / fref;
        bound = 0.4 / fref;
        if (ffb > 0) begin
            fraction = V(phase) - floor(V(phase));
            to_fb = (1 - fraction) / ffb;
            bound = min(bound, 0.4 / ffb);
        end else
            to_fb = bound;
        if (V(fine) > level)
            bound = min(bound, min(to_ref, to_fb) + late);
        $bound_step(bound);

        // OUTPUTS
        V(ref) <+ 0.5 * V(vdd) * (1 + tanh(sharp * sin(`M_TWO_PI * reference)));
        V(fb) <+ 0.5 * V(vdd) * (1 + tanh(sharp * sin(`M_TWO_PI * V(phase))));

        // PHASE ERROR
        // Feedback lateness in ns, within half a cycle of the reference.
        lag = reference - V(phase);
        V(error) <+ 1e9 * (lag - floor(lag + 0.5)) / fref;
    end
endmodule
