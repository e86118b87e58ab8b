`include "constants.vams"
`include "disciplines.vams"

// VCO and feedback divider as one oscillator at the feedback rate, for the
// settling run of the loop. The output is a CMOS-level clock whose rising edge
// is the divided VCO edge.
module vcodiv(vctrl, out, vdd);
    inout vctrl, out, vdd;
    electrical vctrl, out, vdd;
    electrical varactor, phase_i, phase_q;

    parameter real f0 = 15e9 from (0:inf);     // VCO frequency at v0
    parameter real kvco = 500e6;               // Hz/V at v0
    parameter real k2 = 0;                     // Hz/V^2
    parameter real k3 = 0;                     // Hz/V^3
    parameter real v0 = 0.6;
    parameter real vlow = -10;                 // fitted range, linear beyond it
    parameter real vhigh = 10;
    parameter real ndiv = 24 from (0:inf);
    parameter real sharp = 20 from (0:inf);    // edge steepness, about 30 ps at 625 MHz
    parameter real phase0 = 0;                 // start phase in cycles of the output
    parameter real settle = 10 from (0:inf);   // amplitude time constant in state cycles
    parameter real cin = 0.3e-12 from [0:inf); // at vctrl itself
    parameter real rfeed = 1 from (0:inf);     // varactor feed, vctrl to the varactor node
    parameter real cvar = 0 from [0:inf);      // varactor node

    real dv, dclamp, slope, fvco, fout, omega, tau, gain, radius2, crossing;

    analog begin
        // TUNING CURVE
        // A cubic in the varactor node's voltage, continued along its end
        // slopes, so that a run beyond the fitted points does not fold back.
        dv = V(varactor) - v0;
        dclamp = min(max(dv, vlow - v0), vhigh - v0);
        slope = kvco + 2 * k2 * dclamp + 3 * k3 * dclamp * dclamp;
        fvco = f0 + dclamp * (kvco + dclamp * (k2 + dclamp * k3)) + slope * (dv - dclamp);

        // The states turn at a quarter of the output rate, which cuts the
        // trapezoidal rule's phase error sixteenfold at a given step.
        fout = fvco / ndiv;
        omega = `M_TWO_PI * fout / 4;
        tau = 4 * ndiv / (`M_TWO_PI * f0);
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
            I(phase_i) <+ 1e3 * (V(phase_i) - cos(`M_PI_2 * phase0));
            I(phase_q) <+ 1e3 * (V(phase_q) - sin(`M_PI_2 * phase0));
        end

        // OUTPUT AND CONTROL PORT
        // crossing is sin(4 theta) at unit radius, rising through zero at phase 0
        // of every output cycle.
        crossing = 4 * V(phase_q) * V(phase_i) * (V(phase_i) * V(phase_i) - V(phase_q) * V(phase_q));
        V(out) <+ 0.5 * V(vdd) * (1 + tanh(sharp * crossing));
        I(vctrl) <+ cin * ddt(V(vctrl));
        I(vctrl, varactor) <+ V(vctrl, varactor) / rfeed;
        I(varactor) <+ cvar * ddt(V(varactor));
    end
endmodule
