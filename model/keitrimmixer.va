// Behavioural model of keitrimmixer: transconductor, switching quad and trimmed load.
`include "constants.vams"
`include "disciplines.vams"

`define M_FLOOR 0.2
`define M_WIDTH 0.05
`define SPAN_IN 0.3
`define SPAN_OUT 0.1

// TRANSCONDUCTOR
// Each side: C_rf into the gate, which sits on C_in and R_g to GB. The drain current is a polynomial
// in the gate's excursion u and the CS node's excursion w from the CS voltage that the LO sets, less
// the bleed with its own output conductance. The w terms carry the pair's loss of gm where the CS
// node dips at twice the LO. Common-mode IM2 is the g2 term, and LO that reaches the RF input through
// an outside coupling is mixed by g2 and g3 as any tone is.
module ktm_gm_va(rfp, rfn, gb, gp, gn, csp, csn, vdd, vss);
  inout rfp, rfn, gb, gp, gn, csp, csn, vdd, vss;
  electrical rfp, rfn, gb, gp, gn, csp, csn, vdd, vss;

  parameter real c_rf = 6e-12 from (0:inf);      // input coupling capacitor
  parameter real c_in = 0.25e-12 from [0:inf);   // gate node to ground
  parameter real c_gd = 40e-15 from [0:inf);     // gate to CS, which gives the Miller part of C_in
  parameter real r_g = 3.3e3 from (0:inf);       // gate bias resistor
  parameter real vgb = 0.5;                      // gate bias at which the terms were taken
  parameter real v_cs = 0.44;                    // CS voltage at which the terms were taken
  parameter real k_rf = 1.0 from (0:inf);        // RF transconductance over the DC slope
  parameter real i0p = 2e-3;                     // drain current, gate and drain at their bias
  parameter real i0n = 2e-3;
  parameter real g1p = 20e-3;                    // gate terms of each side
  parameter real g1n = 20e-3;
  parameter real g2p = 0.07;
  parameter real g2n = 0.07;
  parameter real g3p = 0.01;
  parameter real g3n = 0.01;
  parameter real go1 = 1e-3;                     // drain terms
  parameter real go2 = 0.0;
  parameter real go3 = 0.0;
  parameter real gx11 = 0.0;                     // gm against the drain
  parameter real gx12 = 0.0;
  parameter real gx13 = 0.0;
  parameter real gx21 = 0.0;                     // g2 against the drain
  parameter real i_bleed = 1.1e-3 from [0:inf);  // pMOS bleed into each CS node
  parameter real g_bleed = 0.0 from [0:inf);     // bleed output conductance
  parameter real c_out = 0.2e-12 from [0:inf);   // capacitance at CS, transconductor and wiring

  real up, un, wp, wn;

  // x itself up to +-`SPAN_IN, beyond it a tanh towards +-(`SPAN_IN + `SPAN_OUT). The polynomial was fitted
  // over +-40 mV at the gate and -200 to +150 mV at CS, and a cubic followed out to volts finds false
  // operating points, while inside the span its value and first two derivatives are unchanged.
  analog function real span;
    input x;
    real x;
    begin
      if (x > `SPAN_IN)
        span = `SPAN_IN + `SPAN_OUT*tanh((x - `SPAN_IN)/`SPAN_OUT);
      else if (x < -`SPAN_IN)
        span = -`SPAN_IN + `SPAN_OUT*tanh((x + `SPAN_IN)/`SPAN_OUT);
      else
        span = x;
    end
  endfunction

  analog function real drain;
    input u, w, i0, g1, g2, g3, go1, go2, go3, gx11, gx12, gx13, gx21;
    real u, w, i0, g1, g2, g3, go1, go2, go3, gx11, gx12, gx13, gx21;
    begin
      drain = i0 + g1*u + g2*u*u + g3*u*u*u + go1*w + go2*w*w + go3*w*w*w
            + u*(gx11*w + gx12*w*w + gx13*w*w*w) + gx21*u*u*w;
    end
  endfunction

  analog begin
    I(rfp, gp) <+ c_rf*ddt(V(rfp, gp));
    I(rfn, gn) <+ c_rf*ddt(V(rfn, gn));
    I(gp, vss) <+ c_in*ddt(V(gp, vss));
    I(gn, vss) <+ c_in*ddt(V(gn, vss));
    I(gp, gb) <+ V(gp, gb)/r_g;
    I(gn, gb) <+ V(gn, gb)/r_g;
    I(gp, csp) <+ c_gd*ddt(V(gp, csp));
    I(gn, csn) <+ c_gd*ddt(V(gn, csn));

    up = span(k_rf*(V(gp, vss) - vgb));
    un = span(k_rf*(V(gn, vss) - vgb));
    wp = span(V(csp, vss) - v_cs);
    wn = span(V(csn, vss) - v_cs);
    I(csp, vss) <+ drain(up, wp, i0p, g1p, g2p, g3p, go1, go2, go3, gx11, gx12, gx13, gx21);
    I(csn, vss) <+ drain(un, wn, i0n, g1n, g2n, g3n, go1, go2, go3, gx11, gx12, gx13, gx21);
    I(vdd, csp) <+ i_bleed - g_bleed*wp;
    I(vdd, csn) <+ i_bleed - g_bleed*wn;
    I(csp, vss) <+ c_out*ddt(V(csp, vss));
    I(csn, vss) <+ c_out*ddt(V(csn, vss));
  end
endmodule

// SWITCHING QUAD
// Each LO side: C_lo, then R_lo into the gates, which sit on C_g. R_lb biases the node between C_lo
// and R_lo from LB, and c_rlo is the rppd's own capacitance there. R_lo lags the gate LO behind the
// port. The node between C_lo and R_lo is a port, so the drawn capacitors of that net can be placed on
// it. c_sw is the switches' own capacitance at each CS node.
// Each switch is a charge-based EKV channel, so commutation, the CS node's swing at twice the LO,
// triode near the LO peaks and the output conductance follow from the node voltages. Its inversion
// charge is split between source and drain by Ward-Dutton, and the gate holds 1/n of it, so C_gs and
// C_gd follow the LO. The rest of the gate capacitance, to bulk, is linear and stays in C_g. With
// sigma, lambda, theta, c_ch and c_ov at zero the law is the plain EKV channel of the LO-off fit. vsat
// is zero unless the law is refitted on the switch's curvature (ktm.model --switch-law velocity).
module ktm_quad_va(lop, lon, lb, lcp, lcn, glp, gln, csp, csn, ifp, ifn, vss);
  inout lop, lon, lb, lcp, lcn, glp, gln, csp, csn, ifp, ifn, vss;
  electrical lop, lon, lb, lcp, lcn, glp, gln, csp, csn, ifp, ifn, vss;

  parameter real c_lo = 1.5e-12 from (0:inf);    // LO coupling capacitor
  parameter real r_lo = 350 from (0:inf);        // LO series resistor
  parameter real c_rlo = 4e-15 from [0:inf);     // R_lo's own capacitance at its C_lo end
  parameter real c_g = 0.3e-12 from [0:inf);     // gate node to ground
  parameter real r_lb = 3.3e3 from (0:inf);      // bias resistor from LB to the C_lo side of R_lo
  parameter real i_spec = 1e-3 from (0:inf);     // EKV specific current of one switch
  parameter real n_slope = 1.3 from (0:inf);     // EKV slope factor
  parameter real vt3 = 0.4;                      // threshold of each switch, M3 to M6
  parameter real vt4 = 0.4;
  parameter real vt5 = 0.4;
  parameter real vt6 = 0.4;
  parameter real sigma = 0.0;                    // drain term of the pinch-off voltage (DIBL)
  parameter real lambda = 0.0;                   // 1/V, drain term of the current, below zero for velocity saturation
  parameter real theta = 0.0 from [0:inf);       // mobility loss with inversion
  parameter real vsat = 0.0 from [0:inf);        // velocity saturation over the charge difference
  parameter real c_ch = 0.0 from [0:inf);        // gate to channel in strong inversion, each switch
  parameter real c_ov = 0.0 from [0:inf);        // overlap to source and to drain, each
  parameter real c_sw = 0.1e-12 from [0:inf);    // switch capacitance at each CS node
  parameter real g_off = 1e-9 from [0:inf);      // across each channel, far below an off switch's leakage at the LO
  parameter real drain_k3 = 0.0;                 // A/V^3, fitted drain term (below), zero in the law alone
  parameter real drain_k5 = 0.0;                 // A/V^5

  real ut, if_swing;

  analog function real softplus;
    input y;
    real y;
    begin
      if (y > 0)
        softplus = y + ln(1 + exp(-y));
      else
        softplus = ln(1 + exp(y));
    end
  endfunction

  // q = (sqrt(1 + 4 i) - 1)/2, written so that it keeps its digits at small i
  analog function real inversion;
    input i;
    real i;
    begin
      inversion = 2*i/(sqrt(1 + 4*i) + 1);
    end
  endfunction

  // m = 1 + lambda (vd - vs), held above m_floor by a softplus of width m_width. With lambda below zero
  // a plain m reaches zero at a V_DS of 1/|lambda| (about 8 V), where the channel conducts nothing and
  // the circuit finds false operating points (CS at -6.8 V with the IF held). Above m = 0.5 the floor
  // moves m by under 3e-4, and in the quad's range (m of 0.9 and more) by nothing that counts.
  analog function real drain_factor;
    input m;
    real m;
    begin
      drain_factor = `M_FLOOR + `M_WIDTH*softplus((m - `M_FLOOR)/`M_WIDTH);
    end
  endfunction

  // I = i_spec (i_f - i_r) m / (sqrt(1 + (vsat (q_f - q_r))^2) + theta (q_f + q_r))
  analog function real channel;
    input vg, vs, vd, vt, ispec, n, sigma, lambda, theta, vsat, ut;
    real vg, vs, vd, vt, ispec, n, sigma, lambda, theta, vsat, ut, vp, f, r, i_f, i_r;
    begin
      vp = (vg - vt + sigma*(vd - vs))/n;        // vp = (vg - vt + sigma (vd - vs))/n
      f = softplus((vp - vs)/(2*ut));
      r = softplus((vp - vd)/(2*ut));
      i_f = f*f;                                 // i_f = F((vp - vs)/Ut), F(x) = ln^2(1 + e^(x/2))
      i_r = r*r;                                 // i_r = F((vp - vd)/Ut)
      channel = ispec*(i_f - i_r)*drain_factor(1 + lambda*(vd - vs))
                /(sqrt(1 + pow(vsat*(inversion(i_f) - inversion(i_r)), 2)) + theta*(inversion(i_f) + inversion(i_r)));
    end
  endfunction

  // Charge per farad of c_ch: part 0 is the gate's Q_c/n, 1 the source's Q_s and 2 the drain's Q_d,
  // with x = q + 1/2 for the forward and reverse charges:
  //   Q_c = n Ut (4/3 (x_f^2 + x_f x_r + x_r^2)/(x_f + x_r) - 1)
  //   Q_s = n Ut (4/15 (3 x_f^3 + 6 x_f^2 x_r + 4 x_f x_r^2 + 2 x_r^3)/(x_f + x_r)^2 - 1/2)
  //   Q_d = Q_c - Q_s
  analog function real charge;
    input part, vg, vs, vd, vt, n, sigma, ut;
    integer part;
    real vg, vs, vd, vt, n, sigma, ut, vp, f, r, x_f, x_r, total, source;
    begin
      vp = (vg - vt + sigma*(vd - vs))/n;
      f = softplus((vp - vs)/(2*ut));
      r = softplus((vp - vd)/(2*ut));
      x_f = inversion(f*f) + 0.5;
      x_r = inversion(r*r) + 0.5;
      total = n*ut*(4.0/3*(x_f*x_f + x_f*x_r + x_r*x_r)/(x_f + x_r) - 1);
      source = n*ut*(4.0/15*(3*x_f*x_f*x_f + 6*x_f*x_f*x_r + 4*x_f*x_r*x_r + 2*x_r*x_r*x_r)
               /((x_f + x_r)*(x_f + x_r)) - 0.5);
      if (part == 0)
        charge = total/n;
      else if (part == 1)
        charge = source;
      else
        charge = total - source;
    end
  endfunction

  analog begin
    ut = $vt;
    I(lop, lcp) <+ c_lo*ddt(V(lop, lcp));
    I(lon, lcn) <+ c_lo*ddt(V(lon, lcn));
    I(lcp, glp) <+ V(lcp, glp)/r_lo;
    I(lcn, gln) <+ V(lcn, gln)/r_lo;
    I(lcp, vss) <+ c_rlo*ddt(V(lcp, vss));
    I(lcn, vss) <+ c_rlo*ddt(V(lcn, vss));
    I(glp, vss) <+ c_g*ddt(V(glp, vss));
    I(gln, vss) <+ c_g*ddt(V(gln, vss));
    I(lcp, lb) <+ V(lcp, lb)/r_lb;
    I(lcn, lb) <+ V(lcn, lb)/r_lb;
    I(csp, vss) <+ c_sw*ddt(V(csp, vss));
    I(csn, vss) <+ c_sw*ddt(V(csn, vss));

    // channel currents, each with g_off across it so that no node floats when every switch is off
    I(ifp, csp) <+ channel(V(glp, vss), V(csp, vss), V(ifp, vss), vt3, i_spec, n_slope, sigma, lambda, theta, vsat, ut);
    I(ifn, csp) <+ channel(V(gln, vss), V(csp, vss), V(ifn, vss), vt4, i_spec, n_slope, sigma, lambda, theta, vsat, ut);
    I(ifp, csn) <+ channel(V(gln, vss), V(csn, vss), V(ifp, vss), vt5, i_spec, n_slope, sigma, lambda, theta, vsat, ut);
    I(ifn, csn) <+ channel(V(glp, vss), V(csn, vss), V(ifn, vss), vt6, i_spec, n_slope, sigma, lambda, theta, vsat, ut);
    I(ifp, csp) <+ g_off*V(ifp, csp);
    I(ifn, csp) <+ g_off*V(ifn, csp);
    I(ifp, csn) <+ g_off*V(ifp, csn);
    I(ifn, csn) <+ g_off*V(ifn, csn);

    // FITTED DRAIN TERM
    // i = drain_k3 w^3 + drain_k5 w^5 from IFP to IFN, with w = tanh(V(IFP, IFN) / 1 V) in volts. It is the
    // odd part of the switches' output current in the IF difference, which the law lacks. With a DC
    // offset d between the sides it gives 3 drain_k3 d v^2 at 5 MHz from the IF tones v, which is how the
    // switches turn the load's imbalance into IM2. ktm.drainterm fits it on the quad-alone tone runs at
    // two tone levels. The tanh bounds it where the IF leaves its range.
    if_swing = tanh(V(ifp, ifn));
    I(ifp, ifn) <+ drain_k3*pow(if_swing, 3) + drain_k5*pow(if_swing, 5);

    // channel charges: gate +c_ch Q_c/n, source -c_ch Q_s, drain -c_ch Q_d, bulk the rest
    I(glp, vss) <+ c_ch*ddt(charge(0, V(glp, vss), V(csp, vss), V(ifp, vss), vt3, n_slope, sigma, ut)
                           + charge(0, V(glp, vss), V(csn, vss), V(ifn, vss), vt6, n_slope, sigma, ut));
    I(gln, vss) <+ c_ch*ddt(charge(0, V(gln, vss), V(csp, vss), V(ifn, vss), vt4, n_slope, sigma, ut)
                           + charge(0, V(gln, vss), V(csn, vss), V(ifp, vss), vt5, n_slope, sigma, ut));
    I(csp, vss) <+ -c_ch*ddt(charge(1, V(glp, vss), V(csp, vss), V(ifp, vss), vt3, n_slope, sigma, ut)
                            + charge(1, V(gln, vss), V(csp, vss), V(ifn, vss), vt4, n_slope, sigma, ut));
    I(csn, vss) <+ -c_ch*ddt(charge(1, V(gln, vss), V(csn, vss), V(ifp, vss), vt5, n_slope, sigma, ut)
                            + charge(1, V(glp, vss), V(csn, vss), V(ifn, vss), vt6, n_slope, sigma, ut));
    I(ifp, vss) <+ -c_ch*ddt(charge(2, V(glp, vss), V(csp, vss), V(ifp, vss), vt3, n_slope, sigma, ut)
                            + charge(2, V(gln, vss), V(csn, vss), V(ifp, vss), vt5, n_slope, sigma, ut));
    I(ifn, vss) <+ -c_ch*ddt(charge(2, V(gln, vss), V(csp, vss), V(ifn, vss), vt4, n_slope, sigma, ut)
                            + charge(2, V(glp, vss), V(csn, vss), V(ifn, vss), vt6, n_slope, sigma, ut));

    // overlaps, c_ov from each gate to each source and drain
    I(glp, csp) <+ c_ov*ddt(V(glp, csp));
    I(glp, ifp) <+ c_ov*ddt(V(glp, ifp));
    I(glp, csn) <+ c_ov*ddt(V(glp, csn));
    I(glp, ifn) <+ c_ov*ddt(V(glp, ifn));
    I(gln, csp) <+ c_ov*ddt(V(gln, csp));
    I(gln, ifn) <+ c_ov*ddt(V(gln, ifn));
    I(gln, csn) <+ c_ov*ddt(V(gln, csn));
    I(gln, ifp) <+ c_ov*ddt(V(gln, ifp));
  end
endmodule

// TRIMMED LOAD
// R(IFP) - R(IFN) = rl (dr0 - trim_lin x - trim_cub x^3) with x = c + 1/2 and c = W - 32, W read
// from T5..T0 at half the supply, each bit a tanh step of width v_edge. c_if is the capacitance of each IF node.
module ktm_load_va(ifp, ifn, t5, t4, t3, t2, t1, t0, vdd, vss);
  inout ifp, ifn, t5, t4, t3, t2, t1, t0, vdd, vss;
  electrical ifp, ifn, t5, t4, t3, t2, t1, t0, vdd, vss;

  // Defaults are the fit at tt (doc/records/model_fit_tt.csv), which the trim register's testbench reads
  parameter real rl = 520.177 from (0:inf);           // load per side, ohm
  parameter real trim_lin = 3.62317e-4;                // imbalance per code at mid-code
  parameter real trim_cub = 6.15511e-9;                // square-law change of the step
  parameter real dr0 = 0.0;                            // imbalance of the drawn resistors at x = 0
  parameter real c_if = 50e-15 from [0:inf);           // capacitance of each IF node

  parameter real v_edge = 20e-3 from (0:inf);         // width of each bit's threshold

  real word, x, dr, half;

  analog function real bit;
    input v, half, width;
    real v, half, width;
    begin
      bit = 0.5*(1 + tanh((v - half)/width));
    end
  endfunction

  analog begin
    half = V(vdd, vss)/2;
    word = 32*bit(V(t5, vss), half, v_edge) + 16*bit(V(t4, vss), half, v_edge)
         + 8*bit(V(t3, vss), half, v_edge) + 4*bit(V(t2, vss), half, v_edge)
         + 2*bit(V(t1, vss), half, v_edge) + bit(V(t0, vss), half, v_edge);
    x = word - 32 + 0.5;
    dr = dr0 - trim_lin*x - trim_cub*x*x*x;
    I(vdd, ifp) <+ V(vdd, ifp)/(rl*(1 + dr/2));
    I(vdd, ifn) <+ V(vdd, ifn)/(rl*(1 - dr/2));
    I(ifp, vss) <+ c_if*ddt(V(ifp, vss));
    I(ifn, vss) <+ c_if*ddt(V(ifn, vss));
  end
endmodule
