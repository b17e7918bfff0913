# pfd: the flop that fired first releases later (fixed)

**Seen.** PFD + pump + filter at tt (`loop_tb.sp`, ref and fb at 250 MHz, fb later by the skew,
charge into the filter averaged over three reference cycles, vctrl near 0.6 V). First version:

| skew (ps) | −200 | −20 | 0 | +20 | +200 |
|---|---|---|---|---|---|
| charge per cycle (fC) | −67.2 | −11.7 | −2.4 | +7.3 | +56.1 |

Monotonic, no dead zone, but 0.48 fC/ps near zero and 0.31 fC/ps over ±200 ps, against
Icp·1 ps = 0.20 fC/ps (Icp 199 µA). The PFD alone (`pfd_tb.sp`, tt, 15 fF loads): rising edges
follow the skew exactly, but the flop that fired first released later, by 9.9 ps at 20 ps skew
and 27.9 ps at 100 ps: the width difference was 39 ps for a 20 ps skew.

**Cause.** When the reset arrives about 120 ps after the later edge, the later flop's output
chain has not finished its swing: at the reset its `a` (= not y) stood at 0.23 V against 1.02 V
in the earlier flop (100 ps skew), so its output pulse is cut short and ends earlier. Ruled out
by experiment: the keeper on x (removed: same result) and the reset gate's stacking order (a
symmetric split-stack nand: same result).

**Fix so far.** `a`, `c` and the transmission gate twice as strong (3u/1.5u), y's pull-down 3u,
and the reset loop re-tuned (N1 1.2u, P3 4u, OAI pmos 5u, rdly 1.0 kΩ). PFD alone: 5.5 ps at
20 ps skew, 11.9 ps at 100 ps. With pump and filter (tt):

| skew (ps) | −200 | −20 | 0 | +20 | +200 |
|---|---|---|---|---|---|
| charge per cycle (fC) | −60.5 | −10.5 | −3.7 | +2.8 | +46.5 |

Slope 0.33 fC/ps near zero (1.6× nominal) and 0.27 fC/ps over ±200 ps (1.34×). Zero charge
falls at about +11 ps of skew (static phase offset).

**Still open.** Near lock the detector-and-pump gain is about 1.6× nominal, which moves the
loop's bandwidth outside what the row allows unless the integrator fits it (the model's PFD
should use the measured charge-against-skew curve, not Icp alone). Next step: a reset that acts
on y directly (pmos from rst to y with the x pull-down) so the release no longer waits for the
output chain, or a longer reset with a faster output chain; check `wup − wdn` at 0, 20, 100 ps.

**Closed.** The faster output chain and the longer reset of doc/notes/pfd-gain.md bring the gain
near zero error to 1.14 times the gain at ±300 ps at tt (pfdcp bench).
