# phase_step at ff: the loop rests 2.5 ps from where it rested before the step

**Seen.** In the phase_step run at ff (`signoff sim signoff/fumarole.toml phase_step --corner ff`),
diff_pct is 21.12% against the limit of 20. The transistor loop recovers from the 100 ps step and
overshoots as the model does, but from about 0.75 µs after the step it stays 2.5 ps below its
pre-step mean, where the model returns to zero. The static offset at the PFD is 14.8 ps before
the step. Of the 3.80 ps RMS difference, the span 0.8-1.7 µs after the step gives 2.30 ps.
At tt the loop came back to within 1 ps of its pre-step mean.

**Cause.** Not found. One possibility, not checked by a run, is that the pump's net charge is
near zero over a span of skews around its offset, so that the loop can rest anywhere in it.

**Fix.** None yet. A pfdcp run at ff with skews 1 ps apart around 12-15 ps would show whether the
charge is flat there.
