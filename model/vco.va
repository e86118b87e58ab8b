`include "constants.vams"
`include "disciplines.vams"

module vco(vctrl, outp, outn);
    inout vctrl, outp, outn;
    electrical vctrl, outp, outn;
    electrical phase_i, phase_q;

    parameter real f0 = 15e9 from (0:inf);
    parameter real kvco = 500e6;
    parameter real v0 = 0.6;
    parameter real amp = 0.5 from (0:inf);    // differential zero-peak
    parameter real vcm = 0.6;
    parameter real settle = 10 from (0:inf);  // amplitude time constant in cycles

    real omega, tau, gain, radius2;

    analog begin
        omega = `M_TWO_PI * (f0 + kvco * (V(vctrl) - v0));
        tau = 1.0 / (`M_TWO_PI * f0);
        gain = 1.0 / (2 * `M_TWO_PI * settle);
        radius2 = V(phase_i) * V(phase_i) + V(phase_q) * V(phase_q);

        // QUADRATURE STATES
        // The pair is scaled to a radius of one and its equations to about 1 mA,
        // so that abstol and reltol treat them like circuit currents.
        I(phase_i) <+ 1e-3 * (tau * ddt(V(phase_i)) + omega * tau * V(phase_q)
                              - gain * (1 - radius2) * V(phase_i));
        I(phase_q) <+ 1e-3 * (tau * ddt(V(phase_q)) - omega * tau * V(phase_i)
                              - gain * (1 - radius2) * V(phase_q));

        // START PHASE
        // Internal nodes of an OSDI device take no .ic, so the operating point
        // is pinned at the top of the cycle (phase_i = 1). The first rising
        // crossing of outp - outn then falls at 0.75 of a period.
        if ($abstime <= 0) begin
            I(phase_i) <+ 1e3 * (V(phase_i) - 1);
            I(phase_q) <+ 1e3 * V(phase_q);
        end

        // OUTPUTS
        V(outp) <+ vcm + 0.5 * amp * V(phase_i);
        V(outn) <+ vcm - 0.5 * amp * V(phase_i);
    end
endmodule
