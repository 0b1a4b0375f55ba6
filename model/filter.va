`include "constants.vams"
`include "disciplines.vams"

// zero is a port so that a deck can start C1 at its own voltage
module filter(vctrl, zero, vss);
    inout vctrl, zero, vss;
    electrical vctrl, zero, vss;

    parameter real r = 3.6e3 from (0:inf);
    parameter real c1 = 43e-12 from (0:inf);
    parameter real c2 = 1.43e-12 from (0:inf);
    parameter real rscale = 1 from (0:inf);
    parameter real cscale = 1 from (0:inf);

    analog begin
        I(vctrl, zero) <+ V(vctrl, zero) / (r * rscale);
        I(zero, vss) <+ c1 * cscale * ddt(V(zero, vss));
        I(vctrl, vss) <+ c2 * cscale * ddt(V(vctrl, vss));
    end
endmodule
