# vco: oscillator runs that stop in their first steps

**Seen.** The cycles bench at ff (branch wt/int) stopped in its oscillator runs at code 11,
vctrl 0.25 V, −40 °C: "Timestep too small" at 6.3 ps, in xvco.xq1, with oo started at its rest
(1.071 V) and again 5 mV higher. Hand runs of the same deck with KLU stopped at oo of 1.066,
1.071 and 1.076 V and ran at 1.081 V, and ran at 1.071 V without KLU. The deck's operating point
was found; the stop comes while the 2 mA kick across the tank and the amplitude loop's start act
together.

**Cause.** Not traced further than the solver: the same circuit and start run with the default
solver, and with KLU at a slightly different oo.

**Fix.** benches/vco.py runs a deck that stops in its first steps again without KLU, then with oo
5 and 10 mV either side of its rest, and fails with a message after the last (pytest cases in
tests/test_vco_ratings.py). The cycles bench at ff then met its rows (CI rehearsal of 5e028f2,
where two runs took the first retry). The fallback belongs in simulate.ngspice_start, which
already reruns without KLU after a failed operating point; that move is not made yet.

**Also seen.** At tt, 27 °C KLU's operating point fails on every oscillator run ("singular
matrix" at a varactor gate's internal node), and ngspice_start reruns it with the default solver,
about one CPU second lost a run. A .nodeset of the six varactor gates let KLU start in a hand run
with the same supply current; it is not in the benches.
