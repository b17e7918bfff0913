// Loop filter of the fitted model, with the hold leakage into vctrl.
`include "disciplines.vams"

module fumarole_lpf(vctrl, nz, gnd);
inout vctrl, nz, gnd;
electrical vctrl, nz, gnd;

parameter real r = 6.4e3;
parameter real c1 = 62e-12;
parameter real c2 = 3.9e-12;
parameter real leak = 0.0;        // A into vctrl

analog begin
    I(vctrl, nz) <+ V(vctrl, nz) / r;
    I(nz, gnd) <+ ddt(c1 * V(nz, gnd));
    I(vctrl, gnd) <+ ddt(c2 * V(vctrl, gnd));
    I(vctrl, gnd) <+ -leak;
end
endmodule
