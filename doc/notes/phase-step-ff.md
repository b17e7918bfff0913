# phase_step at ff: the loop rests 2.5 ps from where it rested before the step

**Seen.** In the phase_step run at ff (`signoff sim signoff/fumarole.toml phase_step --corner ff`,
commit 7c021bd, transistor deck at a 25 ps maximum step), diff_pct is 21.12% against the limit
of 20. The transistor loop recovers from the 100 ps step and overshoots as the model does, but
from about 0.75 µs after the step it stays 2.5 ps below its pre-step mean, where the model returns
to zero. Both rests are flat: over the last 40 ns before the step the error at the PFD is
14.68 ps with 0.02 ps peak-to-peak and vctrl 0.5644 V, and from 1.0 to 1.7 µs after the step it
is 12.14 ps with vctrl again 0.5644 V. Of the 3.80 ps RMS difference, the span 0.8-1.7 µs after
the step gives 2.30 ps. At tt and ss the loop came back to within 0.3 ps of its pre-step rest
before 1.8 µs.

**Cause.** The deck's 25 ps maximum step, at trtol 20, turns the PFD and pump's charge against
skew into a staircase at ff, so the loop can rest at more than one skew. We ran the pfdcp bench's
charge-against-skew deck by hand at ff (fb from the settle deck's driver on an ideal ph ramp,
vctrl held at 0.5644 V, six cycles a skew of which the first is left out) at three time steps.

| skew (ps) | 2.5 ps step, 10 ps maximum (pfdcp's own) | 12.5 ps maximum, trtol 20 | 25 ps maximum, trtol 20 |
|---|---|---|---|
| 10 | 1.31 | 1.31 | −2.27 |
| 11 | 1.49 | 1.53 | −1.03 |
| 12 | 1.71 | 1.74 | 0.37 |
| 13 | 1.96 | 1.96 | 1.58 |
| 14 | 2.25 | 2.18 | 2.47 |
| 15 | 2.56 | 2.43 | 3.05 |
| 16 | 2.89 | 2.70 | 3.39 |
| 18 | 3.54 | 3.30 | 3.68 |
| 20 | 4.08 | 3.94 | 3.76 |

The figures are the mean net charge a cycle into vctrl in fC (reltol 2e-3 in the last two
columns, as in the settle deck). At the pfdcp step and at 12.5 ps the charge rises smoothly by
0.2-0.3 fC/ps, and its zero lies well below 10 ps (pfdcp's own fit puts it at 6.9 ps). At 25 ps
it rises by 1.2-1.4 fC/ps across 10-13 ps, about five times the real slope, is almost flat above
16 ps and below 8 ps, and crosses zero near 11.8 ps, where the transistor deck came to rest after the step. The pump's pulses are 104 ps long
at ff, four maximum steps, and where the steps fall across fb's edge, which brings no breakpoint,
sets the charge. Before the step the deck rested at 14.7 ps, where the 25 ps staircase of this
deck gives +2.5 fC a cycle. We take it that the deck's own step pattern differs there, because ph
(which counts feedback cycles from zero) is still small and its truncation error still shapes the
steps. The transistor rest also moved by 0.5-2 ps about 1.9 µs after the deck's start at every
corner, with some 0.5% fewer time points from then on, which fits the same account. This was not
checked further.

**Fix.** The transistor deck runs at a 12.5 ps maximum step, where the charge against skew is
within 0.25 fC of the pfdcp step's from 10 to 20 ps. At ff the deck then rests at 6.3 ps, close
to the 6.9 ps of pfdcp's fit, comes back to it within 0.1 ps by 1.2 µs after the step, and keeps
the same number of time points to the end, with no move near 1.9 µs. diff_pct falls to 5.13%.
The transistor deck's CPU time rises from 21.0 to 31.2 minutes.

**Attempts.**

| attempt | run | diff_pct at ff |
|---|---|---|
| none, the deck at 25 ps | `signoff sim signoff/fumarole.toml phase_step --corner ff`, commit 7c021bd | 21.12 |
| the charge-against-skew runs above | hand runs of the pfdcp deck at ff | cause found |
| the transistor deck at 12.5 ps | `signoff sim signoff/fumarole.toml phase_step --corner ff` at beb928a (12.5 ps) | 5.13 |
