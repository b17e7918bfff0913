# div3: a coarser step for the duty bench's heating run (dropped)

We tried the heating run at a 4 ps step and an 8 ps largest step, twice the bench's, to cut a
sample's cost. The decks were the heating decks of three samples at 125 °C (tt sample 1, ff
sample 2, ss sample 1), from the runs on commit f05528b, changed in their tran line alone. Each
pair ran as `ngspice -b heat.sp`, and the rises were read with the bench's own rises_from().

| sample | CPU, bench's step | CPU, doubled step | largest change of a rise |
|---|---|---|---|
| tt 125 °C, 1 | 5.0 s | 4.0 s | 0.13 K |
| ff 125 °C, 2 | 11.2 s | 8.6 s | 0.21 K |
| ss 125 °C, 1 | 5.0 s | 4.8 s | 0.08 K |

**Cause.** The bench extrapolates each rise from three means over six input periods (0.75 ns
each). With an 11 ns time constant the last difference of the means is multiplied by about 14,
so a small change of the means with the step becomes a tenth of a kelvin. A move of 1.7 K in the
rises moves the pins' duty by 0.25% (note "div3: the duty bench's start"), so 0.1–0.2 K is worth
0.015–0.03%, beyond the 0.005% that a change in the bench's cost may move a figure.

**Result.** Dropped. The heating run keeps its 2 ps step and 4 ps largest step. The saving
would have been 0.3–2.6 CPU seconds a sample.
