# vco bench: a fixed 0.94 V vbn_cml is wrong away from tt, 27 C

**Seen.** With vbn_cml from an ideal 0.94 V source, the oscillator drew 8.1 mA from vcc at ss,
125 C against 6.0 mA at tt, 27 C (benches/vco.py, stand-in loads).

**Cause.** The tails' Vbe falls by about 0.2 V from 27 C to 125 C, so a fixed base voltage raises
every CML current; the bias cell instead moves vbn_cml so that a unit tail drops 300 mV across a
unit load (doc/interfaces.md, R4).

**Fix.** Until cells/bias.sp exists, the bench's stand-in is an ideal replica of that loop: a unit
tail into a unit load from vcc, its base driven by an ideal amplifier (behavioural source with a
1 us filter, so it settles at the operating point and holds during the 20 ns run). It gives
0.941 V at tt 27 C, 0.861 V at ss 125 C, 0.991 V at ff -40 C (operating points of the replica
alone). The switch to the real bias cell is the bench's `VBN` constant.
