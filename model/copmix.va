// Behavioural model of the Copmix receiver front end, from RF and LO pins to the differential IF.

`include "constants.vams"
`include "disciplines.vams"

module copmix_model(rf_in, lna_out, lo_p, lo_n, if_p, if_n);
    inout rf_in, lna_out, lo_p, lo_n, if_p, if_n;
    electrical rf_in, lna_out, lo_p, lo_n, if_p, if_n;
    electrical lo_gate;

    // LNA
    parameter real r_in = 50 from (0:inf);          // ohm
    parameter real lna_gain = 5 from (0:inf);       // RF_IN to the mixer input, V/V
    parameter real lna_noise = 0 from [0:inf);      // V/sqrt(Hz), referred to RF_IN

    // THIRD-ORDER TERM
    parameter real c3i = 0;                         // 1/V^2, in phase
    parameter real c3q = 0;                         // 1/V^2, in quadrature
    parameter real f_fit = 2.45e9 from (0:inf);     // Hz

    // COMPRESSION
    parameter real v_limit = 1k from (0:inf);       // V, at the mixer input
    parameter real limit_order = 3 from [1:inf);    // sharpness of the limit

    // LO PATH
    parameter real r_lo = 50 from (0:inf);          // ohm, each pin to ground
    parameter real lo_limit = 1 from (0:inf);       // V, differential
    parameter real lo_gain = 3 from (0:inf);        // V/V, small signal
    parameter real v_switch = 0.1 from (0:inf);     // V, differential at the quad

    // MIXER AND IF
    parameter real gm_mix = 1m;                     // S
    parameter real r_if = 1k from (0:inf);          // ohm, each side
    parameter real c_if = 1p from [0:inf);          // F, each side, without the load outside

    real x, y, z, commutation, i_if;

    analog begin
        // LNA
        I(rf_in) <+ V(rf_in) / r_in;
        V(lna_out) <+ lna_gain * V(rf_in);
        V(lna_out) <+ white_noise(lna_gain * lna_gain * lna_noise * lna_noise, "lna");

        // THIRD-ORDER TERM
        // Referred to the mixer input. One tone of amplitude A sees its gain change by
        // (3/4) c3i A^2 + j (1/4) c3q A^2, and two tones of amplitude A each give third-order
        // lines at that same ratio to the tones.
        x = V(lna_out);
        y = x + c3i * x * x * x + c3q * x * x * ddt(x) / (`M_TWO_PI * f_fit);

        // COMPRESSION
        // A limit with no third-order term, so the cubic alone sets the small-signal intercept
        z = y / pow(1 + pow(y * y / (v_limit * v_limit), limit_order), 0.5 / limit_order);

        // LO BUFFER AND QUAD
        I(lo_p) <+ V(lo_p) / r_lo;
        I(lo_n) <+ V(lo_n) / r_lo;
        V(lo_gate) <+ lo_limit * tanh(lo_gain * V(lo_p, lo_n) / lo_limit);
        commutation = tanh(V(lo_gate) / v_switch);

        // IF
        i_if = gm_mix * z * commutation;
        I(if_p) <+ -i_if / 2 + V(if_p) / r_if + c_if * ddt(V(if_p));
        I(if_n) <+ i_if / 2 + V(if_n) / r_if + c_if * ddt(V(if_n));
    end
endmodule
