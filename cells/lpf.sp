* lpf: passive second-order loop filter of fumarole-clock.
* vctrl -- R -- nz -- C1 -- gnd, and C2 from vctrl to gnd.
* Ports (architecture, leaf blocks): vctrl gnd.
*
* Start values from architecture "Loop" (R12): with Icp 200 uA and Kvco 230 MHz/V they give
* unity gain 1.40 MHz, zero 0.40 MHz, pole 6.4 MHz, phase margin 62 deg, closed-loop -3 dB 2.11 MHz.
* The integrator may change rlpf, c1lpf, c2lpf once the oscillator's gain is measured.
* Values at tt, 27 C, measured with an ngspice .op/.ac hand check (run folder pump, rcheck.sp):
* rppd w=2u l=49u reads 6367 ohm, i.e. about 129.2 ohm per um of length plus about 35 ohm of heads;
* cap_cmim 58u x 58u reads 5.055 pF (1.5 fF/um2 plus 40 aF/um of edge).

.subckt lpf vctrl gnd
* rlpf: zero resistor; rppd w=2u, the same width as the bias cell's Vref/R resistor, so that
*   Icp*R is a resistor ratio (R3). Length from 129.2 ohm/um + 35 ohm heads (tt).
.param rlpf=6.4k
* c1lpf: integrating capacitor (zero at 1/(2 pi R C1) = 0.40 MHz).
.param c1lpf=62p
* c2lpf: ripple capacitor (pole at about (C1+C2)/(2 pi R C1 C2) = 6.4 MHz).
.param c2lpf=3.9p
* n1: C1 as n1 equal cap_cmim in parallel, each about 5.2 pF (kit limit 8 pF, side 1.14u..1m).
.param n1=12
* area per C1 unit in um2 at 1.5 fF/um2; the edge term adds about +0.2% (left in: C1 is not trimmed).
.param a1u={c1lpf/n1/1.5e-15}
.param a2u={c2lpf/1.5e-15}
.param lr={(rlpf-35)/129.2}

* R: rppd w=2u, length from rlpf; body (bn) to gnd.
XR1 vctrl nz gnd rppd w=2u l={lr*1u}
* C1: n1 square cap_cmim in parallel (m=n1), top plate (PLUS) on nz.
XC1 nz gnd cap_cmim w={sqrt(a1u)*1u} l={sqrt(a1u)*1u} m={n1}
* C2: one square cap_cmim (3.9 pF, side 51 um), top plate on vctrl.
XC2 vctrl gnd cap_cmim w={sqrt(a2u)*1u} l={sqrt(a2u)*1u}
* Wire loads: the filter sits beside the pump; the vctrl route to the pump and to the vco is
* counted in those cells. The R-to-C1 strap is short.
Cw_nz nz gnd 10f ; estimated wire load, 50 um at 2 fF/10 um
.ends lpf
