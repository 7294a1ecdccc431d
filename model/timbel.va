// TIMBEL behavioural model, one module a block

`include "constants.vams"
`include "disciplines.vams"

// Inside a block every signal is differential, one node for each pair, and
// a current into such a node is the difference of the pair's currents. The
// common mode is not modelled. Every ddt() takes one branch's voltage, since
// OpenVAF compiled a ddt() of a sum of node voltages into wrong equations.

// MRC unit: signal conductance g = g_tuned - g_fixed and the sum
// g_tuned + g_fixed of its tuned and fixed device pairs, both against
// vc = V(gf) - V(gtune)
`define MRC_PARAMETERS \
    parameter real mrc_g1 = 6.7e-7; \
    parameter real mrc_g2 = -6.5e-8; \
    parameter real mrc_g3 = 0.0; \
    parameter real mrc_sum0 = 5.0e-7; \
    parameter real mrc_sum1 = 6.3e-7; \
    parameter real mrc_c = 0.0 from [0:inf);

`define SIGNAL(vc) ((vc)*(mrc_g1 + (vc)*(mrc_g2 + (vc)*mrc_g3)))
`define SUM(vc) (mrc_sum0 + mrc_sum1*(vc))

// Op-amp of one pole, from its DC gain and gain-bandwidth product
`define OPAMP_PARAMETERS \
    parameter real opamp_gain = 1.0e5 from (1:inf); \
    parameter real opamp_gbw = 3.0e6 from (0:inf);

// Inverting op-amp: out (1 + s/pole) = -gain sum. Its equation stands on the
// output node at a scale of 1 A/V, beside which the currents of the output's
// loads, some microamps a volt, are negligible.
`define OPAMP(out, sum) \
    I(out) <+ V(out) + ddt(V(out))/(`M_TWO_PI*opamp_gbw/opamp_gain) + opamp_gain*V(sum);

// TQE bandpass biquad. RIN, R1 and C1 round the first op-amp, C2 into the
// second with R3 and C3 round it, and R2 from the output back to the first
// summing node. Each unit loads the summing node it feeds with the part of
// its device conductance that carries no signal, 2 g_fixed, and with its
// channel capacitance.
module timbel_bpf(inp, inn, outp, outn, gtune, gf, vcm);
    inout inp, inn, outp, outn, gtune, gf, vcm;
    electrical inp, inn, outp, outn, gtune, gf, vcm;
    electrical s1, o1, s2, out;

    `MRC_PARAMETERS
    `OPAMP_PARAMETERS
    parameter real c1 = 20e-12 from (0:inf);
    parameter real c2 = 20.18e-12 from (0:inf);
    parameter real c3 = 20e-12 from (0:inf);
    parameter integer units_in = 1 from [1:inf);
    parameter integer units_1 = 5 from [1:inf);
    parameter integer units_2 = 9 from [1:inf);
    parameter integer units_3 = 5 from [1:inf);

    real vc, g, shunt, vin;

    analog begin
        vc = V(gf, gtune);
        g = `SIGNAL(vc);
        shunt = `SUM(vc) - g;
        vin = V(inp, inn);

        // input pins, each loaded by the RIN unit's devices
        I(inp, vcm) <+ units_in*`SUM(vc)*V(inp, vcm);
        I(inn, vcm) <+ units_in*`SUM(vc)*V(inn, vcm);

        // lossy integrator
        I(s1) <+ units_in*g*(V(s1) - vin);
        I(s1, o1) <+ units_1*g*V(s1, o1) + c1*ddt(V(s1, o1));
        I(s1, out) <+ units_2*g*V(s1, out);
        I(s1) <+ (units_in + units_1 + units_2)*(shunt*V(s1) + mrc_c*ddt(V(s1)));
        `OPAMP(o1, s1)

        // lossy differentiator
        I(s2, o1) <+ c2*ddt(V(s2, o1));
        I(s2, out) <+ units_3*g*V(s2, out) + c3*ddt(V(s2, out));
        I(s2) <+ units_3*(shunt*V(s2) + mrc_c*ddt(V(s2)));
        `OPAMP(out, s2)

        V(outp, vcm) <+ V(out)/2;
        V(outn, vcm) <+ -V(out)/2;
    end
endmodule

// First-order all-pass (G - sC)/(G + sC): C from the input and the input
// units crossed, G and C in the feedback
module timbel_allpass(inp, inn, outp, outn, gtune, gf, vcm);
    inout inp, inn, outp, outn, gtune, gf, vcm;
    electrical inp, inn, outp, outn, gtune, gf, vcm;
    electrical s, in, out;

    `MRC_PARAMETERS
    `OPAMP_PARAMETERS
    parameter real c = 20e-12 from (0:inf);
    parameter integer unit_count = 5 from [1:inf);

    real vc, g, shunt, vin;

    analog begin
        vc = V(gf, gtune);
        g = `SIGNAL(vc);
        shunt = `SUM(vc) - g;
        vin = V(inp, inn);

        I(inp, vcm) <+ unit_count*`SUM(vc)*V(inp, vcm);
        I(inn, vcm) <+ unit_count*`SUM(vc)*V(inn, vcm);

        V(in) <+ vin;
        I(s, in) <+ c*ddt(V(s, in));
        I(s) <+ unit_count*g*(V(s) + vin);
        I(s, out) <+ unit_count*g*V(s, out) + c*ddt(V(s, out));
        I(s) <+ 2*unit_count*(shunt*V(s) + mrc_c*ddt(V(s)));
        `OPAMP(out, s)

        V(outp, vcm) <+ V(out)/2;
        V(outn, vcm) <+ -V(out)/2;
    end
endmodule

// Limiter: outp falls from gf by vc while inp is above inn, outn the other
// way round, with a tanh of the input over its scale between
module timbel_limiter(inp, inn, outp, outn, gtune, gf);
    inout inp, inn, outp, outn, gtune, gf;
    electrical inp, inn, outp, outn, gtune, gf;

    parameter real limiter_scale = 15e-3 from (0:inf);

    real vc, steer;

    analog begin
        vc = V(gf, gtune);
        steer = tanh(V(inp, inn)/limiter_scale);
        V(outp, gf) <+ -vc*(1 + steer)/2;
        V(outn, gf) <+ -vc*(1 - steer)/2;
    end
endmodule

// MRC multiplier: the current into ap less that into an is the gain times
// its gate difference times the reference, plus an offset
module timbel_multiplier(ap, an, xp, xn, gtune, gf);
    inout ap, an, xp, xn, gtune, gf;
    electrical ap, an, xp, xn, gtune, gf;

    parameter real multiplier_gain = 1.5e-7;
    parameter real multiplier_offset = 0.0;

    analog begin
        I(an, ap) <+ (multiplier_gain*V(gf, gtune)*V(xp, xn) + multiplier_offset)/2;
    end
endmodule

// Integrator: op-amp with a capacitor from each output to the summing node
// across, and in parallel with them the clamps that the vcshift block holds.
// The outputs have 1 kOhm so that an initial condition can set the
// capacitors' charge, and 1 uS holds the summing nodes' common mode, which
// no other model sets.
module timbel_integrator(sump, sumn, outp, outn, vcm);
    inout sump, sumn, outp, outn, vcm;
    electrical sump, sumn, outp, outn, vcm;
    electrical out;

    `OPAMP_PARAMETERS
    parameter real cint = 53e-12 from (0:inf);
    parameter real clamp_conductance = 40e-9 from [0:inf);
    parameter real clamp_knee = 0.67 from (0:inf);
    parameter real clamp_width = 0.04 from (0:inf);

    real common;

    // softplus, written so that exp never overflows
    analog function real smooth_ramp;
        input x;
        real x;
        smooth_ramp = max(x, 0.0) + ln(1 + exp(-abs(x)));
    endfunction

    analog function real clamp;
        input v, conductance, knee, width;
        real v, conductance, knee, width;
        clamp = conductance*width*(smooth_ramp((v - knee)/width) - smooth_ramp((-v - knee)/width));
    endfunction

    analog begin
        I(out) <+ V(out) + ddt(V(out))/(`M_TWO_PI*opamp_gbw/opamp_gain) - opamp_gain*V(sump, sumn);
        I(outp, vcm) <+ (V(outp, vcm) - V(out)/2)/1e3;
        I(outn, vcm) <+ (V(outn, vcm) + V(out)/2)/1e3;

        I(outp, sumn) <+ cint*ddt(V(outp, sumn)) + clamp(V(outp, sumn), clamp_conductance, clamp_knee, clamp_width);
        I(outn, sump) <+ cint*ddt(V(outn, sump)) + clamp(V(outn, sump), clamp_conductance, clamp_knee, clamp_width);

        common = (V(sump, vcm) + V(sumn, vcm))/2;
        I(sump, vcm) <+ 1e-6*common;
        I(sumn, vcm) <+ 1e-6*common;
    end
endmodule

// Control-voltage shifter: vc rises with the integrator's differential
// output and rounds off into the window's ends
module timbel_vcshift(inp, inn, gtune, gf);
    inout inp, inn, gtune, gf;
    electrical inp, inn, gtune, gf;

    parameter real vc_middle = 0.4;
    parameter real vc_slope = 0.3 from (0:inf);
    parameter real vc_low = 0.07;
    parameter real vc_high = 0.72;
    parameter real round_low = 0.05 from (0:inf);
    parameter real round_high = 0.05 from (0:inf);

    real straight, above_low, vc;

    analog begin
        straight = vc_middle + vc_slope*V(inp, inn);
        above_low = (straight + vc_low + sqrt((straight - vc_low)**2 + round_low**2))/2;
        vc = (above_low + vc_high - sqrt((above_low - vc_high)**2 + round_high**2))/2;
        V(gf, gtune) <+ vc;
    end
endmodule
