// Front end channel model

`include "constants.vams"
`include "disciplines.vams"

// The channel as its equations. Each input drives a virtual-ground node
// through Cin; the node carries Cf and a pseudo-resistor to its reference
// (VREF on the non-inverting side, OUT on the inverting side) and the OTA's
// input capacitance Cp. A one-pole OTA of open-loop gain A_ota and
// gain-bandwidth GBW closes the loop, so that
//   OUT = VREF + A H(s) (INP - INN),  A = (Cin/Cf) / (1 + 1/(A_ota beta)),
//   beta = Cf / (Cin + Cf + Cp),  f_H = beta GBW,
// and the high-pass edge near 1/(2 pi R Cf) follows from the pseudo-resistor
// law below. OUT is limited to the OTA's measured swing, the OTA's input
// carries white and flicker noise, and VDDA draws the supply current. Every
// parameter comes from a block run at the same corner. The pins are the
// channel's analog signal and supply pins; bias, power-down, fast-settle and
// the overload flag are not modelled.
module frontend(inp, inn, out, vref, vdda, vss);
    inout inp, inn, out, vref, vdda, vss;
    electrical inp, inn, out, vref, vdda, vss;
    electrical xp, xn, stage;

    // capacitors
    parameter real cin = 20e-12 from (0:inf);
    parameter real cf = 200e-15 from (0:inf);
    parameter real cp = 1e-12 from [0:inf);

    // OTA
    parameter real gain = 4e4 from (1:inf);
    parameter real gbw = 7e5 from (0:inf);
    parameter real out_low = 0.05 from [0:inf);
    parameter real out_headroom = 0.05 from [0:inf);
    // width of the limit's rounded corners, for the solver only
    localparam real corner = 0.01;

    // pseudo-resistor laws, non-inverting and inverting side
    parameter real p_ia = 1e-13 from (0:inf);
    parameter real p_ka = 0;
    parameter real p_ib = 1e-14 from (0:inf);
    parameter real p_kb = 0;
    parameter real p_vt = 0.026 from (0:inf);
    parameter real p_order = 1 from (0:inf);
    parameter real n_ia = 1e-13 from (0:inf);
    parameter real n_ka = 0;
    parameter real n_ib = 1e-13 from (0:inf);
    parameter real n_kb = 0;
    parameter real n_vt = 0.026 from (0:inf);
    parameter real n_order = 1 from (0:inf);

    // OTA input noise: V^2/Hz white, and flicker of noise_flicker / f^noise_exponent
    parameter real noise_white = 1e-15 from [0:inf);
    parameter real noise_flicker = 1e-13 from [0:inf);
    parameter real noise_exponent = 1 from (0:inf);

    // the bias bank's tap from OUT to VREF, for the inverting side's gate line
    parameter real sense_resistance = 3.6e6 from (0:inf);

    // supply current
    parameter real supply = 9e-6 from [0:inf);

    real ceiling, level, limited;

    // Pseudo-resistor law, current from the input end a to the far end b at
    // v = V(a) - V(b):
    //   I = 2 sinh(v/2vt) / (Ra^order + Rb^order)^(1/order),
    //   Ra = exp(v/2vt - ka v)/ia,  Rb = exp(-v/2vt - kb v)/ib.
    // At order 1 it is a section that saturates at ia exp(ka v) in series
    // with one that saturates at ib exp(kb v):
    //   I = (exp(v/vt) - 1) / (exp(-kb v)/ib + exp(v/vt - ka v)/ia).
    // At low orders the two ends blend, and ia and ib no longer read as end
    // currents. The resistances are summed in logs so that nothing overflows.
    analog function real stack_log_resistance;
        input v, ia, ka, ib, kb, vt, order;
        real v, ia, ka, ib, kb, vt, order;
        real a, b, top;
        begin
            a = v / (2 * vt) - ka * v - ln(ia);
            b = -v / (2 * vt) - kb * v - ln(ib);
            top = max(a, b);
            stack_log_resistance = top + ln(exp(order * (a - top)) + exp(order * (b - top))) / order;
        end
    endfunction

    analog function real stack_current;
        input v, ia, ka, ib, kb, vt, order;
        real v, ia, ka, ib, kb, vt, order;
        begin
            stack_current = 2 * sinh(v / (2 * vt))
                * exp(-stack_log_resistance(v, ia, ka, ib, kb, vt, order));
        end
    endfunction

    // Its noise: the thermal noise 4kT dI/dv at rest, rising with the
    // current as the shot noise 2qI coth(v/2vt) of the forward and reverse
    // currents does when vt is kT/q.
    analog function real stack_noise;
        input v, ia, ka, ib, kb, vt, order, temperature;
        real v, ia, ka, ib, kb, vt, order, temperature;
        begin
            stack_noise = 4 * `P_K * temperature * cosh(v / (2 * vt))
                * exp(-stack_log_resistance(v, ia, ka, ib, kb, vt, order)) / vt;
        end
    endfunction

    // Smooth ramp ln(1 + exp(u)), written so that it cannot overflow.
    analog function real softplus;
        input u;
        real u;
        begin
            softplus = max(u, 0) + ln(1 + exp(-abs(u)));
        end
    endfunction

    analog begin
        // input and feedback capacitors
        I(inp, xp) <+ cin * ddt(V(inp, xp));
        I(inn, xn) <+ cin * ddt(V(inn, xn));
        I(xp, vref) <+ cf * ddt(V(xp, vref));
        I(xn, out) <+ cf * ddt(V(xn, out));

        // OTA input capacitance
        I(xp, vss) <+ cp * ddt(V(xp, vss));
        I(xn, vss) <+ cp * ddt(V(xn, vss));

        // pseudo-resistors
        I(xp, vref) <+ stack_current(V(xp, vref), p_ia, p_ka, p_ib, p_kb, p_vt, p_order);
        I(xn, out) <+ stack_current(V(xn, out), n_ia, n_ka, n_ib, n_kb, n_vt, n_order);
        I(xp, vref) <+ white_noise(stack_noise(V(xp, vref), p_ia, p_ka, p_ib, p_kb, p_vt, p_order,
            $temperature), "pseudo_resistor_p");
        I(xn, out) <+ white_noise(stack_noise(V(xn, out), n_ia, n_ka, n_ib, n_kb, n_vt, n_order,
            $temperature), "pseudo_resistor_n");

        // OTA, one pole
        // The internal node is scaled at 1 S, so that each ampere into it is
        // a volt at the OTA's input; its noise sources are the input noise.
        ceiling = V(vdda, vss) - out_headroom;
        level = V(stage, vss);
        limited = level - corner * softplus((level - ceiling) / corner)
            + corner * softplus((out_low - level) / corner);
        I(stage) <+ V(stage, vref) / gain - V(xp, xn) + ddt(V(stage)) / (`M_TWO_PI * gbw);
        // Past the swing the node is held at the limit, so that an overload
        // does not wind it up.
        I(stage) <+ level - limited;
        I(stage) <+ white_noise(noise_white, "ota_white");
        I(stage) <+ flicker_noise(noise_flicker, noise_exponent, "ota_flicker");

        // output limited to the measured swing
        V(out, vss) <+ limited;

        // the bias bank's sense of OUT
        I(out, vref) <+ V(out, vref) / sense_resistance;

        // supply current
        I(vdda, vss) <+ supply;
    end
endmodule
