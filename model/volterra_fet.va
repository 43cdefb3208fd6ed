// One device of the lna_core model: its drain current expanded about the bias point

// The expansion is equation 1 of the intermodulation linearity reference
// (section 3) in vgs and vds, with two additions. The fourth and fifth powers
// of vgs are kept, because a third-order model has an infinite IIP3 at its
// null. The body terms are kept, because neither device of the core has its
// source on its bulk: M1 sits on the degeneration and the cascode on node x.
// Coefficients are the Taylor coefficients (A/V^n), fitted by thetalin.model.

`include "constants.vams"
`include "disciplines.vams"

module volterra_fet(d, g, s, b);
  inout d, g, s, b;
  electrical d, g, s, b;

  // bias point and the half widths of the fitted window
  parameter real vgs0 = 0.5;
  parameter real vds0 = 0.5;
  parameter real vbs0 = 0.0;
  parameter real id0 = 0.0;
  parameter real span_vgs = 0.1 from (0:inf);
  parameter real span_vds = 0.1 from (0:inf);
  parameter real span_vbs = 0.1 from (0:inf);

  // first order
  parameter real gm = 0.0;
  parameter real gds = 0.0;
  parameter real gmb = 0.0;

  // second order
  parameter real k2gm = 0.0;
  parameter real k2gds = 0.0;
  parameter real k2gmb = 0.0;
  parameter real k2gmgds = 0.0;
  parameter real k2gmgmb = 0.0;
  parameter real k2gdsgmb = 0.0;

  // third order
  parameter real k3gm = 0.0;
  parameter real k3gds = 0.0;
  parameter real k3gmb = 0.0;
  parameter real k32gmgds = 0.0;
  parameter real k3gm2gds = 0.0;
  parameter real k32gmgmb = 0.0;
  parameter real k3gm2gmb = 0.0;
  parameter real k32gdsgmb = 0.0;
  parameter real k3gds2gmb = 0.0;
  parameter real k3gmgdsgmb = 0.0;

  // fourth and fifth order in vgs
  parameter real k4gm = 0.0;
  parameter real k5gm = 0.0;
  parameter real k43gmgds = 0.0;
  parameter real k43gmgmb = 0.0;

  // linear capacitances, and the transcapacitance of the drain charge on vgs
  parameter real cgs = 0.0;
  parameter real cgd = 0.0;
  parameter real cgb = 0.0;
  parameter real cds = 0.0;
  parameter real csb = 0.0;
  parameter real cdb = 0.0;
  parameter real cm = 0.0;

  // slopes of the capacitances with vgs, from .ac runs at neighbouring bias
  parameter real dcgs = 0.0;
  parameter real dcgd = 0.0;
  parameter real dcgb = 0.0;
  parameter real dcds = 0.0;
  parameter real dcsb = 0.0;
  parameter real dcdb = 0.0;
  parameter real dcm = 0.0;

  // drain current noise density (A^2/Hz)
  parameter real sid = 0.0 from [0:inf);

  real ug, ud, ub, vg, vd, vb, current;

  analog function real clamp;
    input value, span;
    real value, span;
    clamp = min(max(value, -span), span);
  endfunction

  analog begin
    // The expansion holds inside the fitted window. Past it the current goes
    // on with the bias-point conductances, so the operating point cannot
    // settle on a root of the polynomial far from the bias.
    ug = V(g, s) - vgs0;
    ud = V(d, s) - vds0;
    ub = V(b, s) - vbs0;
    vg = clamp(ug, span_vgs);
    vd = clamp(ud, span_vds);
    vb = clamp(ub, span_vbs);

    current = id0 + gm * vg + gds * vd + gmb * vb
      + k2gm * pow(vg, 2) + k2gds * pow(vd, 2) + k2gmb * pow(vb, 2)
      + k2gmgds * vg * vd + k2gmgmb * vg * vb + k2gdsgmb * vd * vb
      + k3gm * pow(vg, 3) + k3gds * pow(vd, 3) + k3gmb * pow(vb, 3)
      + k32gmgds * pow(vg, 2) * vd + k3gm2gds * vg * pow(vd, 2)
      + k32gmgmb * pow(vg, 2) * vb + k3gm2gmb * vg * pow(vb, 2)
      + k32gdsgmb * pow(vd, 2) * vb + k3gds2gmb * vd * pow(vb, 2)
      + k3gmgdsgmb * vg * vd * vb
      + k4gm * pow(vg, 4) + k5gm * pow(vg, 5)
      + k43gmgds * pow(vg, 3) * vd + k43gmgmb * pow(vg, 3) * vb;

    I(d, s) <+ current + gm * (ug - vg) + gds * (ud - vd) + gmb * (ub - vb);

    // Capacitances. Each charge is written so that its small-signal
    // capacitance is the fitted one at the bias point and moves with vgs.
    I(g, s) <+ ddt(cgs * V(g, s) + dcgs * pow(ug, 2) / 2);
    I(g, d) <+ ddt(cgd * V(g, d) + dcgd * ug * (ug - ud));
    I(g, b) <+ ddt(cgb * V(g, b) + dcgb * ug * (ug - ub));
    I(d, s) <+ ddt(cds * V(d, s) + dcds * ug * ud);
    I(s, b) <+ ddt(csb * V(s, b) - dcsb * ug * ub);
    I(d, b) <+ ddt(cdb * V(d, b) + dcdb * ug * (ud - ub));
    I(d, s) <+ ddt(cm * V(g, s) + dcm * pow(ug, 2) / 2);

    I(d, s) <+ white_noise(sid, "drain");
  end
endmodule
