// Oscillator and /32 of the fitted loop model: excess phase against fnom, read out at fb.
`include "disciplines.vams"
`include "constants.vams"

module fumarole_vco(vctrl, fb, xph);
inout vctrl, fb, xph;
electrical vctrl, fb, xph;

// BAND TABLE (three points of one band, from the fit)
parameter real v1 = 0.55;
parameter real v2 = 0.60;
parameter real v3 = 0.65;
parameter real f1 = 7.99e9;
parameter real f2 = 8.00e9;
parameter real f3 = 8.01e9;

parameter real fnom = 8.0e9;
parameter real ratio = 32;
parameter real phase0 = 0.0;      // fb cycles
parameter real sharp = 4.0;

real v, f;

analog begin
    // FREQUENCY: the quadratic through the band's three points
    v = min(max(V(vctrl), 0.0), 1.3);
    f = f1 * (v - v2) * (v - v3) / ((v1 - v2) * (v1 - v3))
      + f2 * (v - v1) * (v - v3) / ((v2 - v1) * (v2 - v3))
      + f3 * (v - v1) * (v - v2) / ((v3 - v1) * (v3 - v2));

    // EXCESS PHASE in fb cycles
    // Integrating the whole phase would let the step control lose it against reltol.
    I(xph) <+ -(f - fnom) / ratio;
    I(xph) <+ ddt(V(xph));

    // FB
    V(fb) <+ 0.5 + 0.5 * tanh(sharp * sin(2 * `M_PI * (fnom / ratio * $abstime + V(xph) + phase0)));
end
endmodule
