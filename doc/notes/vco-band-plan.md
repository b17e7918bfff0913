# vco: first band plan missed by a factor of two in capacitance

**Seen.** First cut (coil 0.5 nH differential, bank unit cap_cmim 7u x 7u with a 24 um switch, no
fixed capacitor): code 0 ran at 16.2 GHz (vctrl 0.25 V, tt, 27 C, hand deck with 50 fF stand-in
loads) and code 15 at 8.66-8.83 GHz; the bank was 3.5x the rest of the tank.

**Cause.** The tank's own capacitance (pair, buffer, varactor minimum, switch off-capacitance,
wires, coil ports) is only about 0.33 pF a side, far below the 1.3-1.9 pF a side that 0.5 nH needs
at 7.4-8.8 GHz, and a 74 fF unit gives 64 fF a side per LSB against about 32 fF for 1% steps.

**Fix.** Coil 0.7 nH (top of the 0.4-0.7 nH range: less fixed capacitance to add, larger Rp),
bank unit 4.2u x 4.2u with an 8 um switch (22 fF a side per LSB), and a fixed differential
cap_cmim across the tank (15.3u x 15.3u, 0.35 pF) that sets the band centre. Codes 0-15 then
covered 7.36-8.78 GHz at tt (benches/vco.py, stand-in loads, ideal vbn_cml 0.94 V).

**Also seen.** The binary weights measured from 1/f^2 were 1 : 2.08 : 4.25 : 8.59 (the LSB is
relatively weak), which made the MSB step 97 MHz against 75-80 MHz beside it and the smallest
overlap 0.69 step. The b1..b3 units were trimmed by 4-7% in area.
