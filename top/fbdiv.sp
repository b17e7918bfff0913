* fbdiv: the feedback divider chain of fumarole-clock (a level, not a cell: instances only).
* inp/inn (oscillator buffer, EF level) -> xd1 -> xd2 -> xd3 -> xd4 (CML /16, 500 MHz at 8 GHz)
*   -> xc (CML to CMOS, en) -> xt1 (/2: fb, 250 MHz, the PFD's feedback input)
*   -> xt2 (fbh = fb/2) -> xt3 (fbq = fb/4); fbh and fbq are the two state bits the logic reads.
* d2p/d2n: xd1's output (fvco/2, EF level), the output buffer's /2 input.
* rst (CMOS, active high) resets every stage; en switches xc (and so the CMOS part) on.
* Benches include cells/cml_div2.sp, cells/cml2cmos.sp, cells/tspc_div2.sp before this file.
* Start-up in a deck: rst low at t = 0, raised to vdd within 50 ps, and .options noopiter; the chain
* deck at tt stopped at its first time point otherwise (doc/notes/fbdiv-reset-convergence.md).
* While rst is high every cml_div2 holds outp high and fb, fbh, fbq are low. Measured latency from
* rst's fall (20 ps ramp, mid-point) to fb's first rising edge, 300 mVppd sine in (hand benches):
* 2811 ps (22.5 input cycles) tt 8 GHz, 2576 ps (23.2) tt 9 GHz, 2830 ps (25.5) ss 9 GHz,
* 2406 ps (21.7) ff 9 GHz; it moves by up to one input cycle with the phase of rst's fall.
.subckt fbdiv vcc vdd gnd inp inn rst en vbn_cml d2p d2n fb fbh fbq
xd1 vcc gnd inp inn rst d2p d2n vbn_cml cml_div2 k=1 lef=0.5   ; 8 GHz in: unit followers (next stage and outbuf)
xd2 vcc gnd d2p d2n rst q2p q2n vbn_cml cml_div2 k=1 lef=2     ; 4 GHz in: followers at about 0.18 mA (tt)
xd3 vcc gnd q2p q2n rst q3p q3n vbn_cml cml_div2 k=1 lef=2     ; 2 GHz in
xd4 vcc gnd q3p q3n rst q4p q4n vbn_cml cml_div2 k=1 lef=2     ; 1 GHz in, 500 MHz out
xc vcc vdd gnd q4p q4n en c500 cml2cmos                         ; 500 MHz CMOS
xt1 vdd gnd c500 rst fb fbb tspc_div2                           ; fb: 250 MHz
xt2 vdd gnd fb rst fbh fbhb tspc_div2                           ; fbh: fb/2
xt3 vdd gnd fbh rst fbq fbqb tspc_div2                          ; fbq: fb/4
.ends fbdiv
