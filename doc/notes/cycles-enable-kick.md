# cycles: the pump pulls vctrl down for 30 ns after its enable

**Seen.** The cycles bench at tt (`signoff sim signoff/fumarole.toml cycles --corner tt`, before
the pump's repair) read correction = -0.30 against the row's 0.5, with ratio = 32. fb was
52.8 ps behind the reference at the first pair and drifted to 58 ps by the eleventh, so the
lag never changed sign. The filter's charge per reference period, from the enable on:

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| charge (fC) | -5.67 | -5.77 | -6.03 | -6.20 | -6.09 | -5.97 | -5.62 | -3.70 | +3.11 | +11.97 |

Nearly all of each cycle's charge lands in the 250 ps after the reference edge (-4.7 fC in
cycle 1, -4.1 fC in cycle 2). By cycle 10 the pump gives +11.6 fC there, about 200 uA times
the 58 ps lag, which is what a settled pump gives.

**Cause.** The pump's enable kick (design review L2). When en rises, the source gates parked at
vdd dump their charge onto icp_ref, and the two amplifiers whose tails hang on that line lose
their bias for tens of nanoseconds. Until they recover, each PFD pair drains vctrl although fb
is late, and the recovery takes about 30 ns (cycles 8 and 9), most of the ten-cycle window. The
run saved no node inside the pump, so which source runs off is not shown by it.

**Fix.** In the pump, not the bench: the sources stay on in hold and steer to the dummy node, and
both amplifiers take their bias from iamp_ref, a line that no switch touches
(doc/notes/cp-enable-kick.md).
The bench still starts the pump at the first pair, because that start is what the row asks
about. With the repaired pump (merge ea9617f) the bench at tt, at its 4 ps step, reads correction = 1.144:
10.7 to 12.1 fC in every period from the first on, and the lag falls from 50.8 to 39.8 ps over
the ten cycles (doc/cycles.md has every corner).
