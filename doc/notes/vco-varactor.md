# vco: varactor gain and flatness

**Seen.** (1) With the three slices' gate taps 0.30 V apart (1.10, 1.40, 1.69 V) the frequency of
one band rose 213 MHz/V at vctrl 0.30-0.40 V and 311 MHz/V at 0.60-0.70 V (8.0 GHz band, tt,
27 C, hand decks with stand-in loads): a bulge in the middle, -23% at the low end against the
+-10% of design review R3. (2) With 20 um slices, benches/vco.py gave Kvco = 269 MHz/V at
8.0 GHz (tt), against the loop's 230.

**Cause.** (1) Each hv nmos slice steps from about 27 to 11 fF (10 um, 8 GHz small-signal) over
about 0.3 V of Vgs around 0.75 V; taps 0.30 V apart let the steps overlap in the middle and
leave the ends to one slice each. (2) The varactor was sized before the coil went to 0.7 nH.

**Fix.** (1) Taps 0.36-0.38 V apart, the lowest lowered: 0.98, 1.34, 1.72 V (rppd ladder from vcc,
50 uA, off in standby). The slope then ran 291-325 MHz/V over 0.30-0.90 V (-6%/+5% of the mean;
code 0, 20 um slices, tt, hand decks; the final 17 um slices were not swept this finely).
(2) Slices of 17 um (ng=8, l=0.45u): Kvco 220 MHz/V at 8.0 GHz at vctrl 0.53 V (benches/vco.py,
tt, real divider loads, the bias cell's vbn_cml), then 205 MHz/V at 0.43 V after the fixed
capacitor grew by 5% (band plan moved 1.9% down for band_low at ff, -40 C). That overshoots
the cut: each band now spans 1.75-1.86 steps at tt against the 2 aimed at. Open: slices of about
19 um (an estimate, not run) for Kvco ~230 MHz/V and 2 steps.

Because the tap ladder hangs from vcc, the curves move with vcc (+-5% moves the taps by
+-50-85 mV); a ladder from the bias cell's reference would remove that, not done.
