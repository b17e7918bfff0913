# phase_step: the transistor deck's time step and run time

**Seen.** The first phase_step run at tt ran the settle deck at a 50 ps maximum step to save time.
It was stopped by signoff's 25 minute time-out, 14 minutes into the transistor deck and still
running, and the pump's gain run on the chain's fb had taken 6 of the minutes before it.

**Cause of the cost.** Hand runs of the same deck (tt, 60 ns, step at 21 ns, one ngspice thread,
other simulations beside it) show that the deck's accuracy rests on the maximum step, not only on
trtol. The table gives the CPU time of each run, its time points, and how far its phase error
(read from ph) lies from the 12.5 ps run's at the ninth ref edge after the step, where the 12.5 ps
run has recovered 15.4 ps of the 100 ps.

| maximum step | trtol | CPU (s) | points | difference (ps) |
|---|---|---|---|---|
| 12.5 ps | 20 | 64.2 | 5160 | reference |
| 25 ps | 20 | 37.2 | 2815 | 0.67 |
| 50 ps | 20 | 26.9 | 1674 | 5.8 |
| 100 ps | 20 | 22.4 | 1144 | 16.9 |
| 200 ps | 20 | 18.4 | 925 | 150 |
| 100 ps | 7 | 22.0 | 1222 | 9.8 |
| 100 ps | 3 | 24.2 | 1120 | 4.9 |
| 100 ps | 1 | 35.0 | 1712 | 0.41 |
| 200 ps | 1 | 34.9 | 1316 | 1.87 |

A longer step makes the loop recover faster: at 50 ps the first nine cycles recover 38% more
than at 12.5 ps, at 25 ps 4% more. The pump's charge a cycle depends on how the steps fall
across the PFD's pulses and across the pump's settling after them, which trtol 20 leaves to the
maximum step. With trtol 1 the step control takes 15-20 ps steps for some 500 ps after every
edge, so it costs as much as the 25 ps step with trtol 20.

**Fix.** The bench first kept the settle deck's own 25 ps step and trtol 20, and starts the deck at its
own rest so that the pre-step stretch is 0.2 µs (at tt the start lies within 0.03 ps of where the
loop rests). The pump's gain for the model is measured with fb from the settle deck's driver (an
ideal ph ramp through the same two standard cells), which leaves the HBTs of the chain out of
that run. Each of the deck's two ref waves adds breakpoints of its own. Ending the first wave at
the step (a pulse count) was tried only in the 100 and 200 ps runs with trtol 1 and 3 above, and
is not in the bench.

**Step halved.** At ff the 25 ps step turned the PFD and pump's charge against skew into a
staircase and left the loop resting 2.5 ps from its pre-step rest (doc/notes/phase-step-ff.md),
so the transistor deck now runs at 12.5 ps with trtol 20. At ff that took the deck from 21.0 to
31.2 minutes of one core and the whole bench from 27.9 to 37.8 (doc/phase_step.md, Run time).

**Still open.** The bench is three times its 12 minute target. Levers not tried: the window
comparators, which the step does not use, left out of this deck, and a maximum step that is short
only within some 300 ps of each ref edge (where fb's edge and the pump's pulses fall) and 25 ps
elsewhere, for example by breakpoints of a source that drives nothing.
