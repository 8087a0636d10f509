// kultank phase-domain VCO: tuning curve and Adler injection pulling
`include "constants.vams"
`include "disciplines.vams"

module vco_phase(out, vtune, aggp, aggn);
    inout out, vtune, aggp, aggn;
    electrical out, vtune, aggp, aggn;
    electrical x, y;
    branch (aggp, aggn) agg;

    // bank code, and band 1 or 2 (BAND low or high)
    parameter integer code = 32 from [0:63];
    parameter integer band = 1 from [1:2];

    // tank: C = C_fixed + band step in band 1 + bank steps + varactor, the varactor a quadratic about V_mid
    parameter real L = 3.0e-9 from (0:inf);
    parameter real C_fixed = 0.27e-12 from (0:inf);
    parameter real C_band = 28e-15 from [0:inf);
    parameter real C_bit0 = 1.4e-15 from [0:inf);
    parameter real C_bit1 = 2.8e-15 from [0:inf);
    parameter real C_bit2 = 5.6e-15 from [0:inf);
    parameter real C_bit3 = 11.2e-15 from [0:inf);
    parameter real C_bit4 = 22.4e-15 from [0:inf);
    parameter real C_bit5 = 44.8e-15 from [0:inf);
    parameter real V_mid = 0.6;
    parameter real C_var1 = -10e-15;
    parameter real C_var2 = 0.0;
    parameter real Q = 6.5 from (0:inf);

    // oscillation amplitude, peak differential
    parameter real A = 0.8 from (0:inf);

    // aggressor coil and its net mutual inductance to the tank coil
    parameter real L_agg = 1.0e-9 from (0:inf);
    parameter real M = 0.0;

    // how fast the phasor returns to the unit circle; it never moves the phase
    parameter real lambda = 1.0e9 from (0:inf);

    real C_bank, C_var, C, f0, R_p, I_osc, I_agg, I_inj, omega, radius;

    analog begin
        // free-running frequency
        C_bank = C_bit0 * (code % 2) + C_bit1 * ((code / 2) % 2) + C_bit2 * ((code / 4) % 2)
               + C_bit3 * ((code / 8) % 2) + C_bit4 * ((code / 16) % 2) + C_bit5 * ((code / 32) % 2);
        C_var = C_var1 * (V(vtune) - V_mid) + C_var2 * (V(vtune) - V_mid) * (V(vtune) - V_mid);
        C = C_fixed + (band == 1 ? C_band : 0.0) + C_bank + C_var;
        f0 = 1.0 / (2.0 * `M_PI * sqrt(L * C));

        // aggressor coil, and the current its field injects across the tank
        I_agg = idt(V(agg), 0.0) / L_agg;
        I(agg) <+ I_agg;
        I_inj = M / L * I_agg;

        // tank current at the oscillation amplitude
        R_p = Q / (2.0 * `M_PI * f0 * C);
        I_osc = A / R_p;

        // Adler in the time domain. With v = A cos(phi) and an injected tone
        // I_inj cos(theta), the average of this rate over a carrier period is
        // 2 pi f0 + 2 pi (f0 / 2Q) (I_inj / I_osc) sin(theta - phi).
        omega = 2.0 * `M_PI * (f0 - f0 / Q * I_inj / I_osc * V(y));

        // The phase is carried as the unit phasor x = cos(phi), y = sin(phi)
        // rather than as phi, which grows by 2 pi every 190 ps and would leave
        // the simulator's relative tolerances looser than the beat.
        // OpenVAF keeps idt's initial value in the operating point only and
        // restarts the integral from zero in the transient, which collapsed
        // the phasor, so the start at phi = 0 is added outside the integral.
        radius = V(x) * V(x) + V(y) * V(y);
        V(x) <+ 1.0 + idt(-omega * V(y) + lambda * (1.0 - radius) * V(x), 0.0);
        V(y) <+ idt(omega * V(x) + lambda * (1.0 - radius) * V(y), 0.0);

        V(out) <+ A * V(x);
    end
endmodule
