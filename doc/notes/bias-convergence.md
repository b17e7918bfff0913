# bias: "timestep too small" in the VBIC transistors during start-up

**Seen.** Start-up transients with a 0.5 ns maximum step stopped with "Timestep too small" at
x1.xq1 (tt 125 C, with a 4u kick device) and at x1.xqr (ss 125 C, after the compensation cap went from
0.5 to 1 pF), while the circuit was still off (vbn_cml near 0 V).

**Cause.** Not found in the circuit: the same decks run to the end with a 0.2 ns (or 0.1 ns) maximum step
and give the same final values; the failure moves with small changes, so it is the step control meeting
the npn13G2 model (self-heating node) during the fast edge of the start-up kick.

**Fix.** The kick device was reduced to 2u/0.5u, and the start-up decks use a 0.2 ns maximum step. Loop
decks at 8 GHz run at 2.5 ps or less and are not expected to meet it; a deck that starts the bias from
en with a large maximum step may.
