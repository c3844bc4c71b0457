`include "constants.vams"
`include "disciplines.vams"

// smooth comparator on a sequence pin, +1 above half supply and -1 below
`define WEIGHT(s) tanh((V(s, vss) - 0.5 * V(vdd, vss)) / vsw)

module skamix_va(inp0, inp1, inp2, inp3, inp4, inp5, inp6, inp7,
                 inn0, inn1, inn2, inn3, inn4, inn5, inn6, inn7,
                 seq0, seq1, seq2, seq3, seq4, seq5, seq6, seq7,
                 mode, vcm, outp, outn, vdd, vss);
    input inp0, inp1, inp2, inp3, inp4, inp5, inp6, inp7;
    input inn0, inn1, inn2, inn3, inn4, inn5, inn6, inn7;
    input seq0, seq1, seq2, seq3, seq4, seq5, seq6, seq7;
    input mode, vcm, vdd, vss;
    output outp, outn;
    electrical inp0, inp1, inp2, inp3, inp4, inp5, inp6, inp7;
    electrical inn0, inn1, inn2, inn3, inn4, inn5, inn6, inn7;
    electrical seq0, seq1, seq2, seq3, seq4, seq5, seq6, seq7;
    electrical mode, vcm, outp, outn, vdd, vss;
    electrical y, u, xs;

    // 1 MHz mode (mode high)
    parameter real G1 = 1.571 from (0:inf);
    parameter real fn1 = 1.0e6 from (0:inf);
    parameter real Q1 = 0.7071 from (0:inf);
    parameter real en1 = 100e-9 from [0:inf);
    parameter real ef1 = 0 from [0:inf);
    parameter real a31 = 0;

    // 250 kHz mode (mode low)
    parameter real G0 = 1.571 from (0:inf);
    parameter real fn0 = 0.25e6 from (0:inf);
    parameter real Q0 = 0.7071 from (0:inf);
    parameter real en0 = 200e-9 from [0:inf);
    parameter real ef0 = 0 from [0:inf);
    parameter real a30 = 0;

    // switching width of the comparators, time constant of the summing node
    parameter real vsw = 0.02 from (0:inf);
    parameter real tsum = 0.1e-9 from [0:inf);

    real m, G, wn, Q, en, ef, a3, NG, wu, p, x, vd;

    analog begin
        m = 0.5 * (1 + tanh((V(mode, vss) - 0.5 * V(vdd, vss)) / vsw));
        G = m * G1 + (1 - m) * G0;
        wn = `M_TWO_PI * (m * fn1 + (1 - m) * fn0);
        Q = m * Q1 + (1 - m) * Q0;
        en = m * en1 + (1 - m) * en0;
        ef = m * ef1 + (1 - m) * ef0;
        a3 = m * a31 + (1 - m) * a30;

        // biquad of the Gm-RC loop: wu = Q NG wn, p = wn / (Q NG)
        NG = 1 + 8 * G;
        wu = Q * NG * wn;
        p = wn / (Q * NG);

        // sequence-weighted sum of the eight channels
        x = `WEIGHT(seq0) * V(inp0, inn0) + `WEIGHT(seq1) * V(inp1, inn1)
          + `WEIGHT(seq2) * V(inp2, inn2) + `WEIGHT(seq3) * V(inp3, inn3)
          + `WEIGHT(seq4) * V(inp4, inn4) + `WEIGHT(seq5) * V(inp5, inn5)
          + `WEIGHT(seq6) * V(inp6, inn6) + `WEIGHT(seq7) * V(inp7, inn7);

        // the sum settles through a pole at 1.6 GHz (tsum), far above the band. Without it the sum
        // steps at every sequence edge, and the 1 ns steps of the running benches leave integration
        // errors near -85 dBc in the baseband.
        I(xs) <+ V(xs) + tsum * ddt(V(xs)) - x;

        // H(s) = G / (s^2/(wu p) + s NG/wu + 1), written as y + u'/wu = G x with u = NG y + y'/p
        I(u) <+ V(u) - NG * V(y) - ddt(V(y)) / p;
        I(y) <+ V(y) + ddt(V(u)) / wu - G * V(xs);

        // output noise at low frequency, shaped by the biquad like the signal (ef is the 1/f density
        // at 1 kHz)
        I(y) <+ white_noise(en * en, "output");
        I(y) <+ flicker_noise(ef * ef * 1e3, 1, "flicker");

        // third-order compression of the output stage, expansion when a3 is negative
        vd = V(y) - a3 * V(y) * V(y) * V(y);
        V(outp, vss) <+ V(vcm, vss) + 0.5 * vd;
        V(outn, vss) <+ V(vcm, vss) - 0.5 * vd;
    end
endmodule
