// ambgmc transconductor model

`include "disciplines.vams"
`include "constants.vams"

module ambgmc_ota_model(inp, inn, outp, outn, ref);
  inout inp, inn, outp, outn, ref;
  electrical inp, inn, outp, outn, ref;
  electrical x, yp, yn;

  // scale of the cell, as k of the transistor cell
  (* type="instance" *) parameter real k = 1 from (0:inf);

  // unit cell, k = 1
  parameter real gm = 1.2e-3 from (0:inf);
  parameter real c3 = 0;
  parameter real go = 7e-6 from [0:inf);
  parameter real cin = 30e-15 from [0:inf);
  parameter real cout = 50e-15 from [0:inf);
  parameter real fp = 8e9 from (0:inf);
  parameter real cs = 0 from [0:inf);
  parameter real rs = 5e3 from (0:inf);

  real vd;

  analog begin
    vd = V(inp, inn);

    // third-order input characteristic, then the second pole on x
    // The pole is a 1 S conductance and a capacitor, because OpenVAF's
    // absdelay gives wrong results.
    I(x, ref) <+ V(x, ref) - (vd + c3*vd*vd*vd);
    I(x, ref) <+ ddt(V(x, ref))/(2*`M_PI*fp);

    // differential output current, half into each side
    I(outp, ref) <+ -0.5*k*gm*V(x, ref);
    I(outn, ref) <+ 0.5*k*gm*V(x, ref);

    // output conductance and capacitances, per side
    I(outp, ref) <+ k*go*V(outp, ref) + k*cout*ddt(V(outp, ref));
    I(outn, ref) <+ k*go*V(outn, ref) + k*cout*ddt(V(outn, ref));

    // output stack's inner node, a series branch on each side
    I(outp, yp) <+ k*V(outp, yp)/rs;
    I(yp, ref) <+ k*cs*ddt(V(yp, ref));
    I(outn, yn) <+ k*V(outn, yn)/rs;
    I(yn, ref) <+ k*cs*ddt(V(yn, ref));

    I(inp, ref) <+ k*cin*ddt(V(inp, ref));
    I(inn, ref) <+ k*cin*ddt(V(inn, ref));
  end
endmodule
