# vco: start-up kick by .ic stopped the transient

**Seen.** A hand deck kicked with `.ic v(tankp)=2.6 v(tankn)=2.4` stopped at 70 ps with
"Timestep too small ... trouble with xv.xq1" (code 0, vctrl 0.95 V, tt).

**Cause.** The .ic forces the two tank nodes 0.2 V apart while every node around them (the
coupling capacitors, the pair's bases, the bank's switch nodes) starts at its operating point, so
the first step asks the pair for an impossible current.

**Fix.** A 2 mA, 40 ps current pulse across the tank (`Ikick tankn tankp pulse(...)`) from the
operating point. Amplitude and frequency settle within 2 ns (0.1% in swing, 0.1% in frequency
between the first and the later 2 ns windows, code 0, real divider loads, tt).
