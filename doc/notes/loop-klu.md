# loop: the solver of the whole-loop decks (run time)

**Seen.** The CI run of b6ef872 did not end within CI's 120 minutes. In the CI rehearsal of d647dd4
the loop bench's open-loop runs 1 and 2 (28 ns each) took 12 and 11 minutes, and its closed run
(535 ns) was still going 80 minutes after it started. Hand runs of the same decks on the same
machine, tt, with `rusage all` (two or three other ngspice runs beside them):

| deck | solver | points | iterations | iterations a point | transient (s) |
|---|---|---|---|---|---|
| run 1 to 12 ns | KLU | 3,159 | 58,673 | 18.6 | 506 |
| run 1 to 12 ns | sparse | 2,467 | 11,192 | 4.5 | 120 |
| run 1 to 12 ns, trtol 7, reltol 1e-3 | sparse | 3,415 | 14,776 | 4.3 | 124 |
| closed deck to 50 ns (30 open, 20 closed) | KLU | 11,101 | 104,331 | 9.4 | 1039 |
| closed deck to 50 ns | sparse | 10,324 | 47,821 | 4.6 | 426 |

The operating point alone (sparse) takes 19 s and 2,437 iterations. A profile (perf, 200 s of
the closed deck, sparse) puts 37.6% of the time in the PSP model (psp103.osdi) and 15% in libm's
pow, exp and log, which both the PSP and the HBT models call.

**Cause.** Under KLU each time point of that deck needed two to four times the Newton iterations
that the default solver needed; each iteration costs about the same (8-11 ms, all but a tenth of
it in the devices' evaluation), so the extra iterations are the extra time. On the first loop's
circuit (doc/notes/loop-runtime.md) KLU was 20% faster on a 4 ns start; on the repaired circuit it
is not. Why KLU's iterations converge more slowly here was not looked into.

**Fix.** The loop bench runs every deck with the default solver, as the cycles, settle, spur and
pfdcp benches already did, which is also what design review L10 asks of the operating point.

**Then the open runs.** Runs 1 and 2 (21 ns each after the fix) and the offset deck beside run 2
still cost about 11 minutes before the closed run could start. The deck's vlock0 is now its own
lock point at its own step (0.5714 V at tt, from runs 1 and 2 of 250f651), so one open run lands
within a few ppm. That run also measures the gain: 1.65 pC into C1 and C2 in their ratio at
16.5 ns raises vctrl by about 25 mV, and the frequency and the mean of vctrl over 64 cycles before
and after give Kvco. The offset deck runs beside it at vlock0. A second open run comes only where
the first misses 32 fref by more than 200 ppm.

**Back to KLU.** The figures above belong to the decks of d647dd4 and earlier. Since then the
decks took trtol 20 and reltol 2e-3 at a 5 ps maximum step, the bias cell's low-current HBTs lost
their self-heating and the PFD was repaired. Which of these ended KLU's extra iterations was not
traced. Two copies of the closed deck of dbc7a1e, stopped at 27 ns (9 ns closed), tt, run in turn
on this machine with other runs beside them:

| deck | points | iterations | factor and solve (s) | transient (s) | CPU of the run (s) | frequency over 14-26 ns (GHz) |
|---|---|---|---|---|---|---|
| default solver | 5,598 | 25,868 | 60.6 | 298.9 | 301.9 | 7.99991333 |
| KLU, abstol 1e-10, vntol 1e-5 | 5,598 | 25,100 | 26.2 | 240.2 | 243.3 | 7.99992000 |

The KLU deck costs 0.806 of the default one (CPU of the whole process, one pair run in turn) and
moves the frequency by 0.83 ppm. Factor and solve fall from 20.3% to 10.9% of the transient, and
the load falls with the 3% fewer iterations. A first KLU run of the same deck before that pair
gave the same points, iterations and frequency in 254 s.

**Fix.** Every 8 GHz transistor deck takes KLU for its transient with abstol 1e-10 and vntol
1e-5: the loop decks, the cycles bench's, and every oscillator run of benches/vco.py (which the
vco, spur, pfdcp, cycles and phase_step benches and the model's fit call). KLU's operating point
of the whole IP still goes through gmin stepping with singular-matrix warnings, and failed on some
starts (design review L10), so simulate.ngspice_start runs a deck again without KLU where its start
fails, and fails a deck whose log does not show KLU where it asked for it.

**A whole closed run.** The loop bench at tt on branch wt/loop at 7942718 (KLU, these tolerances,
other runs on the machine) took 77.7 CPU minutes for its closed run of 0.523 us and 9.3
for its start, 87.2 in all by `/usr/bin/time`. The same closed run on the default solver took 94.5
CPU minutes in the CI rehearsal of 25a8658, beside fifteen other runs at first.

**Back to the default solver, on the drawn divide-by-3.** The loop bench took 71.6 CPU minutes in
the CI rehearsal of b1904a0 (53.9 for the closed run) against 40.3 at a904910, before the drawn
divide-by-3's extraction and the buffer's split tails. Copies of the bench's closed deck at e0766b3
(tt, band 6, vlock 0.6887 V, oo 1.063 V, tshift 55 ps, cut to 27 ns, 9 ns of it closed), one
ngspice process each on one core, beside other runs on the host:

| deck | points | iterations | iterations a point | transient (s) | CPU of the process (s) | frequency over 14-26 ns (GHz) | fb's first edge after 20 ns (ns) |
|---|---|---|---|---|---|---|---|
| KLU, the extraction (the bench's deck) | 5,613 | 52,873 | 9.4 | 256.9 | 264.3 | 8.00153 | 22.0618 |
| default solver, the extraction | 5,601 | 23,708 | 4.2 | 140.1 | 148.5 | 8.00152 | 22.0619 |
| KLU, the schematic divide-by-3 (cells/div3.sp) | 5,601 | 24,390 | 4.4 | 119.0 | 127.6 | 8.00301 | 22.0565 |

**Cause.** KLU needs 2.2 times the Newton iterations a point once the divide-by-3 is its
extraction (533 wiring capacitors and 31 resistors). With the schematic cell, and the buffer's
split tails in place, it needs as many as the default solver. An iteration count does not depend
on the host's load, so the rise is neither the split tails nor the other runs beside the bench.
Why KLU's iterations grow with the extraction was not traced.

**Fix.** The loop bench's whole-IP decks (the rest search's short decks, runs 1 and 2 and the
closed run) take the default solver. Run 1 measures the oscillator on that solver, so the lock
voltage holds its frequency, which in the cut deck agreed with KLU's within the printed digits
(8.00152 against 8.00153 GHz). The oscillator runs of
find_lock keep KLU, and so do the cycles bench's decks, which hold the same extraction and were
not measured here.

**The whole bench.** At tt the loop bench took 63.5 CPU minutes for its closed run at e0766b3 and
46.6 at 19dbf9e, which has this fix and the start's runs at once; lock_freq read 8.13 and 8.34 ppm,
the excursion 4.73 and 4.82 ps and power 45.650 mW in both (the runs in the note on the
transistor loop's run time, "Whole runs").

**The cycles and vco benches keep KLU.** The loop bench's whole-IP decks left KLU on branch
wt/loop (commit 19dbf9e), where its closed deck of e0766b3 took 9.4 Newton iterations a point
under KLU against 4.2 under the default solver. The cycles bench runs the same IP with the same
extraction of the divide-by-3, but at a 2 ps first step and a 4 ps maximum
(note "cycles: the oscillator alone stopped at ff with a 5 ps step"). We cut copies of the decks that `signoff sim signoff/fumarole.toml
cycles` (tt and ff) and `signoff sim signoff/fumarole.toml vco --corner ff --at temp=125` wrote
at ade492d to the stops below, with `rusage all` after the transient. Each pair ran one ngspice
process at a time on one core, KLU and the default solver in turn, beside other runs on the host.
The CPU column is the whole process's, the median over the pairs.

| deck | stop | solver | points | iterations | iterations a point | transient (s) | CPU (s) | KLU over default | figures, both solvers |
|---|---|---|---|---|---|---|---|---|---|
| cycles_rest1, tt | 8 ns | KLU | 2,050 | 8,075 | 3.9 | 35.7–44.5 | 50.0 | 0.754 (3 pairs) | detector error 16.191 mV over 5–8 ns |
| | | default | 2,050 | 8,075 | 3.9 | 50.4–55.8 | 61.0 | | |
| cycles_closed, tt | 30 ns, 13 of them closed | KLU | 7,760 | 30,678 | 4.0 | 184.8 | 193.4 | 0.736 (1 pair) | fb 50.4618 ps late, 8.000469 GHz over 14–26 ns |
| | | default | 7,760 | 30,678 | 4.0 | 246.2 | 262.9 | | |
| cycles_closed, tt, at the loop bench's 2.5 ps first step and 5 ps maximum | 30 ns | KLU | 6,268 | 53,716 | 8.6 | 264.1 | 272.8 | 1.751 (1 pair) | fb 83.76 ps late, 7.985268 GHz |
| | | default | 6,247 | 26,337 | 4.2 | 146.3 | 155.8 | | fb 83.90 ps late, 7.985228 GHz |
| cycles_rest1, ff | 8 ns | KLU | 2,055 | 10,323 | 5.0 | 40.0 | 46.7 | 0.795 (2 pairs) | detector error 4.634 mV over 5–8 ns |
| | | default | 2,055 | 10,323 | 5.0 | 51.6 | 58.7 | | |
| vco_c06_v060 of the cycles bench, tt, at the vco bench's 2.5 ps step | 16 ns | KLU | 6,431 | 21,969 | 3.4 | 19.5–20.6 | 20.9 | 0.700 (3 pairs) | 8.013951 GHz, 7.1729 mA over 6–16 ns |
| | | default | 6,431 | 21,969 | 3.4 | 27.8–32.6 | 29.4 | | |
| c00_v060 of the vco bench, ff, 125 °C, oo at 1.050 V, run to the table's 16 ns (written for 4.5 ns) | 16 ns | KLU | 6,430 | 23,391 | 3.6 | 18.6–20.7 | 20.9 | 0.620 (3 pairs) | 8.867768 GHz, 8.1350 mA over 6–16 ns |
| | | default | 6,430 | 23,391 | 3.6 | 27.3–35.0 | 33.7 | | |
| vco_c06_v060 of the cycles bench, tt, at 2.5 ps first step and 5 ps maximum | 10 ns | KLU | 2,021 | 8,272 | 4.1 | 7.9–9.5 | 10.2 | 0.870 (3 pairs) | 7.981215 GHz over 3–10 ns |
| | | default | 2,021 | 8,272 | 4.1 | 10.1–10.9 | 11.7 | | |

At the cycles bench's steps both solvers take the same points and the same iterations and give
the same edges to a femtosecond, and KLU costs 0.74 to 0.80 of the default solver. The same
closed deck at the loop bench's steps takes twice the iterations under KLU, as the loop bench's
deck did. The lag of 84 ps there is the integration shift of the larger step against a lock
voltage found at 4 ps, not a change of the loop. The oscillator alone took no extra iterations
under KLU at 2.5 ps or at 5 ps.

**Cause.** KLU's extra Newton iterations on the whole IP follow the transient's first step, not
its maximum. With the section above, they also need the extraction, since the schematic
divide-by-3 at the loop bench's steps took none. Two more copies of the same closed deck under
KLU, run beside each other:

| first step | maximum step | points | iterations | iterations a point | transient (s) | fb late by (ps) | frequency over 14–26 ns (GHz) |
|---|---|---|---|---|---|---|---|
| 2 ps | 5 ps | 6,247 | 26,338 | 4.2 | 156.8 | 83.9037 | 7.9852284 |
| 2.5 ps | 4 ps | 7,763 | 58,100 | 7.5 | 324.8 | 50.4456 | 8.0004709 |

The default solver at 2 and 5 ps took the same 6,247 points and 26,338 iterations and gave the
same edges as KLU. With a 2.5 ps first step KLU alone lands on a slightly other run, 5 ppm off
at 5 ps and 0.24 ppm off at 4 ps, and needs about twice the iterations in all. Why the
first step does this under KLU was not traced.

**For the loop bench.** That bench's whole-IP decks start at 2.5 ps and reach 5 ps. KLU at a 2 ps
first step and the default solver at 2.5 ps, both at 5 ps maximum, took 130.4 and 161.2 CPU
seconds for this 30 ns deck (0.810, one pair in turn), with the same points, iterations within
one and fb's edges within 0.2 fs. The loop bench was not changed for it: its first step stays
2.5 ps for the reason in benches/loop.sp, and a 2 ps start has not been through a whole run.

**Result.** No change to benches/cycles.py or benches/vco.py. Every oscillator run and every
whole-IP deck of the two cycles runs below started under KLU, with no run again on the default
solver. Both met cycles_ratio (32) and cycles_correction.

| run | band | Kvco (MHz/V) | oo rest, IP (V) | oo rest, oscillator runs (V) | detector error (mV) | rest runs | vlock (V) | f_open (GHz) | lag (ps) | ratio | correction | q first, last (fC) | CPU, closed run (min) | CPU, bench (min) | wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cycles, tt | 6 | 216.71 | 1.0824 | 1.0632 | 0.036 | 3 | 0.60783 | 8.0016 | 50.46 | 32 | 1.1133 | 9.246, 11.340 | 5.68 | 12.91 | 13.0 |
| cycles, ff | 11 | 210.80 | 1.0593 | 1.0593 | 0.820 | 2 | 0.59566 | 8.0010 | 50.36 | 32 | 1.1424 | 10.067, 10.130 | 5.59 | 13.54 | 13.6 |

Both are `/usr/bin/time -v signoff sim signoff/fumarole.toml cycles --corner CORNER` at ade492d,
one core, beside other runs on the host (775.7 and 813.0 user seconds). Since the bench did not
change, no run after a change exists. The ss corner, the settle bench's oscillator runs and
model/budget.py's decks were not measured.
