`include "constants.vams"
`include "disciplines.vams"

// VCO and feedback divider as one oscillator at the feedback rate, for the
// settling run of the loop. The output is a CMOS-level clock whose rising edge
// is the divided VCO edge.
module vcodiv(vctrl, out, vdd);
    inout vctrl, out, vdd;
    electrical vctrl, out, vdd;
    electrical phase_i, phase_q;

    parameter real f0 = 15e9 from (0:inf);     // VCO frequency at v0
    parameter real kvco = 500e6;               // Hz/V at v0
    parameter real v0 = 0.6;
    parameter real ndiv = 24 from (0:inf);
    parameter real sharp = 20 from (0:inf);    // edge steepness, about 30 ps at 625 MHz
    parameter real phase0 = 0;                 // start phase in cycles of the output
    parameter real settle = 10 from (0:inf);   // amplitude time constant in cycles
    parameter real cin = 0.3e-12 from [0:inf); // varactor node seen at vctrl

    real fout, omega, tau, gain, radius2;

    analog begin
        fout = (f0 + kvco * (V(vctrl) - v0)) / ndiv;
        omega = `M_TWO_PI * fout;
        tau = ndiv / (`M_TWO_PI * f0);
        gain = 1.0 / (2 * `M_TWO_PI * settle);
        radius2 = V(phase_i) * V(phase_i) + V(phase_q) * V(phase_q);

        // QUADRATURE STATES
        I(phase_i) <+ 1e-3 * (tau * ddt(V(phase_i)) + omega * tau * V(phase_q)
                              - gain * (1 - radius2) * V(phase_i));
        I(phase_q) <+ 1e-3 * (tau * ddt(V(phase_q)) - omega * tau * V(phase_i)
                              - gain * (1 - radius2) * V(phase_q));

        // START PHASE
        // Internal nodes take no .ic, so the operating point is pinned here.
        if ($abstime <= 0) begin
            I(phase_i) <+ 1e3 * (V(phase_i) - cos(`M_TWO_PI * phase0));
            I(phase_q) <+ 1e3 * (V(phase_q) - sin(`M_TWO_PI * phase0));
        end

        // OUTPUT AND LOAD
        // phase_q rises through zero once a cycle, at phase 0 of the output.
        V(out) <+ 0.5 * V(vdd) * (1 + tanh(sharp * V(phase_q)));
        I(vctrl) <+ cin * ddt(V(vctrl));
    end
endmodule
