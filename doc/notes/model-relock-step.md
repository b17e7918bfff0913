# model: the relock runs' step

**Seen.** The two relock runs of the model bench took a 0.5 ps maximum step over their whole
3.0 µs, about six million time points each, 185 s of the model bench's 10.2 CPU minutes at tt
(`signoff sim signoff/fumarole.toml model --corner tt` on ce11c53). The model's fault reruns the
bench at three corners, so a whole run pays for these runs six times.

**Cause.** The fine step matters only where the PFD's bridges read ref's and fb's crossings: a
bridge reads a crossing at the first time point after it. Between the edges the model moves
slowly (the filter's fastest time constant is about 24 ns).

**Fix.** model/relock.py adds pulse sources whose corners are breakpoints every 2 ps from 300 ps
before each ref crossing to 300 ps after it, one of them on the crossing itself, and lets the step
grow to 20 ps elsewhere. Near the edges the steps were 1.04 ps at most (0.32 ps median within
20 ps of a crossing). A run fails when its phase error, followed over the whole run by a detector
like the others, leaves the marks less 20 ps (it reached 54.5 and 178.6 ps at tt). The two runs
now cost 49 CPU seconds at tt.

Standalone runs of `model/relock.py` on the tt model.json of ce11c53, own skew (+55.6 ps) and worst
(+180.6 ps):

| step | relock_err_ps, own / worst | within 10 ps from (µs), own / worst | CPU (s), both |
|---|---|---|---|
| 0.5 ps everywhere (the old runs, in the bench) | 0.252 / 0.254 | 1.213 / 1.395 | about 185 (wall) |
| 0.25 ps everywhere | 0.181 / 0.181 | 1.214 / 1.397 | 596 |
| marks every 2 ps, 0.5 ps elsewhere (own only) | 0.151 | 1.217 | 153, own only |
| marks every 2 ps, 20 ps elsewhere (now) | 0.169 / 0.173 | 1.220 / 1.402 | 49 |
| marks every 0.5 ps, 5 ps elsewhere | 0.133 / 0.140 | 1.221 / 1.402 | 68 |
| marks every 2 ps, 1 ps off the crossing (own only) | 1.199 | 1.200 | 26 |
| marks every 1 ps, 0.5 ps off the crossing (own only) | 0.632 | 1.207 | 26 |

The figures move with the way the steps fall about the edges by more than they move with the step
itself: relock_err_ps is mostly the PFD's reading of the crossings, and the time to 10 ps spread
over 1.213-1.221 µs (own) and 1.395-1.402 µs (worst) for the runs with a mark on the crossing or
with no marks. The runs now lie within 1 ns and 0.04 ps of the finest of them. Marks that miss the
crossing read ref late and left the loop wandering by 0.6-1.2 ps, so the marks are tied to it.
The vctrl extremes moved by less than 0.1 mV. The CI figure relock_lock_us rose from 1.395 to
1.402 µs (limit 1.5).
