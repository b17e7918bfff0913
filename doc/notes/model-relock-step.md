# model: the relock runs' step (tried, not kept)

**Seen.** The two relock runs of the model bench take a 0.5 ps maximum step over their whole
3.0 µs, about six million time points each and some 185 s of wall time in the model bench's 10.2 CPU minutes
at tt (`signoff sim signoff/fumarole.toml model --corner tt` on ce11c53). The model's fault reruns
the bench at three corners, so a whole run pays for these runs six times.

**Tried.** Pulse sources whose corners are breakpoints every 2 ps about each ref crossing, one on
the crossing itself, reaching 150 ps past the first edge's skew on either side, and a step of up
to 20 ps elsewhere. Near the edges the steps were 1.04 ps at most. Two detectors followed the
phase error's extremes, and a run failed if they came within 20 ps of the marks' ends (at tt the
loop overshot to 30.7 ps early after a start 55.6 ps late). The two runs cost 40-49 CPU seconds
at tt, and the model bench 8.5 CPU minutes (0772eaa and its follow-up, not kept).

Standalone runs of `model/relock.py` on the model.json of each corner (tt from ce11c53's bench,
ss from the model bench on 0772eaa with the marks widened as above, not committed, whose fit is
26dcd0f's), own skew / one period further:

| corner | step | relock_err_ps | within 10 ps from (µs) | CPU (s) |
|---|---|---|---|---|
| tt | 0.5 ps everywhere (the bench) | 0.252 / 0.254 | 1.213 / 1.395 | about 185 (wall) |
| tt | 0.25 ps everywhere | 0.181 / 0.181 | 1.214 / 1.397 | 596 |
| tt | marks every 2 ps, 20 ps elsewhere (in the bench) | 0.153 / 0.137 | 1.220 / 1.404 | about 45 (wall) |
| tt | marks every 0.5 ps, 5 ps elsewhere | 0.133 / 0.140 | 1.221 / 1.402 | 68 |
| tt | marks every 2 ps, 1 ps off the crossing (own only) | 1.199 | 1.200 | 26 |
| ss | 0.5 ps everywhere (the bench) | 0.272 / 0.266 | 1.773 / 1.835 | 195 |
| ss | 0.25 ps everywhere (own only) | 0.182 | 1.780 | 436 |
| ss | marks every 2 ps, 20 ps elsewhere | 0.638 / 0.837 | 1.788 / 1.848 | in the bench |
| ss | marks every 0.5 ps, 5 ps elsewhere | 0.810 / 0.825 | 1.788 / 1.848 | 169 |

The time to 10 ps of the uniform runs moves towards the marked runs' as the step halves (ss: 1.773
to 1.780 µs, against 1.788), so the marks read it at least as well. relock_err_ps does not agree:
with marks it is 0.64-0.84 ps at ss whatever the marks' spacing, against 0.27 ps at 0.5 ps and
0.18 ps at 0.25 ps everywhere. Marks that miss the crossing make it worse (1.2 ps at tt). The
cause of the marked runs' wander at ss was not found.

**Kept.** The 0.5 ps step everywhere, since the marks moved relock_err_ps at ss by 0.57 ps, more
than the 0.1 ps by which the uniform step's own halving moves it.
