`include "constants.vams"
`include "disciplines.vams"

module kokra_channel(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical g, s, y;

    // GAIN STAGE
    parameter real ad = 2.0;                     // differential gain, 1 + 2 Rf/Rg
    parameter real fg = 5e6 from (0:inf);        // Hz, closed-loop bandwidth

    // SIGN
    parameter real vc = 0.0;                     // V, comparator threshold
    parameter real wc = 1e-4 from (0:inf);       // V, tanh width: select swing over twice its slope
    parameter real tc = 10e-9 from (0:inf);      // s, lag: the comparator delay over ln 2

    // LEVEL SHIFTER
    parameter real gls = 2.0;                    // out over a - b
    parameter real vosa = 0.0;                   // V, input-referred offset with sel high
    parameter real vosb = 0.0;                   // V, input-referred offset with sel low
    parameter real vfloor = 0.02;                // V, lowest output into the divider and load
    parameter real knee = 1e-3 from (0:inf);     // V, width of the turn from the floor to the line
    parameter real fls = 3e6 from (0:inf);       // Hz, closed-loop bandwidth
    parameter real rout = 1.0 from (0:inf);      // ohm, closed-loop output resistance

    real vs, d, x, vos, target, z, floored;

    analog begin
        vs = V(inp, inn);

        // gain stage, one pole: g + dg/dt / (2 pi fg) = ad vs
        I(g) <+ V(g) - ad * vs;
        I(g) <+ ddt(V(g)) / (2 * `M_PI * fg);

        // sign with its lag: s + tc ds/dt = tanh((vs - vc) / wc)
        I(s) <+ V(s) - tanh((vs - vc) / wc);
        I(s) <+ tc * ddt(V(s));

        // swap and exchange: a - b = s g, and the offset follows the exchange state
        d = V(s) * V(g);
        x = 0.5 * (1 + V(s));
        vos = x * vosa + (1 - x) * vosb;

        // level shifter: gain and offset, a soft floor, one pole
        target = gls * (d + vos);
        z = (target - vfloor) / knee;
        floored = vfloor + knee * (max(z, 0) + ln(1 + exp(-abs(z))));
        I(y) <+ V(y) - floored;
        I(y) <+ ddt(V(y)) / (2 * `M_PI * fls);

        I(out, vss) <+ (V(out, vss) - V(y)) / rout;
    end
endmodule
