// Oscillator and /32 of the fitted loop model: excess phase against fnom, read out at fb.
`include "disciplines.vams"
`include "constants.vams"

module fumarole_vco(vctrl, fb, xph, b0, b1, b2, b3, run);
inout vctrl, fb, xph, b0, b1, b2, b3, run;
electrical vctrl, fb, xph, b0, b1, b2, b3, run;

// BAND TABLE (three points of one band, from the fit)
parameter real v1 = 0.55;
parameter real v2 = 0.60;
parameter real v3 = 0.65;
parameter real f1 = 7.99e9;
parameter real f2 = 8.00e9;
parameter real f3 = 8.01e9;

// OTHER BANDS
// With bands = 1 the code on b3..b0 moves the whole curve: 1/f^2 of the tank shifts by the
// code's bank capacitance, read as 1/f^2 at vset from the fit (fc0 to fc15).
parameter integer bands = 0;
parameter real vset = 0.6;
parameter real fc0 = 8e9;
parameter real fc1 = 8e9;
parameter real fc2 = 8e9;
parameter real fc3 = 8e9;
parameter real fc4 = 8e9;
parameter real fc5 = 8e9;
parameter real fc6 = 8e9;
parameter real fc7 = 8e9;
parameter real fc8 = 8e9;
parameter real fc9 = 8e9;
parameter real fc10 = 8e9;
parameter real fc11 = 8e9;
parameter real fc12 = 8e9;
parameter real fc13 = 8e9;
parameter real fc14 = 8e9;
parameter real fc15 = 8e9;

parameter real fnom = 8.0e9;
parameter real ratio = 32;
parameter real phase0 = 0.0;      // fb cycles
parameter real sharp = 4.0;

real v, f, fq, fqset, fcode;
integer code;

analog function real quadratic;
    input x, xa, xb, xc, ya, yb, yc;
    real x, xa, xb, xc, ya, yb, yc;
    quadratic = ya * (x - xb) * (x - xc) / ((xa - xb) * (xa - xc))
              + yb * (x - xa) * (x - xc) / ((xb - xa) * (xb - xc))
              + yc * (x - xa) * (x - xb) / ((xc - xa) * (xc - xb));
endfunction

analog begin
    // FREQUENCY: the quadratic through the band's three points
    v = min(max(V(vctrl), 0.0), 1.3);
    fq = quadratic(v, v1, v2, v3, f1, f2, f3);
    f = fq;

    // BAND CODE
    if (bands == 1) begin
        code = (V(b0) > 0.5) + 2 * (V(b1) > 0.5) + 4 * (V(b2) > 0.5) + 8 * (V(b3) > 0.5);
        case (code)
            0: fcode = fc0;
            1: fcode = fc1;
            2: fcode = fc2;
            3: fcode = fc3;
            4: fcode = fc4;
            5: fcode = fc5;
            6: fcode = fc6;
            7: fcode = fc7;
            8: fcode = fc8;
            9: fcode = fc9;
            10: fcode = fc10;
            11: fcode = fc11;
            12: fcode = fc12;
            13: fcode = fc13;
            14: fcode = fc14;
            default: fcode = fc15;
        endcase
        fqset = quadratic(vset, v1, v2, v3, f1, f2, f3);
        f = 1.0 / sqrt(1.0 / (fq * fq) + 1.0 / (fcode * fcode) - 1.0 / (fqset * fqset));
    end

    // EXCESS PHASE in fb cycles
    // Integrating the whole phase would let the step control lose it against reltol.
    I(xph) <+ -(f - fnom) / ratio;
    I(xph) <+ ddt(V(xph));

    // FB, held low while the dividers are in reset
    V(fb) <+ V(run) * (0.5 + 0.5 * tanh(sharp * sin(2 * `M_PI * (fnom / ratio * $abstime + V(xph) + phase0))));
end
endmodule
