// ambgmc varactor bank model

`include "disciplines.vams"

module ambgmc_bank_model(p, n, code0, code1, code2, code3, vdd, vss);
  inout p, n, code0, code1, code2, code3, vdd, vss;
  electrical p, n, code0, code1, code2, code3, vdd, vss;

  // capacitance per side at each code
  parameter real c0 = 0.2e-12 from (0:inf);
  parameter real c1 = 0.25e-12 from (0:inf);
  parameter real c2 = 0.3e-12 from (0:inf);
  parameter real c3 = 0.35e-12 from (0:inf);
  parameter real c4 = 0.4e-12 from (0:inf);
  parameter real c5 = 0.45e-12 from (0:inf);
  parameter real c6 = 0.5e-12 from (0:inf);
  parameter real c7 = 0.55e-12 from (0:inf);
  parameter real c8 = 0.6e-12 from (0:inf);
  parameter real c9 = 0.65e-12 from (0:inf);
  parameter real c10 = 0.7e-12 from (0:inf);
  parameter real c11 = 0.75e-12 from (0:inf);
  parameter real c12 = 0.8e-12 from (0:inf);
  parameter real c13 = 0.85e-12 from (0:inf);
  parameter real c14 = 0.9e-12 from (0:inf);
  parameter real c15 = 0.95e-12 from (0:inf);

  integer code;
  real threshold, c;

  analog begin
    // read the code pins against half the supply
    threshold = 0.5*V(vdd, vss);
    code = 0;
    if (V(code0, vss) > threshold) code = code + 1;
    if (V(code1, vss) > threshold) code = code + 2;
    if (V(code2, vss) > threshold) code = code + 4;
    if (V(code3, vss) > threshold) code = code + 8;

    case (code)
      0: c = c0;
      1: c = c1;
      2: c = c2;
      3: c = c3;
      4: c = c4;
      5: c = c5;
      6: c = c6;
      7: c = c7;
      8: c = c8;
      9: c = c9;
      10: c = c10;
      11: c = c11;
      12: c = c12;
      13: c = c13;
      14: c = c14;
      default: c = c15;
    endcase

    // varactors to ac ground on each side
    I(p, vss) <+ ddt(c*V(p, vss));
    I(n, vss) <+ ddt(c*V(n, vss));
  end
endmodule
