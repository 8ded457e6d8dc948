`include "disciplines.vams"
`include "constants.vams"

// the channel behind its decoder, as a half circuit of the differential signal: a differential
// voltage counts half and a floating current whole. the defaults are the typical block figures.
module nicbuf_model(inp, inn, outp, outn, bias_en, lob, tb3, tb2, tb1, tb0, ltb3, ltb2, ltb1, ltb0, vdd, vss);
  inout inp, inn, outp, outn, vdd, vss;
  input bias_en, lob, tb3, tb2, tb1, tb0, ltb3, ltb2, ltb1, ltb0;
  electrical inp, inn, outp, outn, bias_en, lob, tb3, tb2, tb1, tb0, ltb3, ltb2, ltb1, ltb0, vdd, vss;
  electrical xcm, bp, bn, jp, jn, lpnode, lnnode;
  electrical g1, a1, v1, g2, a2, v2, h, e1, e2;

  // buffer, differential: rin + k3 i^3 in series with rx parallel lin
  parameter real rin = 8.1112;
  parameter real rx = 257.06;
  parameter real lin = 3.6081e-08;
  parameter real k3 = 3.333e+06;
  parameter real vx = 0.39563;
  parameter real alpha = 0.99927;
  parameter real in_cb = 8.708e-12;
  parameter real fn_cb = 1.006e-16;

  // range network per side: high-range resistor, its low-range unit with the switch on,
  // and what the unit's off switch puts across the resistor
  parameter real r2 = 1000.3;
  parameter real r2u = 288.61;
  parameter real cr2 = 2.7901e-13;
  parameter real r3 = 1008.1;
  parameter real r3u = 291.24;
  parameter real cr3 = 2.5926e-13;
  parameter real r4 = 2000.5;
  parameter real r4u = 577.84;
  parameter real cr4 = 1.3978e-13;
  parameter real rcm = 2000.2;
  parameter real rcmu = 574.24;

  // bank at code 0 in the high range, and what each unit adds when its switch is on
  parameter real cbase = 5.9906e-12;
  parameter real ct0 = 3.7474e-13;
  parameter real ct1 = 7.4744e-13;
  parameter real ct2 = 1.492e-12;
  parameter real ct3 = 2.9864e-12;
  parameter real cl = 2.1344e-11;
  parameter real clt0 = 1.294e-12;
  parameter real clt1 = 2.5874e-12;
  parameter real clt2 = 5.1722e-12;
  parameter real clt3 = 1.0334e-11;

  // amplifiers loaded as in the channel: dc gain, unity-gain frequency, second pole, each range
  parameter real a1dc = 262.58;
  parameter real f1 = 4.1469e+08;
  parameter real f1p2 = 2.3978e+08;
  parameter real a1dc_low = 82.993;
  parameter real f1_low = 2.8403e+08;
  parameter real f1p2_low = 7.2825e+07;
  parameter real a2dc = 358.36;
  parameter real f2 = 3.7231e+08;
  parameter real f2p2 = 1.3854e+08;
  parameter real a2dc_low = 130.53;
  parameter real f2_low = 2.7228e+08;
  parameter real f2p2_low = 5.5603e+07;

  // first integrator's distortion, a current into vg1 cubic in its feedback current, each range
  parameter real kg1 = -1.2954e4;
  parameter real kg1_low = -5.0981e3;

  // what else hangs on each virtual ground near the corner, each range
  parameter real gg1 = 1.2105e-04;
  parameter real cg1 = 7.9323e-12;
  parameter real gg1_low = 7.1702e-05;
  parameter real cg1_low = 1.2357e-11;
  parameter real gg2 = 8.3029e-05;
  parameter real cg2 = 5.5959e-12;
  parameter real gg2_low = 4.1471e-05;
  parameter real cg2_low = 7.7576e-12;
  parameter real en1 = 1.2218e-09;
  parameter real fn1 = 7.4461e-13;
  parameter real en2 = 2.2208e-09;
  parameter real fn2 = 9.6601e-12;

  // offset loop: injection per output volt at dc, integrator pole, injection noise
  parameter real gdc = 0.1276;
  parameter real fdc = 62.496;
  parameter real in_dc = 2.5814e-12;
  parameter real gdc_low = 0.56456;
  parameter real fdc_low = 63.087;
  parameter real in_dc_low = 4.5811e-12;

  parameter real rout = 10;

  // scale of the nodes that carry a current as a voltage
  localparam real rs = 1e3;

  real vsup, on, low, high, c1, c2, cswitch, gr2, gr3, gr4, grcm, ip, in, ib;
  real a1gain, w1, w12, a2gain, w2, w22, gdcoc, wdcoc, kt, across, feedback;

  analog function real level;
    input v, vsup;
    real v, vsup;
    level = 0.5 * (1 + tanh((v - 0.5 * vsup) / 0.05));
  endfunction

  analog begin
    vsup = V(vdd, vss);
    kt = `P_K * $temperature;

    // decoder outputs, switches active low
    on = level(V(bias_en, vss), vsup);
    low = 1 - level(V(lob, vss), vsup);
    high = 1 - low;
    c1 = cbase + cl * low
       + ct0 * (1 - level(V(tb0, vss), vsup)) + ct1 * (1 - level(V(tb1, vss), vsup))
       + ct2 * (1 - level(V(tb2, vss), vsup)) + ct3 * (1 - level(V(tb3, vss), vsup))
       + clt0 * (1 - level(V(ltb0, vss), vsup)) + clt1 * (1 - level(V(ltb1, vss), vsup))
       + clt2 * (1 - level(V(ltb2, vss), vsup)) + clt3 * (1 - level(V(ltb3, vss), vsup));
    c2 = c1;
    gr2 = 1 / r2 + low / r2u;
    gr3 = 1 / r3 + low / r3u;
    gr4 = 1 / r4 + low / r4u;
    grcm = 1 / rcm + low / rcmu;

    // buffer input, one branch a side. jp, jn, lpnode and lnnode carry currents as voltages
    V(xcm, vss) <+ vx;
    I(inp, bp) <+ V(jp) / rs;
    I(jp) <+ (V(inp, bp) - 0.5 * rin * V(jp) / rs - 0.5 * k3 * pow(V(jp) / rs, 3)) / rs;
    I(bp, xcm) <+ V(bp, xcm) / (0.5 * rx) + V(lpnode) / rs;
    I(lpnode) <+ (V(bp, xcm) - 0.5 * lin / rs * ddt(V(lpnode))) / rs;
    I(inn, bn) <+ V(jn) / rs;
    I(jn) <+ (V(inn, bn) - 0.5 * rin * V(jn) / rs - 0.5 * k3 * pow(V(jn) / rs, 3)) / rs;
    I(bn, xcm) <+ V(bn, xcm) / (0.5 * rx) + V(lnnode) / rs;
    I(lnnode) <+ (V(bn, xcm) - 0.5 * lin / rs * ddt(V(lnnode))) / rs;
    I(inp, inn) <+ white_noise(in_cb * in_cb, "buffer") + flicker_noise(fn_cb, 1, "buffer flicker");
    ip = V(jp) / rs;
    in = V(jn) / rs;
    ib = 0.5 * (ip - in);

    // first integrator: r2 and c1 to -v1, r3 to -v2, rcm to ground
    // the cubic is written on the feedback current, not on ib, because a term nonlinear in the input
    // branch's current changed the model's ac response under openvaf and ngspice even at zero coefficient.
    // feedback must not replace the linear r2 and c1 term below, which changed it as well
    across = V(g1) + V(v1);
    feedback = gr2 * across + ddt((c1 + high * cr2) * across);
    I(g1) <+ -on * alpha * ib - (high * kg1 + low * kg1_low) * feedback * feedback * feedback;
    I(g1) <+ gr2 * (V(g1) + V(v1)) + ddt((c1 + high * cr2) * (V(g1) + V(v1)));
    I(g1) <+ gr3 * (V(g1) + V(v2)) + ddt(high * cr3 * (V(g1) + V(v2)));
    I(g1) <+ grcm * V(g1);

    // second integrator: r4 from v1, c2 to -v2
    I(g2) <+ gr4 * (V(g2) - V(v1)) + ddt(high * cr4 * (V(g2) - V(v1)));
    I(g2) <+ ddt(c2 * (V(g2) + V(v2)));

    // virtual grounds. the conductance is a fit near 13 MHz, not a resistor, so it makes no noise
    I(g1) <+ (high * gg1 + low * gg1_low) * V(g1) + ddt((high * cg1 + low * cg1_low) * V(g1));
    I(g2) <+ (high * gg2 + low * gg2_low) * V(g2) + ddt((high * cg2 + low * cg2_low) * V(g2));

    // each side's resistor noise counts half in the differential signal
    I(g1) <+ white_noise(2 * kt * gr2, "r2") + white_noise(2 * kt * gr3, "r3") + white_noise(2 * kt * grcm, "rcm");
    I(g2) <+ white_noise(2 * kt * gr4, "r4");

    // amplifiers, two poles each, input noise on e1 and e2 (1 Ohm)
    a1gain = high * a1dc + low * a1dc_low;
    w1 = `M_TWO_PI * (high * f1 + low * f1_low) / a1gain;
    w12 = `M_TWO_PI * (high * f1p2 + low * f1p2_low);
    a2gain = high * a2dc + low * a2dc_low;
    w2 = `M_TWO_PI * (high * f2 + low * f2_low) / a2gain;
    w22 = `M_TWO_PI * (high * f2p2 + low * f2p2_low);
    I(e1) <+ V(e1) + white_noise(en1 * en1, "ota1") + flicker_noise(fn1, 1, "ota1 flicker");
    I(e2) <+ V(e2) + white_noise(en2 * en2, "ota2") + flicker_noise(fn2, 1, "ota2 flicker");
    I(a1) <+ V(a1) + ddt(V(a1)) / w1 - a1gain * (V(g1) + V(e1));
    I(v1) <+ V(v1) + ddt(V(v1)) / w12 - V(a1);
    I(a2) <+ V(a2) + ddt(V(a2)) / w2 - a2gain * (V(g2) + V(e2));
    I(v2) <+ V(v2) + ddt(V(v2)) / w22 - V(a2);

    // offset loop: v2 through the integrator's pole, injected out of g1
    gdcoc = high * gdc + low * gdc_low;
    wdcoc = `M_TWO_PI * (high * fdc + low * fdc_low);
    I(h) <+ V(h) + ddt(V(h)) / wdcoc - V(v2);
    I(g1) <+ gdcoc * V(h);
    I(g1) <+ white_noise(high * in_dc * in_dc + low * in_dc_low * in_dc_low, "offset loop");

    // outputs about mid-supply, at vss when disabled
    I(outp, vss) <+ (V(outp, vss) - on * (0.5 * vsup + V(v2))) / rout;
    I(outn, vss) <+ (V(outn, vss) - on * (0.5 * vsup - V(v2))) / rout;
  end
endmodule
