* coil: pi model of the oscillator's tank coil (not a drawn cell; outside cells/vco.sp).
*
* Ports: p n ct. p and n go to the oscillator's tankp and tankn; ct is the centre tap, tied to vcc
* at the top level (it carries the cross-coupled pair's 5.1 mA of DC).
*
* L_diff = 0.7 nH (two halves of 0.35 nH, no mutual term: the halves add to the differential value).
* Why 0.7 nH: at 8.0 GHz it needs 0.57 pF differential (1.13 pF a side). The oscillator's own
* capacitance (pair, buffer, varactor, bank switches off, wires, these ports) is about 0.33 pF a
* side, and the 4-bit bank (22 fF a side per LSB for ~1% steps) and the varactor add to it, so a
* fixed cap_cmim of only 0.37 pF differential sets the centre. A 0.5 nH coil (first cut) would have
* needed about 1 pF a side of fixed capacitor (doc/notes/vco-band-plan.md); 0.7 nH is the top of
* the 0.4-0.7 nH range and gives the larger parallel loss Rp = Q*w*L = 352 ohm differential, so
* 5.1 mA of tail gives 1.6-2.4 Vppd across the tank at tt (measured, benches/vco.py).
*
* Series R: each half has R = w*(L/2)/Q at 8.0 GHz = 2*pi*8e9*0.35e-9/10 = 1.759 ohm, so the
* coil's Q is 10 at 8 GHz (it rises as f across the band, as a series-R coil's does, and Rp as f^2).
* Port capacitance: 30 fF from p and from n to ground (the winding's capacitance to substrate,
* an estimate for a coil of this size on top metal; the coil is not drawn).
.subckt coil p n ct
L_half_p p mid_p 0.35n
R_half_p mid_p ct 1.759
L_half_n ct mid_n 0.35n
R_half_n mid_n n 1.759
C_port_p p 0 30f
C_port_n n 0 30f
.ends coil
