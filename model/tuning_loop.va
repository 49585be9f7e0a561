// Constant-resistance tuning loop of tatrim in its settled state.

`include "disciplines.vams"
`include "constants.vams"

module tuning_loop(vtune, trim0, trim1, trim2, trim3, vcm, vdd, vss);
    inout vtune, trim0, trim1, trim2, trim3, vcm, vdd, vss;
    electrical vtune, trim0, trim1, trim2, trim3, vcm, vdd, vss;

    // TRIODE UNIT, AS IN rauch_section
    parameter real beta = 2.7e-4 from (0:inf);      // S/V
    parameter real vt0 = 0.53;                      // V above the channel's common mode
    parameter real theta = 0.2 from [0:inf);        // 1/V
    parameter real knee = 0.05 from (0:inf);        // V

    // TAP CHAIN AND REPLICA
    parameter real rtap0 = 11e3 from (0:inf);       // tap resistance at trim code 0, bench copy alone, ohm
    parameter real rtap_step = 430 from (0:inf);    // ohm per trim code
    parameter real share = 0 from [0:1);            // temperature share's part of the tap current
    parameter real unit_count = 10 from (0:inf);    // replica units in parallel
    // filter unit over replica resistance, less 1: d0 + d1 k + d2 k^2 at trim code k
    parameter real d0 = 0;
    parameter real d1 = 0;
    parameter real d2 = 0;

    real code, overdrive, unit, difference, replica, tap;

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

    analog begin
        code = level(V(trim0, vss), V(vdd, vss)) + 2 * level(V(trim1, vss), V(vdd, vss))
             + 4 * level(V(trim2, vss), V(vdd, vss)) + 8 * level(V(trim3, vss), V(vdd, vss));
        tap = (rtap0 + rtap_step * code) / (1 - share);

        overdrive = softplus(V(vtune, vcm) - vt0, knee);
        unit = beta * overdrive / (1 + theta * overdrive);
        difference = d0 + d1 * code + d2 * code * code;
        replica = unit_count * unit * (1 + difference);

        // The loop amplifier settles where the replica's conductance equals the
        // tap's. Its log keeps Newton's steps short across the threshold knee.
        I(vtune, vss) <+ 1e-3 * ln(replica * tap);
    end
endmodule
