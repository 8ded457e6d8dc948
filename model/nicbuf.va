`include "disciplines.vams"
`include "constants.vams"

// the channel behind its decoder, as a half circuit of the differential signal
module nicbuf_model(inp, inn, outp, outn, bias_en, lob, tb3, tb2, tb1, tb0, ltb3, ltb2, ltb1, ltb0, vdd, vss);
  inout inp, inn, outp, outn, vdd, vss;
  input bias_en, lob, tb3, tb2, tb1, tb0, ltb3, ltb2, ltb1, ltb0;
  electrical inp, inn, outp, outn, bias_en, lob, tb3, tb2, tb1, tb0, ltb3, ltb2, ltb1, ltb0, vdd, vss;
  electrical g1, n1, a1, g2, n2, a2, h;

  // buffer
  parameter real rin = 35;             // differential input resistance
  parameter real vx = 0.35;            // input common mode
  parameter real alpha = 1.0;          // current gain into the biquad

  // biquad, high range, per side
  parameter real r2 = 1.0e3;
  parameter real r3 = 1.0e3;
  parameter real r4 = 2.0e3;
  parameter real cfix = 5.82e-12;      // bank at code 0
  parameter real cunit = 0.355e-12;    // one trim step
  parameter real k = 4.467;            // range ratio

  // amplifiers: dc gain and unity-gain frequency
  parameter real a1dc = 1000;
  parameter real f1 = 400e6;
  parameter real a2dc = 1000;
  parameter real f2 = 400e6;

  // offset loop high-pass corner
  parameter real fhp = 8e3;

  // output resistance
  parameter real rout = 10;

  real vsup, on, low, code, code_low, scale, c1, c2, wp1, wp2, icb;

  analog function real level;
    input v, vsup;
    real v, vsup;
    level = 0.5 * (1 + tanh((v - 0.5 * vsup) / 0.05));
  endfunction

  analog begin
    vsup = V(vdd, vss);

    // decoder outputs: switches are active low
    on = level(V(bias_en, vss), vsup);
    low = 1 - level(V(lob, vss), vsup);
    code = 8 * (1 - level(V(tb3, vss), vsup)) + 4 * (1 - level(V(tb2, vss), vsup))
         + 2 * (1 - level(V(tb1, vss), vsup)) + (1 - level(V(tb0, vss), vsup));
    code_low = 8 * (1 - level(V(ltb3, vss), vsup)) + 4 * (1 - level(V(ltb2, vss), vsup))
             + 2 * (1 - level(V(ltb1, vss), vsup)) + (1 - level(V(ltb0, vss), vsup));
    scale = 1 + (k - 1) * low;
    c1 = cfix + cunit * code + (k - 1) * (cfix * low + cunit * code_low);
    c2 = c1;

    // buffer input
    I(inp, vss) <+ (V(inp, vss) - vx) / (0.5 * rin);
    I(inn, vss) <+ (V(inn, vss) - vx) / (0.5 * rin);
    icb = V(inp, inn) / rin;

    // tow-thomas biquad
    I(g1) <+ -on * alpha * icb;
    I(n1, g1) <+ V(n1, g1) * scale / r2 + ddt(c1 * V(n1, g1));
    I(g1) <+ (V(g1) + V(n2)) * scale / r3;
    I(n1, g2) <+ V(n1, g2) * scale / r4;
    I(n2, g2) <+ ddt(c2 * V(n2, g2));

    // single-pole amplifiers
    wp1 = `M_TWO_PI * f1 / a1dc;
    wp2 = `M_TWO_PI * f2 / a2dc;
    I(a1) <+ V(a1) + a1dc * V(g1) + ddt(V(a1)) / wp1;
    I(a2) <+ V(a2) + a2dc * V(g2) + ddt(V(a2)) / wp2;
    V(n1) <+ V(a1);
    V(n2) <+ V(a2);

    // offset loop
    I(h) <+ ddt(V(h)) - `M_TWO_PI * fhp * V(n2) * scale / r3;
    I(g1) <+ V(h);

    // outputs about mid-supply, at vss when disabled
    I(outp, vss) <+ (V(outp, vss) - on * (0.5 * vsup + V(n2))) / rout;
    I(outn, vss) <+ (V(outn, vss) - on * (0.5 * vsup - V(n2))) / rout;
  end
endmodule
