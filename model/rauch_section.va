// Balanced Rauch low-pass section of tatrim on triode conductances and a single-pole amplifier.

`include "disciplines.vams"
`include "constants.vams"

module rauch_section(inp, inn, outp, outn, vtune, vcm, vdd, vss, ch0, ch1, ch2, ch3, ch4);
    inout inp, inn, outp, outn, vtune, vcm, vdd, vss, ch0, ch1, ch2, ch3, ch4;
    electrical inp, inn, outp, outn, vtune, vcm, vdd, vss, ch0, ch1, ch2, ch3, ch4;
    electrical xp, xn, sp, sn, gain;

    // TRIODE UNIT
    parameter real beta = 2.7e-4 from (0:inf);      // S/V
    parameter real vt0 = 0.53;                      // V above the channel's common mode
    parameter real theta = 0.2 from [0:inf);        // 1/V
    parameter real knee = 0.05 from (0:inf);        // V
    parameter real cg = 0 from [0:inf);             // gate to channel of one unit, F

    // CAPACITORS
    parameter real c1 = 28e-12 from (0:inf);        // between xp and xn
    parameter real c2 = 1.75e-12 from (0:inf);      // amplifier input to opposite output
    parameter real ci = 0 from [0:inf);             // each input to vss
    parameter real cx = 0 from [0:inf);             // each x node to vss
    parameter real cs = 0 from [0:inf);             // each amplifier input to vss
    parameter real co = 0 from [0:inf);             // each output to vss

    // AMPLIFIER
    parameter real a0 = 300 from (0:inf);           // open-loop gain behind rout
    parameter real fp = 1e6 from (0:inf);           // Hz
    parameter real rout = 100 from (0:inf);         // ohm, each side
    parameter real vos_cm = 0;                      // output common mode less vcm, V

    real unit_count;

    // Each resistor is a uniform RC line to its gate. The gate stands still at
    // signal frequencies, so the line's capacitance returns to vss: cg / 2 of
    // each unit at either end and -cg / 6 across.
    `define channel(a, b) \
        I(a, vss) <+ ddt(unit_count * cg / 2 * V(a, vss)); \
        I(b, vss) <+ ddt(unit_count * cg / 2 * V(b, vss)); \
        I(a, b) <+ ddt(-unit_count * cg / 6 * V(a, b));

    analog function real level;
        input v, supply;
        real v, supply;
        level = 0.5 * (1 + tanh((v - supply / 2) / 0.05));
    endfunction

    analog function real softplus;
        input x, scale;
        real x, scale;
        if (x / scale > 40)
            softplus = x;
        else
            softplus = scale * ln(1 + exp(x / scale));
    endfunction

    // UNIT CONDUCTANCE AGAINST GATE VOLTAGE
    // The gate counts from the channel's own potential, the middle of its ends,
    // where the resistor's body sits too.
    analog function real unit;
        input gate, end_a, end_b, beta, vt0, theta, knee;
        real gate, end_a, end_b, beta, vt0, theta, knee, overdrive;
        begin
            overdrive = softplus(gate - (end_a + end_b) / 2 - vt0, knee);
            unit = beta * overdrive / (1 + theta * overdrive);
        end
    endfunction

    analog begin
        // Units 1 to 5 are always on, units 6 to 10 follow ch0 to ch4
        unit_count = 5 + level(V(ch0, vss), V(vdd, vss)) + level(V(ch1, vss), V(vdd, vss))
                  + level(V(ch2, vss), V(vdd, vss)) + level(V(ch3, vss), V(vdd, vss))
                  + level(V(ch4, vss), V(vdd, vss));

        // R1, R2 AND R3 OF EACH SIDE
        I(inp, xp) <+ unit_count * unit(V(vtune), V(inp), V(xp), beta, vt0, theta, knee) * V(inp, xp);
        I(inn, xn) <+ unit_count * unit(V(vtune), V(inn), V(xn), beta, vt0, theta, knee) * V(inn, xn);
        I(xp, outn) <+ unit_count * unit(V(vtune), V(xp), V(outn), beta, vt0, theta, knee) * V(xp, outn);
        I(xn, outp) <+ unit_count * unit(V(vtune), V(xn), V(outp), beta, vt0, theta, knee) * V(xn, outp);
        I(xp, sp) <+ unit_count * unit(V(vtune), V(xp), V(sp), beta, vt0, theta, knee) * V(xp, sp);
        I(xn, sn) <+ unit_count * unit(V(vtune), V(xn), V(sn), beta, vt0, theta, knee) * V(xn, sn);
        `channel(inp, xp)
        `channel(inn, xn)
        `channel(xp, outn)
        `channel(xn, outp)
        `channel(xp, sp)
        `channel(xn, sn)

        // C1, C2 AND NODE LOADS
        I(xp, xn) <+ c1 * ddt(V(xp, xn));
        I(sp, outn) <+ c2 * ddt(V(sp, outn));
        I(sn, outp) <+ c2 * ddt(V(sn, outp));
        I(inp, vss) <+ ci * ddt(V(inp, vss));
        I(inn, vss) <+ ci * ddt(V(inn, vss));
        I(xp, vss) <+ cx * ddt(V(xp, vss));
        I(xn, vss) <+ cx * ddt(V(xn, vss));
        I(sp, vss) <+ cs * ddt(V(sp, vss));
        I(sn, vss) <+ cs * ddt(V(sn, vss));
        I(outp, vss) <+ co * ddt(V(outp, vss));
        I(outn, vss) <+ co * ddt(V(outn, vss));

        // AMPLIFIER
        // gain holds the open-loop differential output, one pole behind a0;
        // each output sits behind rout about the common mode that the CMFB holds
        I(gain, vss) <+ V(gain, vss) - a0 * V(sp, sn) + ddt(V(gain, vss)) / (2 * `M_PI * fp);
        I(outp, vss) <+ (V(outp, vcm) - vos_cm - V(gain, vss) / 2) / rout;
        I(outn, vss) <+ (V(outn, vcm) - vos_cm + V(gain, vss) / 2) / rout;
    end
endmodule
